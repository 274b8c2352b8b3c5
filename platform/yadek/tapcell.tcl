source $::env(PLATFORM_DIR)/check_rows.tcl

# Each row is split into equal parts of at most 38.4 um (80 sites) with a tap at the middle of each part, so
# taps stand at most 38.4 um apart and within 19.2 um of each row end (LU.a, LU.b). OpenROAD's tapcell
# leaves the row ends free of taps, which this policy does not allow.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set master [[ord::get_db] findMaster yadek_tap_1]
set site_width [expr round(0.48 * $dbu)]
set part_limit [expr round(38.4 * $dbu)]
set index 0
foreach row [$block getRows] {
  set box [$row getBBox]
  set width [expr [$box xMax] - [$box xMin]]
  set parts [expr max(1, int(ceil(double($width) / $part_limit)))]
  for {set part 0} {$part < $parts} {incr part} {
    set centre [expr (2 * $part + 1) * $width / (2.0 * $parts)]
    set x [expr [$box xMin] + round(($centre - [$master getWidth] / 2.0) / $site_width) * $site_width]
    set tap [odb::dbInst_create $block $master TAP_$index]
    $tap setOrient [$row getOrient]
    $tap setLocation $x [$box yMin]
    $tap setPlacementStatus FIRM
    incr index
  }
}
utl::info FLW 910 "placed $index tap cells"

source $::env(PLATFORM_DIR)/check_taps.tcl
