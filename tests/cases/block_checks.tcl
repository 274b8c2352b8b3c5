read_lef $::env(TECH_LEF)
foreach lef $::env(SITE_LEFS) {
  read_lef $lef
}
read_lef $::env(TAP_LEF)
read_def $::env(CASE_DEF)
source $::env(CHECKS)/check_rows.tcl
source $::env(CHECKS)/check_taps.tcl
