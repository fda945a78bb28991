* Square-law gain factors of sg13_hv devices at the drawn length
* =============================================================================
* case6_kp_ratio.sp    KP of hv NMOS and PMOS from saturation current
* =============================================================================
*
* sqrt(Id) = sqrt(KP W / 2 L) (Vgs - Vth) in saturation, so KP follows from
* the slope of sqrt(Id) between two gate voltages.

.lib cornerMOShv.lib mos_tt
.param w=10u l=0.45u

Vd dn 0 3.3
Vgn gn 0 1.5
Xn dn gn 0 0 sg13_hv_nmos w={w} l={l}

Vs sp 0 3.3
Vgp gp 0 1.8
Xp 0 gp sp sp sg13_hv_pmos w={w} l={l}

.control
set num_threads=1
op
let in1 = -i(Vd)
let ip1 = -i(Vs)
alter Vgn = 2.0
alter Vgp = 1.3
op
let in2 = -i(Vd)
let ip2 = -i(Vs)
let ratio = 10u / 0.45u
let kp_n = 2 * ((sqrt(op2.in2) - sqrt(op1.in1)) / 0.5)^2 / ratio
let kp_p = 2 * ((sqrt(op2.ip2) - sqrt(op1.ip1)) / 0.5)^2 / ratio
let kp_ratio = kp_p / kp_n
echo kp_n = $&kp_n
echo kp_p = $&kp_p
echo kp_ratio = $&kp_ratio
.endc
.end
