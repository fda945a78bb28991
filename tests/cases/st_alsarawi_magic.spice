* st_alsarawi as Magic writes it, ports in layout order and inner nets by position
.subckt st_alsarawi A Y iovss iovdd vss vdd
X0 a_1068_20025# Y m1_1174_24710# iovss sg13_hv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.45u
X1 Y A m1_1174_24710# iovss sg13_hv_nmos ad=2.72p pd=28.6u as=8.9p ps=102.7u w=5u l=0.45u
X2 iovss a_1068_20025# m1_1174_24710# iovss sg13_hv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.45u
X10 a_1068_20025# Y ntap1_0/well ntap1_0/well sg13_hv_pmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=0.45u
X11 Y A ntap1_0/well ntap1_0/well sg13_hv_pmos ad=0 pd=0 as=10.04p ps=108.75u w=2.5u l=0.45u
X12 ntap1_0/well a_1068_20025# iovdd iovdd sg13_hv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.45u
R0 iovss vss 0.000000
C0 Y ntap1_0/well 0.64753f
C21 a_1068_20025# iovss 9.31336f **FLOATING
.ends
