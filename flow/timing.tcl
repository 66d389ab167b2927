# Worst setup and hold slack of the routed sequencer with one Liberty corner, 5% derate
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef

# every driven net must have its parasitics
# The report also lists drivers with no net (the clock tree's dummy loads, as clkload0/X),
# which have nothing to annotate, so we leave those out. Any other stops the run before slack.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set section ""
set found {}
set listed {}
set unannotated {}
foreach line [split $annotation "\n"] {
    set line [string trim $line]
    if {[regexp {^Found (\d+) (unannotated|partially unannotated) drivers\.$} $line -> count kind]} {
        set section $kind
        lappend found $kind $count
        dict set listed $kind 0
    } elseif {$line ne "" && $section ne ""} {
        dict incr listed $section
        set pin [get_pins -quiet $line]
        if {$section ne "unannotated" || $pin eq "" || [$pin net] ne "NULL"} {
            lappend unannotated $line
        }
    } elseif {$line ne ""} {
        puts "error: unexpected line in the parasitic annotation report: $line"
        exit 1
    }
}
if {[dict keys $found] ne {unannotated {partially unannotated}} || $found ne $listed} {
    puts "error: cannot read the parasitic annotation report:\n$annotation"
    exit 1
}
puts "unannotated nets [llength $unannotated]"
if {[llength $unannotated] > 0} {
    puts "error: no parasitics for the nets of [join $unannotated {, }]"
    exit 1
}

set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
