# Timing of the routed pa_ctrl at one Liberty corner: openroad -exit -no_init flow/sta.tcl
# Reads STA_CORNER, STA_LIB (one or more Liberty files), STA_RESULTS (ORFS's results folder),
# STA_SDC and STA_REPORT from the environment; flow/figures.py reads the report.
set corner $::env(STA_CORNER)
set results $::env(STA_RESULTS)
set report $::env(STA_REPORT)

foreach lib $::env(STA_LIB) {
  read_liberty $lib
}
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# report: header, check_setup (empty when every endpoint is timed), then the worst path of
# every path group, setup and hold
set out [open $report w]
puts $out "pa_ctrl timing at corner $corner (flow/sta.tcl)"
puts $out "liberty $::env(STA_LIB)"
puts $out "check_setup"
close $out
check_setup -verbose >> $report

set out [open $report a]
puts $out "setup"
close $out
report_checks -path_delay max -group_path_count 1 -digits 4 >> $report

set out [open $report a]
puts $out "hold"
close $out
report_checks -path_delay min -group_path_count 1 -digits 4 >> $report

set out [open $report a]
puts $out "end"
close $out

# for the log only: electrical limits and what the parasitics leave out
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_parasitic_annotation -report_unannotated
