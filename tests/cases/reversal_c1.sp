* Review case C1 on the reversal bench
* =============================================================================
* reversal_c1.sp    Dokic N-type into a 1.2 V stage, plain and buffered
* =============================================================================
*
* The circuit of benches/review/case1_dokic_n_chatter.sp, which the library
* does not contain. Lane c1 feeds the 1.2 V stage straight from Y and must
* fail the reversal; lane c1_buffered puts an inverter on iovdd between them.

.subckt dokic_n A Y iovdd iovss
XM1 v1 A iovss iovss sg13_hv_nmos w=4u l=0.45u
XM2 Y A v1 iovss sg13_hv_nmos w=4u l=0.45u
XM3 Y A iovdd iovdd sg13_hv_pmos w=2u l=0.45u
XM4 iovdd Y v1 iovss sg13_hv_nmos w=2.5u l=0.45u
.ends

* hv inverter as in sg13g2_LevelDown
.subckt inv_core A Z vdd vss
XMP Z A vdd vdd sg13_hv_pmos w=4.65u l=0.45u
XMN Z A vss vss sg13_hv_nmos w=2.65u l=0.45u
.ends

* hv inverter on iovdd, switching near 1.65 V
.subckt inv_io A Z iovdd iovss
XMP Z A iovdd iovdd sg13_hv_pmos w=3.5u l=0.45u
XMN Z A iovss iovss sg13_hv_nmos w=1u l=0.45u
.ends

Vio    iovdd 0 {vdd}
Vcore  vdd   0 {vcore}

Xd1    pad_c1 y1 iovdd 0 dokic_n
Xs1    y1 core_c1 vdd 0 inv_core
Xc1    pad_c1 core_c1 lane_drive

Xd2    pad_c1_buffered y2 iovdd 0 dokic_n
Xb2    y2 w2 iovdd 0 inv_io
Xs2    w2 core_c1_buffered vdd 0 inv_core
Xc1_buffered pad_c1_buffered core_c1_buffered lane_drive

.control
set lanes = ( c1 c1_buffered )
.endc

.include $ROOT/benches/reversal.inc

.end
