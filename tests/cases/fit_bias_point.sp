* sg13_hv_nmos and sg13_hv_pmos at one bias off the fitted table
* =============================================================================
* fit_bias_point.sp    Saturation current with the drain at the far rail
* =============================================================================
*
* The including test supplies the models, .temp and .param rail, vgs, vsb, w
* and l, with vgs and vsb in magnitudes. Each drain sits at the rail across
* from its body, not on its gate as in the fitted sweep.

* nmos, body at ground
Vnb    nb 0 0
Vns    ns 0 {vsb}
Vng    ng 0 {vsb + vgs}
Vnd    nd 0 {rail}
Xn     nd ng ns nb sg13_hv_nmos w={w} l={l}

* pmos, body at the rail
Vpb    pb 0 {rail}
Vps    ps 0 {rail - vsb}
Vpg    pg 0 {rail - vsb - vgs}
Vpd    pd 0 0
Xp     pd pg ps pb sg13_hv_pmos w={w} l={l}

.control
set num_threads=1
op
let id_nmos = -i(Vnd)
let id_pmos = i(Vpd)
print id_nmos id_pmos
.endc

.end
