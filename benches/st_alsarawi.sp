* st_alsarawi hysteresis testbench
* =============================================================================
* st_alsarawi.sp    Hysteresis, ramp and swing of st_alsarawi
* =============================================================================
*
* The cell is inverting: Y is high while A is low. Its thresholds are named
* as in the paper, V_HL on the rising input and V_LH on the falling one.

Xdut   a y iovdd 0 vdd 0 st_alsarawi

.include $ROOT/benches/receiver.inc

.end
