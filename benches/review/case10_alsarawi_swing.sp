* st_alsarawi swing at the slow corner, 3.0 V and 150 C
* =============================================================================
* case10_alsarawi_swing.sp    Swing of st_alsarawi at ss, 3.0 V, 150 C
* =============================================================================

.lib cornerMOShv.lib mos_ss
.include st_alsarawi_sch.spice
.temp 150

Vio iovdd 0 3.0
Va a 0 0
X1 a y iovdd 0 0 0 st_alsarawi
Cload y 0 100f
Iload y 0 dc 0

.control
set num_threads=1
option reltol=1e-4

* the cell inverts: 10 uA drawn out of a high Y, driven into a low Y
op
set vdd = "$&v(iovdd)"
alter Iload dc = 10u
op
set voh = "$&v(y)"
alter Va dc = $vdd
alter Iload dc = -10u
op
set vol = "$&v(y)"

let vdd = $vdd
let voh = $voh
let vol = $vol
let swing = (voh - vol)/vdd
print vdd voh vol swing
.endc
.end
