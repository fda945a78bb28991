* out_core delay and thin-oxide stress by ngspice measure
* =============================================================================
* out_core_measure.sp    Delay and stress as a second measurement
* =============================================================================
*
* The including test supplies the models, .temp and .param vdd, vio, ramp
* (the full input ramp) and cload.

Vio    iovdd 0 {vio}
Vcore  vdd   0 {vdd}
Va     a     0 pwl(0 0 2n 0 {2n + ramp} {vio} 30n {vio} {30n + ramp} 0)
Xdut   a y iovdd 0 vdd 0 out_core
Cload  y     0 {cload}

.control
set num_threads=1
option reltol=1e-4
tran 3p 60n
let half_in = v(iovdd)[0] / 2
let half_out = v(vdd)[0] / 2
meas tran delay_rise trig v(a) val=half_in rise=1 targ v(y) val=half_out rise=1
meas tran delay_fall trig v(a) val=half_in fall=1 targ v(y) val=half_out fall=1

* every terminal pair of the thin NMOS (bulk and source on ground) and PMOS (on vdd)
let gate = v(xdut.tg)
let drain = v(y)
let gate_drain = v(y) - v(xdut.tg)
let gate_vdd = v(vdd) - v(xdut.tg)
let drain_vdd = v(vdd) - v(y)
foreach pair gate drain gate_drain gate_vdd drain_vdd
  meas tran {$pair}_rise_max max $pair from=0 to=29n
  meas tran {$pair}_rise_min min $pair from=0 to=29n
  meas tran {$pair}_fall_max max $pair from=29n to=60n
  meas tran {$pair}_fall_min min $pair from=29n to=60n
end
.endc

.end
