* ring segment pad-to-core reversal testbench
* =============================================================================
* ring_segment.sp    Core output held through a 50 mV pad reversal
* =============================================================================

Xseg   pad_st_conventional core_st_conventional pad_st_steyaert core_st_steyaert
+      pad_st_alsarawi core_st_alsarawi iovdd 0 vdd 0 ring_segment

Vio    iovdd 0 {vdd}
Vcore  vdd   0 {vcore}

* -----------------------------------------------------------------------------
* Lanes
* -----------------------------------------------------------------------------

Xst_conventional pad_st_conventional core_st_conventional lane_drive
Xst_steyaert     pad_st_steyaert     core_st_steyaert     lane_drive
Xst_alsarawi     pad_st_alsarawi     core_st_alsarawi     lane_drive

.control
set lanes = ( st_conventional st_steyaert st_alsarawi )
.endc

.include $ROOT/benches/reversal.inc

.end
