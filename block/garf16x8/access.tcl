# Read access of the routed block: worst RA port to RD register D at one corner, typical unless CORNER is set
#
# sta -no_init -exit access.tcl, with RESULTS (the flow's results folder), LIBERTY (the Liberty files, kit's
# first) and REPORT (the file to write) in the environment. Any problem exits with status 1.

source [file join [file dirname [file normalize [info script]]] .. settings.tcl]

if {[catch {
    set results [setting RESULTS]
    set report [setting REPORT]

    foreach liberty [setting LIBERTY] {
        read_liberty [readable $liberty]
    }
    read_verilog [readable $results/6_final.v]
    link_design garf16x8
    read_sdc [readable $results/6_final.sdc]
    read_spef [readable $results/6_final.spef]

    set registers [get_cells column*_rd]
    if {[llength $registers] != 8} {
        error "expected 8 RD registers, found [llength $registers]"
    }
    set ends [get_pins -of_objects $registers -filter "name == D"]

    set out [open $report w]
    set corner typical
    if {[info exists ::env(CORNER)] && $::env(CORNER) ne ""} {
        set corner $::env(CORNER)
    }
    puts $out "# worst arrivals at $corner, ns from the CLK port edge; written by access.tcl"

    # each RA bit and edge at D
    foreach address {0 1 2 3} {
        set port [get_ports "RA\[$address\]"]
        if {[llength $port] != 1} {
            error "no port RA\[$address\]"
        }
        foreach edge {rise fall} {
            set paths [find_timing_paths -from $port -${edge}_to $ends -path_delay max]
            if {[llength $paths] == 0} {
                error "no path from RA\[$address\] to an RD register ($edge at D)"
            }
            set path [lindex $paths 0]
            set arrival [get_property [lindex [get_property $path points] end] arrival]
            set pin [get_full_name [get_property $path endpoint]]
            puts $out [format "access RA\[%d\] %s %s %.4f" $address $pin $edge $arrival]
        }
    }

    # each word through its bitcells' Q to the RD registers, for the words that the rate bench writes and reads back
    for {set word 0} {$word < 16} {incr word} {
        set outputs [get_pins "word${word}_bit*/Q"]
        if {[llength $outputs] != 8} {
            error "word $word has [llength $outputs] bitcell outputs"
        }
        set paths [find_timing_paths -through $outputs -to $ends -path_delay max]
        if {[llength $paths] == 0} {
            error "no path from word $word to an RD register"
        }
        set arrival [get_property [lindex [get_property [lindex $paths 0] points] end] arrival]
        puts $out [format "word %d %.4f" $word $arrival]
    }
    close $out

    # the worst path in full, for the log
    report_checks -from [get_ports {RA[*]}] -to $ends -path_delay max -fields {slew cap fanout} -digits 4
} problem]} {
    puts stderr "access.tcl: $problem"
    exit 1
}
exit 0
