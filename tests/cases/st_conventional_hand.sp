* st_conventional pull-up and pull-down devices alone
* =============================================================================
* st_conventional_hand.sp    On-resistance at 10 uA and off current
* =============================================================================
*
* The including test supplies the models, .temp and .param vdd, wn, wp and l.
* Each device carries 10 uA with its gate at the rail, as a conducting
* input device of the cell does, and the two devices that block the supply
* with A low are biased off at the cell's own node voltages.

Vs     s     0 {vdd}

* conducting
Xn     dn s  0 0 sg13_hv_nmos w={wn} l={l}
In     0  dn 10u
Xp     dp 0  s s sg13_hv_pmos w={wp} l={l}
Ip     dp 0  10u

* off with A low: M1 from xn to ground, M6 from xp to ground with Y high,
* M6 with its well on xp, which sits at the rail, so that its drain junction counts
Va     a     0 0
Xdut   a y s 0 0 0 st_conventional
Bxn    dxn 0 v=v(xdut.xn)
Xm1    dxn 0 0 0 sg13_hv_nmos w={wn} l={l}
Bxp    dxp 0 v=v(xdut.xp)
Xm6    0 s dxp dxp sg13_hv_pmos w={wp} l={l}

.control
set num_threads=1
op
let vds_n = v(dn)
let vds_p = v(s) - v(dp)
let ioff = -(i(Bxn) + i(Bxp))
print vds_n vds_p ioff
.endc

.end
