# Final timing at one corner

foreach name {BLETA_LIB BLETA_ODB BLETA_SPEF BLETA_SDC BLETA_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "sta: $name is not set"
    exit 1
  }
}

# Load the routed design at one corner
read_liberty $::env(BLETA_LIB)
read_db $::env(BLETA_ODB)

# Read the constraints for a built tree, then the routed parasitics
set ::clock_tree_built 1
read_sdc $::env(BLETA_SDC)
read_spef $::env(BLETA_SPEF)

# Derate cell and net delays by 5 percent
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Time the reset pin too
set sta_recovery_removal_checks_enabled 1

# Write the worst slacks and the unconstrained endpoints
sta::redirect_file_begin $::env(BLETA_REPORT)
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_setup -verbose -unconstrained_endpoints
sta::redirect_file_end

# Keep the worst paths beside it for reading
sta::redirect_file_begin [file rootname $::env(BLETA_REPORT)]_paths.rpt
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
sta::redirect_file_end
