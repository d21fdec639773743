# Flat extraction of a routed block, or of one drawn cell, for ngspice
#
# magic -dnull -noconsole -rcfile <kit>/libs.tech/magic/ihp-sg13g2.magicrc extract.tcl
# with GDS, DEF and TECH_LEF naming the flow's results and NETLIST the SPICE file to write;
# the .ext file goes beside NETLIST. For a cell, DEF and TECH_LEF are left unset. Any problem
# exits with status 1.

proc setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return [file normalize $env($name)]
}

proc readable {name} {
    set path [setting $name]
    if {![file readable $path]} {
        error "$name: cannot read $path"
    }
    return $path
}

proc top_labels {} {
    select top cell
    select area labels
    set names {}
    foreach label [lindex [what -list] 1] {
        lappend names [lindex $label 0]
    }
    select clear
    return [lsort -unique $names]
}

proc read_nodes {ext} {
    set file [open $ext]
    set names {}
    set merged {}
    while {[gets $file line] >= 0} {
        if {[regexp {^(node|substrate) "([^"]+)"} $line -> kind name]} {
            lappend names $name
        } elseif {[regexp {^equiv "([^"]+)" "([^"]+)"} $line -> first second] && $first ne $second} {
            lappend merged "$first with $second"
        }
    }
    close $file
    return [list $names $merged]
}

proc count_lines {path pattern} {
    set file [open $path]
    set count [llength [regexp -all -inline -line $pattern [read $file]]]
    close $file
    return $count
}

if {[catch {
    set gds [readable GDS]
    set block [expr {[info exists env(DEF)] && $env(DEF) ne ""}]
    if {$block} {
        set def [readable DEF]
        set tech_lef [readable TECH_LEF]
    }
    set netlist [setting NETLIST]
    set top [file rootname [file tail $netlist]]
    set folder [file dirname $netlist]
    file mkdir $folder

    crashbackups stop
    drc off

    # layout
    gds read $gds
    if {[cellname list exists $top] eq 0} {
        error "$gds holds no cell $top"
    }
    load $top

    # The GDS labels only the ports. The DEF's routes label every other net with its name, so that
    # internal nets can be probed by name and a short between two nets shows as a lost name.
    if {$block} {
        lef read $tech_lef
        def read $def -annotate
    }
    set labels [top_labels]

    # flat copy, kit cells and gadice_1 included, with only the top cell's labels
    if {$block} {
        cellname rename $top ${top}_routed
        flatten -dotoplabels $top
        load $top
    }

    # capacitance to substrate and between nets; no wire resistance
    cd $folder
    extract style ngspice()
    extract do local
    extract do capacitance
    extract do coupling
    extract no resistance
    extract no length
    extract all

    lassign [read_nodes $top.ext] names merged
    if {[llength $merged] > 0} {
        error "nets merged in the layout: [join $merged {, }]"
    }
    set lost {}
    foreach label $labels {
        if {[lsearch -exact $names $label] < 0} {
            lappend lost $label
        }
    }
    if {[llength $lost] > 0} {
        error "labels that name no node: [join $lost {, }]"
    }

    # Couplings under 1 aF are left out: on the slice some 6600 of them add up to under 2 fF of 1.2 pF.
    ext2spice format ngspice
    ext2spice cthresh 0.001
    ext2spice subcircuit top on
    ext2spice -o $netlist

    # The DEF escapes the brackets of bus bits; ngspice takes them plain. Magic writes the capacitors
    # in hash order, so their nodes and lines are sorted to give the same netlist on every run.
    set file [open $netlist]
    set lines [split [string map {\\ {}} [read -nonewline $file]] \n]
    close $file
    set elements {}
    foreach line $lines {
        if {![string match C* $line]} {
            continue
        }
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(.*)$} $line -> first second rest]} {
            error "unreadable capacitor in $netlist: $line"
        }
        if {[string compare $first $second] > 0} {
            lassign [list $second $first] first second
        }
        lappend elements "$first $second $rest"
    }
    # The kit's models add an allowance for overlap capacitance unless pre_layout=0, which an extracted
    # netlist must set, because its wiring and diffusion capacitance is already in the netlist.
    set file [open $netlist w]
    set number 0
    foreach line $lines {
        if {[regexp {^X\S*\s.*\ssg13_(lv|hv)_[np]mos\s} $line]} {
            puts $file "$line pre_layout=0"
        } elseif {![string match C* $line]} {
            puts $file $line
        } elseif {$number == 0} {
            foreach rest [lsort $elements] {
                puts $file "C$number $rest"
                incr number
            }
        }
    }
    close $file

    set devices [count_lines $netlist {^X}]
    set capacitors [count_lines $netlist {^C}]
    if {$devices == 0} {
        error "$netlist holds no devices"
    }
    puts "extract.tcl: $top has [llength $labels] labelled nets, $devices devices and $capacitors capacitors in $netlist"
} problem]} {
    puts stderr "extract.tcl: $problem"
    exit 1
}
exit 0
