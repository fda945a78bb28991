# =============================================================================
# xschemrc    Project xschem setup over the kit's
# =============================================================================

# Tap area and perimeter precision
# The kit's tap symbols print A and P through ev, which keeps four digits, so a
# 2u x 75.17u guard band reads 150.3p and fails LVS. This file comes back through
# tcl_files once xschem.tcl has defined ev, and replaces it with a ten-digit one.
if {[info exists project_rc_sourced]} {
  proc ev {args} {
    set expression [join $args]
    if {[catch {uplevel #0 expr $expression} result]} {
      return $args
    }
    return [format %.10g $result]
  }
  return
}
set project_rc_sourced 1

# Kit setup
# The caller's PDK may name another kit, and the kit's rc builds its paths from it.
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  error "PDK_ROOT is not set"
}
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
lappend tcl_files [file normalize [info script]]
