set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set site_width [expr round(0.48 * $dbu)]
set track_pitch [expr round(0.42 * $dbu)]
set row_height [expr round(2.94 * $dbu)]

if { [llength [$block getRows]] == 0 } {
  utl::error FLW 904 "the block has no rows"
}

# core origin on the template's grid
if { [$core xMin] % $site_width != 0 || [$core yMin] % $track_pitch != 0 } {
  utl::error FLW 901 "core origin ([expr [$core xMin] / double($dbu)], [expr [$core yMin] / double($dbu)])\
    is not on a multiple of 0.48 in x and 0.42 in y"
}

# rows of the yadek7t site, alternating R0 and MX from the bottom
set rows [lsort -command {apply {{a b} {expr [[$a getBBox] yMin] - [[$b getBBox] yMin]}}} [$block getRows]]
set index 0
foreach row $rows {
  set site [$row getSite]
  set expected [expr { $index % 2 == 0 ? "R0" : "MX" }]
  if { [$site getName] != "yadek7t" || [$site getHeight] != $row_height } {
    utl::error FLW 902 "row [$row getName] is not of the yadek7t site"
  }
  if { [$row getOrient] != $expected } {
    utl::error FLW 903 "row [$row getName] is [$row getOrient], expected $expected"
  }
  incr index
}
