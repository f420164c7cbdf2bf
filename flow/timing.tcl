# ----------------------------------------------------------------------
# timing.tcl
# One corner's timing of the routed calibration logic
# ----------------------------------------------------------------------

set corner     $::env(TIMING_CORNER)
set liberty    $::env(TIMING_LIBERTY)
set rules      $::env(TIMING_RULES)
set report     $::env(TIMING_REPORT)
set parasitics $::env(TIMING_SPEF)

# ----------------------------------------------------------------------
# Design and parasitics
# ----------------------------------------------------------------------

read_liberty $liberty
read_db      $::env(TIMING_ODB)
read_sdc     $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
write_spef $parasitics

# The loads set by the SDC are timed right only once the SPEF is read back
read_spef $parasitics

# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------

set text ""
append text "corner $corner\n"
append text "liberty $liberty\n"
append text "rules $rules\n"

# Reports go straight to a string, since a captured body would run in
# another scope and lose the loop's variables.
foreach {name delay} {setup max hold min} {
    sta::redirect_string_begin
    report_checks -path_delay $delay -group_path_count 1 -format full_clock_expanded \
        -fields {slew cap fanout} -digits 3
    append text "== $name\n" [sta::redirect_string_end] "\n"
}

sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints
append text "== unconstrained\n" [sta::redirect_string_end] "\n"
append text "== end\n"

set file [open $report w]
puts -nonewline $file $text
close $file
