* st_alsarawi as netlisted from its schematic, the base of every sweep point
.subckt st_alsarawi A Y iovdd iovss vdd vss
*.PININFO A:I Y:O iovdd:B iovss:B vdd:B vss:B
MM6 vp vcn iovdd well sg13_hv_pmos w=64u l=0.45u ng=8 m=1
MM2 Y A vp wellp sg13_hv_pmos w=2.5u l=0.45u ng=1 m=1
MM1 Y A vn sub! sg13_hv_nmos w=5u l=0.45u ng=1 m=1
MM5 vn vcn iovss sub! sg13_hv_nmos w=64u l=0.45u ng=8 m=1
MM4 vcn Y vp wellp sg13_hv_pmos w=2.5u l=0.45u ng=1 m=1
MM3 vcn Y vn sub! sg13_hv_nmos w=5u l=0.45u ng=1 m=1
RR1 iovdd well ntap1 A=1e-12 P=4e-06
RR7 vp wellp ntap1 A=1e-12 P=4e-06
RR2 iovss sub! ptap1 A=1e-12 P=4e-06
RR3 iovss sub! ptap1 A=1.5034e-10 P=0.00015434
RR4 iovss sub! ptap1 A=1.5034e-10 P=0.00015434
RR5 vss sub! ptap1 A=6e-13 P=4.6e-06
RR6 vss sub! ptap1 A=6e-13 P=4.6e-06
.ends
