* st_conventional input charge, energy and leakage by ngspice measure
* =============================================================================
* st_conventional_char_measure.sp    Liberty figures as a second measurement
* =============================================================================
*
* The including test supplies the models, .temp and .param vdd, vcore, ramp
* (the full input ramp) and cload.

Vio    iovdd 0 {vdd}
Vcore  vdd   0 {vcore}
Va     a     0 dc 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 30n {vdd} {30n + ramp} 0)
Xdut   a y iovdd 0 vdd 0 st_conventional
Cload  y     0 {cload}

.control
set num_threads=1

* leakage power with A at each rail
op
set rail = "$&v(iovdd)"
let leakage_low = -(v(iovdd) * i(Vio) + v(vdd) * i(Vcore))
print leakage_low
alter Va dc = $rail
op
let leakage_high = -(v(iovdd) * i(Vio) + v(vdd) * i(Vcore))
print leakage_high

* charge from the input source and energy from the supplies, edge by edge
alter Va dc = 0
tran 10p 60n
let power = -(v(iovdd) * i(Vio) + v(vdd) * i(Vcore))
meas tran charge_rise integ i(Va) from=0.5n to=29n
meas tran charge_fall integ i(Va) from=29n to=60n
meas tran energy_rise integ power from=0.5n to=29n
meas tran energy_fall integ power from=29n to=60n
.endc

.end
