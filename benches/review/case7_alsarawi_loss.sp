* st_alsarawi hysteresis with a device weakened or lost
* =============================================================================
* case7_alsarawi_loss.sp    Hysteresis left by a weakened device
* =============================================================================

.lib cornerMOShv.lib mos_tt
.include st_alsarawi_sch.spice

Vio iovdd 0 3.3
Va a 0 0
X1 a y iovdd 0 0 0 st_alsarawi

.control
set num_threads=1

* up, then down
dc Va 0 3.3 1m
meas dc vhl when v(y)=1.65
set vhl = "$&vhl"
dc Va 3.3 0 -1m
meas dc vlh when v(y)=1.65
let dvh = $vhl - vlh
echo vhl = $vhl
echo vlh = $&vlh
echo dvh = $&dvh
.endc
.end
