* st_conventional thresholds from a ramp, by ngspice measure
* =============================================================================
* st_conventional_ramp_measure.sp    Ramp thresholds as a second measurement
* =============================================================================
*
* The including test supplies the models, .temp and .param vdd.

Vio    iovdd 0 {vdd}
Va     a     0 pwl(0 0 100u {vdd} 200u 0)
Xdut   a y iovdd 0 0 0 st_conventional
Cload  y     0 100f

.control
set num_threads=1
tran 10n 200u 0 50n
let half = v(iovdd)[0] / 2
meas tran vhl_measured find v(a) when v(y)=half fall=1
meas tran vlh_measured find v(a) when v(y)=half rise=1
.endc

.end
