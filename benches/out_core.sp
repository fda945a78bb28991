* out_core thin-oxide stress and swing testbench
* =============================================================================
* out_core.sp    Thin-oxide stress and swing of out_core
* =============================================================================
*
* Two copies of out_core: one takes a full 0 to vio to 0 pulse at the
* fastest transition of its Liberty, the other takes st_conventional's output
* while a 100 ns ramp drives the receiver up and down. The post script reads
* every terminal of the thin-oxide driver from the files written below.

Xdut   a  y  iovdd 0 vdd 0 out_core
Xrx    ra ry iovdd 0 vdd 0 st_conventional
Xrxc   ry yr iovdd 0 vdd 0 out_core

.include $ROOT/build/extracted/st_conventional.spice
.include $ROOT/build/edges/fastest.inc

* -----------------------------------------------------------------------------
* Supplies, inputs and loads
* -----------------------------------------------------------------------------

.param ramp = {fastest_transition / 0.8}

Vio    iovdd 0 {vio}
Vcore  vdd   0 {vdd}
Va     a     0 dc 0 pwl(0 0 1n 0 {1n + ramp} {vio} 21n {vio} {21n + ramp} 0)
Vra    ra    0 pwl(0 0 1n 0 101n {vio} 201n {vio} 301n 0)
Cload  y     0 50f
Cloadr yr    0 50f
Iload  y     0 dc 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option reltol=1e-4

* swing: the 10 uA load opposes each state, drawn out of a high Y, driven into a low Y
op
set core = "$&v(vdd)"
set rail = "$&v(iovdd)"
echo "supply $core" > levels.txt
alter Iload dc = -10u
op
echo "vol $&v(y)" >> levels.txt
alter Va dc = $rail
alter Iload dc = 10u
op
echo "voh $&v(y)" >> levels.txt
alter Iload dc = 0
alter Va dc = 0

* both drives, up and down
tran 1p 400n 0 50p
wrdata pulse.txt v(a) v(xdut.tg) v(y) v(vdd)
wrdata receiver.txt v(ra) v(xrxc.tg) v(yr) v(vdd)
.endc

.end
