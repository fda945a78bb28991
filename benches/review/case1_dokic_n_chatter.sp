* Dokic N-type trigger driving a 1.2 V stage, plain and with a 3.3 V buffer
* =============================================================================
* case1_dokic_n_chatter.sp    Chatter of a 1.2 V stage behind Dokic N
* =============================================================================

.lib cornerMOShv.lib mos_tt
.param stop1=1.3 stop2=1.3 tr=2m th=100u

* Dokic N-type, about 0.5 V of hysteresis at Y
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

Vio iovdd 0 3.3
Vcore vdd 0 1.2

* plain: Y straight into the 1.2 V stage
Va1 a1 0 PWL(0 3.3 {tr} {stop1} {tr+th} {stop1} {tr+th+1u} {stop1+50m} {tr+2*th} {stop1+50m})
Xd1 a1 y1 iovdd 0 dokic_n
Xc1 y1 z1 vdd 0 inv_core

* fix: Y through a 3.3 V inverter first
Va2 a2 0 PWL(0 3.3 {tr} {stop2} {tr+th} {stop2} {tr+th+1u} {stop2+50m} {tr+2*th} {stop2+50m})
Xd2 a2 y2 iovdd 0 dokic_n
Xb2 y2 w2 iovdd 0 inv_io
Xc2 w2 z2 vdd 0 inv_core

.control
set num_threads=1
save all @n.xd1.xm4.nsg13_hv_nmos[vth]

* thresholds of Y
dc Va1 0 3.3 1m
meas dc vhl when v(y1)=1.65
set vhl = "$&vhl"
dc Va1 3.3 0 -1m
meas dc vlh when v(y1)=1.65
let dvh = $vhl - vlh
print dvh

* falling A: plain stage flips
let vgs4 = v(y1) - v(xd1.v1)
let vth4 = @n.xd1.xm4.nsg13_hv_nmos[vth]
meas dc a_flip_plain when v(z1)=0.6
meas dc y_at_flip find v(y1) when v(z1)=0.6
meas dc vgs4_at_flip find vgs4 when v(z1)=0.6
meas dc vth4_at_flip find vth4 when v(z1)=0.6

* last point before the jump
let y_low = v(y1) * (v(y1) lt 1.65)
let vgs4_low = vgs4 * (v(y1) lt 1.65)
meas dc y_before_jump max y_low
meas dc vgs4_before_jump max vgs4_low
let chatter_window = a_flip_plain - vlh
print chatter_window
set stop1 = "$&a_flip_plain"

* falling A: buffered stage flips
dc Va2 3.3 0 -1m
meas dc a_flip_fixed when v(z2)=0.6
set stop2 = "$&a_flip_fixed"

* fall to 2 mV past each flip, then 50 mV back up
let s1 = $stop1 - 2m
let s2 = $stop2 - 2m
alterparam stop1 = $&s1
alterparam stop2 = $&s2
reset
option noinit
tran 0.1u 2.2m
meas tran z_plain_held find v(z1) at=2.099m
meas tran z_plain_raised find v(z1) at=2.199m
meas tran z_fixed_held find v(z2) at=2.099m
meas tran z_fixed_raised find v(z2) at=2.199m
let chatter_plain = (z_plain_held lt 0.6) and (z_plain_raised gt 0.6)
let chatter_fixed = (z_fixed_held gt 0.6) and (z_fixed_raised lt 0.6)
print chatter_plain chatter_fixed
.endc
.end
