* st_alsarawi thresholds after the input dwells at a rail
* =============================================================================
* case8_alsarawi_dwell.sp    Threshold against dwell time at each rail
* =============================================================================
*
* A starts high in the DC state, falls over 100 us, rests at 0 V for the
* dwell, rises over 100 us, rests at the rail for the dwell and falls again.
* V_HL is taken on the rise after the low dwell and V_LH on the fall after
* the high one.

.lib cornerMOShv.lib mos_tt
.include st_alsarawi_sch.spice
.param dwell=1u

Vio iovdd 0 3.3
Va a 0 pwl(0 3.3 100u 0 {100u + dwell} 0 {200u + dwell} 3.3 {200u + 2 * dwell} 3.3 {300u + 2 * dwell} 0)
X1 a y iovdd 0 0 0 st_alsarawi
Cload y 0 100f

.control
set num_threads=1
foreach dwell 1e-6 1e-5 1e-4 1e-3 1e-2
  alterparam dwell = $dwell
  reset
  let tstop = 2 * $dwell + 300e-6
  tran 10n $&tstop 0 100n
  meas tran vhl find v(a) when v(y)=1.65 fall=1
  meas tran vlh find v(a) when v(y)=1.65 rise=2
  echo dwell_$dwell vhl = $&vhl vlh = $&vlh
  destroy all
end
.endc
.end
