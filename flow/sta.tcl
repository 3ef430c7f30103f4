# Sign-off timing of the routed sar_ctrl at one corner (run once with the slow Liberty alone, once
# with the fast one: one corner a session). benches/flow.py runs it as
#   openroad -exit -no_init -threads 1 flow/sta.tcl
# with, in the environment:
#   MIKASO_LIB     the one Liberty of the corner (the platform's sg13g2_stdcell slow or fast view)
#   MIKASO_ODB     the flow's final database (6_final.odb)
#   MIKASO_SPEF    the flow's extraction of it (6_final.spef, OpenRCX with the platform's rules)
#   MIKASO_SDC     flow/constraint.sdc (clock, port delays, the 5 % derate)
#   MIKASO_REPORT  the report this writes: worst setup and hold slack, the worst paths
#   MIKASO_SDC_OUT the constraints as the timer holds them (write_sdc), derate included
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

read_liberty $::env(MIKASO_LIB)
read_db $::env(MIKASO_ODB)
read_spef $::env(MIKASO_SPEF)
read_sdc $::env(MIKASO_SDC)
# The tree is built: clocks take their latency from the routed, extracted network.
set_propagated_clock [all_clocks]

write_sdc -no_timestamp $::env(MIKASO_SDC_OUT)

set rpt $::env(MIKASO_REPORT)
file delete -force $rpt
# Setup: every max check (setup, recovery, output). Hold: every min check (hold, removal, output).
report_worst_slack -max -digits 4 >> $rpt
report_worst_slack -min -digits 4 >> $rpt
report_tns -digits 4 >> $rpt
# Anything left unclocked or unconstrained would make the slacks above say nothing.
check_setup -verbose >> $rpt
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4 >> $rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4 >> $rpt
