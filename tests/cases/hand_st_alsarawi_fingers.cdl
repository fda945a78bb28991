* st_alsarawi drawn with fingers, parallel devices and an instance array
.subckt st_other A Y iovdd iovss
MM1 Y A iovss iovss sg13_hv_nmos w=9u l=9u ng=1 m=1
.ends
.subckt st_alsarawi A Y iovdd iovss vdd vss
MM6[1] n_p n_cn iovdd well sg13_hv_pmos w=32u l=0.45u ng=4 m=1
MM6[0] iovdd n_cn n_p well sg13_hv_pmos w=32u l=0.45u ng=4 m=1
MM2 Y A n_p wellp sg13_hv_pmos w=2.5u l=0.45u ng=1 m=1
MM1 n_n A Y sub! sg13_hv_nmos w=2.5u l=0.45u
+ ng=1 m=2
MM5 n_n n_cn iovss sub! sg13_hv_nmos w=64u l=0.45u ng=8 m=1
MM4 n_cn Y n_p wellp sg13_hv_pmos w=2.5u l=0.45u ng=1 m=1
MM3 n_cn Y n_n sub! sg13_hv_nmos w=5u l=0.45u ng=1 m=1
RR1 iovdd well ntap1 A=1e-12 P=4e-06
RR7 n_p wellp ntap1 A=1e-12 P=4e-06
RR2 iovss sub! ptap1 w=2u l=0.3u
.ends
