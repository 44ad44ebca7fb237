# ----------------------------------------------------------------------------
# timing.tcl : routed phy_byte timed at one corner, 5% derate
# ----------------------------------------------------------------------------

read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# The derate is set here, after the SDC, so that it holds whatever the SDC sets.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# OpenSTA times a load set after the parasitics wrongly until they are read again.
read_spef $::env(TIMING_SPEF)

# ============================================================================
# Reports
# ============================================================================

set report $::env(TIMING_REPORT)
write_sdc -no_timestamp [file rootname $report].sdc

set out [open $report w]
puts $out "corner $::env(TIMING_CORNER)"
puts $out "liberty [file tail $::env(TIMING_LIBERTY)]"
puts $out "cells [llength [get_cells *]]"
puts $out "fill [llength [get_cells -filter {ref_name =~ sg13g2_fill*}]]"
puts $out "registers [llength [all_registers -cells]]"
close $out
sta::redirect_file_append_begin $report
report_design_area
sta::redirect_file_end

proc section {report title command} {
    set out [open $report a]
    puts $out "==== $title"
    close $out
    sta::redirect_file_append_begin $report
    uplevel #0 $command
    sta::redirect_file_end
}

section $report checks {check_setup -verbose}
section $report setup {report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 4}
section $report hold  {report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 4}
section $report worst {
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
}

# Write words, write enable and gate enable at the port after the rising wclk
# port edge, clock tree included, for the lane's launch and the serialisers'
# windows. Each line is port, max or min, edge and time.
set out [open $report a]
puts $out "==== launch"
foreach port [get_ports {write_valid write_data* gate_en}] {
    foreach delay {max min} {
        foreach edge {rise fall} {
            set arrivals {}
            foreach path [find_timing_paths -path_delay $delay -${edge}_to $port] {
                lappend arrivals [get_property [lindex [get_property $path points] end] arrival]
            }
            if {[llength $arrivals] != 1} {
                puts $out "[get_full_name $port] $delay $edge none"
            } else {
                puts $out [format "%s %s %s %.4f" [get_full_name $port] $delay $edge [lindex $arrivals 0]]
            }
        }
    }
}
close $out

section $report end {}
