* two lanes, listed against the order of their core pins
.subckt ring_segment pad_b core_b pad_a core_a iovdd iovss vdd vss
xpad_a vss vdd vss iovdd pad_a padres_a sg13g2_IOPadAnalog
xrx_a padres_a y_a iovdd iovss vdd vss st_a
xout_a y_a core_a iovdd iovss vdd vss out_core
xpad_b vss vdd vss iovdd pad_b padres_b sg13g2_IOPadAnalog
xrx_b padres_b y_b iovdd iovss vdd vss st_b
xout_b y_b core_b iovdd iovss vdd vss out_core
.ends
.subckt st_a A Y iovdd iovss vdd vss
.ends
.subckt st_b A Y iovdd iovss vdd vss
.ends
.subckt out_core A Y iovdd iovss vdd vss
.ends
.subckt sg13g2_IOPadAnalog vss vdd iovss iovdd pad padres
.ends
