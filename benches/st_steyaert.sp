* st_steyaert hysteresis testbench
* =============================================================================
* st_steyaert.sp    Hysteresis, ramp and swing of st_steyaert
* =============================================================================
*
* The cell is non-inverting: Y follows A. Thresholds are named by the input's
* direction, so vhl (A rising, Y rising) is the paper's V_LH and vlh (A
* falling, Y falling) is the paper's V_HL.

Xdut   a y iovdd 0 vdd 0 st_steyaert

.include $ROOT/benches/receiver.inc

.end
