* st_conventional with the devices of the drawn cell
.subckt st_conventional A Y iovdd iovss vdd vss
MM1 xn A iovss sub! sg13_hv_nmos w=4u l=0.45u ng=1 m=1
MM2 Y A xn sub! sg13_hv_nmos w=4u l=0.45u ng=1 m=1
MM3 iovdd Y xn sub! sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
MM4 xp A iovdd well sg13_hv_pmos w=8u l=0.45u ng=1 m=1
MM5 Y A xp well sg13_hv_pmos w=8u l=0.45u ng=1 m=1
MM6 iovss Y xp well sg13_hv_pmos w=8u l=0.45u ng=1 m=1
RR1 iovdd well ntap1 A=1e-12 P=4e-06
RR2 iovss sub! ptap1 A=1e-12 P=4e-06
.ends
