* nokit_io
* =============================================================================
* nokit_io.spi    Made-up IO netlist with a three-level hierarchy
* =============================================================================

* nokit_leaf
.subckt nokit_leaf a vss
XR a vss sub! rppd l=2.0um w=1.0um
XD vss a dantenna l=3.1um w=0.64um
.ends nokit_leaf

* nokit_unused
.subckt nokit_unused a vss
XN a a vss vss sg13_hv_nmos l=0.45um w=1.0um
.ends nokit_unused

* nokit_mid
.subckt nokit_mid a b
+ vss
Xleaf a
+ vss nokit_leaf
XN b a vss vss sg13_hv_nmos l=0.45um w=2.0um
.ends nokit_mid

* nokit_top
.subckt nokit_top pad core vss
Xmid pad core vss nokit_mid
Xguard vss nokit_leaf
.ends nokit_top

* nokit_broken
.subckt nokit_broken a vss
Xabsent a vss nokit_absent
.ends nokit_broken
