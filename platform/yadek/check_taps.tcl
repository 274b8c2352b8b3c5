# every row holds taps at most 38.4 um apart and within 19.2 um of each end, measured to tap centres
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set pitch_limit [expr round(38.4 * $dbu)]
set end_limit [expr round(19.2 * $dbu)]

foreach row [$block getRows] {
  set box [$row getBBox]
  set centres {}
  foreach inst [$block getInsts] {
    set tap [$inst getBBox]
    if { [[$inst getMaster] getName] == "yadek_tap_1" && [$tap yMin] == [$box yMin]
         && [$tap xMin] >= [$box xMin] && [$tap xMax] <= [$box xMax] } {
      lappend centres [expr ([$tap xMin] + [$tap xMax]) / 2]
    }
  }
  if { [llength $centres] == 0 } {
    utl::error FLW 911 "row [$row getName] has no tap cell"
  }
  set centres [lsort -integer $centres]

  set gaps [list [expr [lindex $centres 0] - [$box xMin]] [expr [$box xMax] - [lindex $centres end]]]
  foreach gap $gaps {
    if { $gap > $end_limit } {
      utl::error FLW 912 "row [$row getName]: a tap lies [expr $gap / double($dbu)] um from the row end"
    }
  }
  foreach left [lrange $centres 0 end-1] right [lrange $centres 1 end] {
    if { $right - $left > $pitch_limit } {
      utl::error FLW 913 "row [$row getName]: taps [expr ($right - $left) / double($dbu)] um apart"
    }
  }
}
utl::info FLW 914 "taps meet the tap policy in [llength [$block getRows]] rows"
