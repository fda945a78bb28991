* st_conventional hysteresis testbench
* =============================================================================
* st_conventional.sp    Hysteresis, ramp and swing of st_conventional
* =============================================================================
*
* The cell is inverting: Y is high while A is low. Thresholds, ramp gap and
* swing are computed by the post script from the files that the included
* analyses write.

Xdut   a y iovdd 0 vdd 0 st_conventional

.include $ROOT/benches/receiver.inc

.end
