* st_conventional thresholds over supply and corner
* =============================================================================
* case2_supply_corners.sp    Thresholds of st_conventional at 3.0 and 3.6 V
* =============================================================================

.lib cornerMOShv.lib mos_tt
.include st_conventional_sch.spice

* core rails carry no device in this cell
Vio iovdd 0 3.3
Va a 0 0
X1 a y iovdd 0 0 0 st_conventional

.control
set num_threads=1
foreach v 3.0 3.6
  foreach t -40 27 125 150
    alter Vio $v
    option temp=$t
    let half = $v/2

    * up, then down
    dc Va 0 $v 1m
    meas dc vhl when v(y)=$&half
    set vhl = "$&vhl"
    dc Va $v 0 -1m
    meas dc vlh when v(y)=$&half
    let dvh = $vhl - vlh

    echo vhl_{$v}V_{$t}C = $vhl
    echo vlh_{$v}V_{$t}C = $&vlh
    echo dvh_{$v}V_{$t}C = $&dvh
    destroy all
  end
end
.endc
.end
