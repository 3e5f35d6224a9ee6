# galcal worst slacks at one corner

# Only the corner's own Liberty is read, to keep every delay at that corner.
foreach variable {GALCAL_LIBERTY GALCAL_ODB GALCAL_SDC GALCAL_SPEF} {
  if { ![info exists ::env($variable)] || ![file exists $::env($variable)] } {
    puts "slack.tcl: $variable is not set or names no file"
    exit 1
  }
}

# routed design, built clock tree and extracted parasitics
read_liberty $::env(GALCAL_LIBERTY)
read_db $::env(GALCAL_ODB)
set ::clock_tree_built 1
read_sdc $::env(GALCAL_SDC)
read_spef $::env(GALCAL_SPEF)
report_parasitic_annotation -report_unannotated
check_setup -verbose

# 5 % on every delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Time the release of RST_N as well, since the chip releases it in step with CLK.
set sta_recovery_removal_checks_enabled 1

# worst setup and hold path of each group
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
