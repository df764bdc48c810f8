# ---------------------------------------------------------------------------
# report.tcl  figures of the routed sar_ctrl at one corner
# ---------------------------------------------------------------------------

# Design at this corner alone
# OpenSTA times a second corner of one session with the first corner's pin
# capacitances, 30 ps off on hold here, so each corner gets its own session.
set corner $::env(REPORT_CORNER)
foreach lib_file $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib_file
}

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Sections
set report [open $::env(CORNER_REPORT) a]

proc write_section { title command } {
  sta::redirect_string_begin
  uplevel #0 $command
  set text [sta::redirect_string_end]
  puts $::report "=== $title"
  puts -nonewline $::report $text
}

write_section "setup $corner"   {report_checks -path_delay max -format slack_only -digits 4}
write_section "hold $corner"    {report_checks -path_delay min -format slack_only -digits 4}
write_section "power $corner"   {report_power -digits 4}
write_section "latency $corner" {report_clock_latency -digits 4}

close $report
