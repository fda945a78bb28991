* =============================================================================
* st_conventional_sch.spice    Six devices of st_conventional for ngspice
* =============================================================================

.subckt st_conventional A Y iovdd iovss vdd vss
XM1 xn A iovss iovss sg13_hv_nmos w=4u l=0.45u
XM2 Y A xn iovss sg13_hv_nmos w=4u l=0.45u
XM3 iovdd Y xn iovss sg13_hv_nmos w=1.2u l=0.45u
XM4 xp A iovdd iovdd sg13_hv_pmos w=8u l=0.45u
XM5 Y A xp iovdd sg13_hv_pmos w=8u l=0.45u
XM6 iovss Y xp iovdd sg13_hv_pmos w=8u l=0.45u
.ends
