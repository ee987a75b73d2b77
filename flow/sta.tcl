# ------------------------------------------------------------------
# sta.tcl  routed offset_sar timing at one Liberty corner
# ------------------------------------------------------------------
read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design offset_sar
read_spef $env(SPEF)
read_sdc $env(SDC)
set_propagated_clock [all_clocks]

# constraint checks
if { ![check_setup -verbose] } {
    error "constraints leave paths unchecked"
}
report_parasitic_annotation -report_unannotated

# path reports
report_checks -path_delay max -format full_clock -digits 3 > $env(REPORT)
report_checks -path_delay min -format full_clock -digits 3 >> $env(REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $env(REPORT)

# worst slack
set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach value [list $setup $hold] {
    if { ![string is double -strict $value] || abs($value) > 1e6 } {
        error "no constrained path, worst slack $value"
    }
}
puts [format "setup_slack = %.3f" $setup]
puts [format "hold_slack = %.3f" $hold]
puts [format "worst_slack = %.3f" [expr { min($setup, $hold) }]]
