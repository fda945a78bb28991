* st_conventional output levels under a one-way and an opposing 10 uA load
* =============================================================================
* case3_swing_load.sp    Swing of st_conventional by load direction
* =============================================================================

.lib cornerMOShv.lib mos_ss
.include st_conventional_sch.spice
.temp 125

Vio iovdd 0 3.0
Va a 0 0
X1 a y iovdd 0 0 0 st_conventional
Iload y 0 10u

.control
set num_threads=1

* one-way: 10 uA out of Y in both states
op
set vdd = "$&v(iovdd)"
set voh = "$&v(y)"
alter Va $vdd
op
set vol_oneway = "$&v(y)"

* opposing: 10 uA into Y when low
alter Iload -10u
op
set vol_opposing = "$&v(y)"

* figures
let vdd = $vdd
let voh = $voh
let vol_oneway = $vol_oneway
let vol_opposing = $vol_opposing
let swing_oneway = (voh - vol_oneway)/vdd
let swing_opposing = (voh - vol_opposing)/vdd
let swing_gap = swing_oneway - swing_opposing
let r_up = (vdd - voh)/10u
let r_down = vol_opposing/10u
let r_down_reverse = -vol_oneway/10u
print vdd voh vol_oneway vol_opposing swing_oneway swing_opposing swing_gap r_up r_down r_down_reverse
.endc
.end
