* st_conventional hysteresis testbench
* =============================================================================
* st_conventional.sp    Hysteresis, ramp and swing of st_conventional
* =============================================================================
*
* The cell is inverting: Y is high while A is low. Thresholds, ramp gap and
* swing are computed by the post script from the files written below.

* -----------------------------------------------------------------------------
* Supplies, input and load
* -----------------------------------------------------------------------------

Vio    iovdd 0 {vdd}
Vcore  vdd   0 {vcore}
Va     a     0 dc 0 pwl(0 0 100u {vdd} 200u 0)
Xdut   a y iovdd 0 vdd 0 st_conventional
Cload  y     0 100f
Iload  y     0 dc 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option reltol=1e-4

* quiescent current and the output high, A low
op
set vio = "$&v(iovdd)"
echo "supply $vio" > levels.txt
let iq = -(i(Vio) + i(Vcore))
echo "iq_low $&iq" >> levels.txt

* Y high: 10 uA drawn out of Y
alter Iload dc = 10u
op
echo "voh $&v(y)" >> levels.txt

* quiescent current, A high
alter Iload dc = 0
alter Va dc = $vio
op
let iq = -(i(Vio) + i(Vcore))
echo "iq_high $&iq" >> levels.txt

* Y low: 10 uA driven into Y
alter Iload dc = -10u
op
echo "vol $&v(y)" >> levels.txt
alter Iload dc = 0

* bidirectional DC sweep in 1 mV steps
dc Va 0 $vio 1m
wrdata dc_up.txt v(a) v(y) v(iovdd)
dc Va $vio 0 -1m
wrdata dc_down.txt v(a) v(y) v(iovdd)

* triangle, 100 us each edge
alter Va dc = 0
tran 10n 200u 0 50n
wrdata ramp.txt v(a) v(y) v(iovdd)
.endc

.end
