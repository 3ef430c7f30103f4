# ---------------------------------------------------------------------------
# sta.tcl  sign-off timing of the routed sar_ctrl at one corner
# ---------------------------------------------------------------------------
# Each session holds one Liberty only, the slow or the fast view, so a corner is timed alone.

# environment
foreach var {MIKASO_LIB MIKASO_ODB MIKASO_SPEF MIKASO_SDC MIKASO_REPORT MIKASO_SDC_OUT} {
  if { ![info exists ::env($var)] || $::env($var) == "" } {
    puts stderr "sta.tcl: $var is not set"
    exit 1
  }
}
foreach var {MIKASO_LIB MIKASO_ODB MIKASO_SPEF MIKASO_SDC} {
  if { ![file readable $::env($var)] } {
    puts stderr "sta.tcl: $var: cannot read $::env($var)"
    exit 1
  }
}

# design, extraction and constraints
read_liberty $::env(MIKASO_LIB)
read_db $::env(MIKASO_ODB)
read_spef $::env(MIKASO_SPEF)
read_sdc $::env(MIKASO_SDC)
# clock latency from the routed, extracted tree
set_propagated_clock [all_clocks]

# the constraints as the timer holds them, derate included
write_sdc -no_timestamp $::env(MIKASO_SDC_OUT)

# worst slack over every max check (setup, recovery, output) and every min check
set rpt $::env(MIKASO_REPORT)
file delete -force $rpt
report_worst_slack -max -digits 4 >> $rpt
report_worst_slack -min -digits 4 >> $rpt
report_tns -digits 4 >> $rpt
# Anything left unclocked or unconstrained would make the slacks above say nothing.
check_setup -verbose >> $rpt
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4 >> $rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4 >> $rpt
