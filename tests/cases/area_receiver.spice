* receiver with a level shifter, two fingers split by the extractor
.subckt st_pair A Y iovdd iovss vdd vss
XM1 xn A iovss iovss sg13_hv_nmos w=4u l=0.45u
XM2a Y A xn iovss sg13_hv_nmos
+ w=2u
+ l=450n
XM2b Y A xn iovss sg13_hv_nmos w = 2um l = 0.45um
MM3 xp A iovdd iovdd sg13_hv_pmos w=8e-6 l=4.5e-7 m=2 $ two in parallel
XM4 core xp vss vss sg13_lv_nmos w=2.75u
+ l=0.13u ng=2
RR1 iovdd well ntap1 A=1e-12 P=4e-06
Cw0 A Y 2.15507e-15
Xsecondprot iovdd iovss A xa sg13g2_SecondaryProtection
.ends st_pair

.subckt st_other A Y iovdd iovss
XM1 Y A iovss iovss sg13_hv_nmos w=10u l=1u
.ends st_other
