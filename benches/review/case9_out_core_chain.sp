* out_core thin-oxide stress and delay at a fast input edge
* =============================================================================
* case9_out_core_chain.sp    Thin-oxide stress and delay of out_core alone
* =============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.include out_core_sch.spice
.temp -40

* 60 ps from 10 to 90 %, so 75 ps for the whole ramp
.param ramp = 75p

Vio iovdd 0 3.3
Vcore vdd 0 1.2
Va a 0 pwl(0 0 2n 0 {2n + ramp} 3.3 30n 3.3 {30n + ramp} 0)
X1 a y iovdd 0 vdd 0 out_core
Cload y 0 5f

.control
set num_threads=1
option reltol=1e-4
tran 1p 60n 0 20p

* delay, 50 % of A to 50 % of Y
meas tran delay_rise trig v(a) val=1.65 rise=1 targ v(y) val=0.6 rise=1
meas tran delay_fall trig v(a) val=1.65 fall=1 targ v(y) val=0.6 fall=1

* thin NMOS with source and bulk on ground, thin PMOS on vdd
let nmos_gate = vecmax(abs(v(x1.tg)))
let nmos_drain = vecmax(abs(v(y)))
let nmos_gate_drain = vecmax(abs(v(y) - v(x1.tg)))
let pmos_gate = vecmax(abs(v(vdd) - v(x1.tg)))
let pmos_drain = vecmax(abs(v(vdd) - v(y)))
let pmos_gate_drain = nmos_gate_drain
print delay_rise delay_fall nmos_gate nmos_drain nmos_gate_drain pmos_gate pmos_drain pmos_gate_drain
.endc
.end
