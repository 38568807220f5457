# ------------------------------------------------------------------------------
# cputable.tcl  Simulation seconds per bench and corner
# ------------------------------------------------------------------------------

package provide jonosc::cputable 1.0

namespace eval ::cputable {}

# Corner of a run folder such as ss_cold_lowres_tramp_1e-06_sample3, the
# longest corner name that starts it. A folder that starts with none raises
# an error.
proc ::cputable::corner {folder corners} {
    set best ""
    foreach corner $corners {
        if {($folder eq $corner || [string match "${corner}_*" $folder])
            && [string length $corner] > [string length $best]} {
            set best $corner
        }
    }
    if {$best eq ""} {
        error "cputable: $folder starts with no corner of {$corners}"
    }
    return $best
}

# Seconds of each ngspice deck in a run folder, from the deck's file time to
# its log's. signoff's own decks are run.sp and run.log, and a command
# bench writes NAME.sp and NAME.log. A deck without its log raises an error.
proc ::cputable::decks {folder} {
    set seconds {}
    foreach deck [lsort [glob -nocomplain -directory $folder *.sp]] {
        set log "[file rootname $deck].log"
        if {![file exists $log]} {
            error "cputable: $deck has no log"
        }
        lappend seconds [file tail $deck] \
            [expr {[file mtime $log] - [file mtime $deck]}]
    }
    return $seconds
}

# Seconds of a whole run folder, from its first file to its last
proc ::cputable::span {folder} {
    set times {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isfile $path]} {
            lappend times [file mtime $path]
        }
    }
    if {[llength $times] == 0} {
        error "cputable: $folder is empty"
    }
    return [expr {[tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]}]
}

# Rows {bench corner runs decks seconds longest longest_deck} of a spec
# folder of signoff, one for each bench and corner, sorted by seconds with
# the largest first.
proc ::cputable::table {spec corners} {
    if {![file isdirectory $spec]} {
        error "cputable: no folder $spec"
    }
    array set total {}
    foreach bench_dir [lsort [glob -nocomplain -type d -directory $spec *]] {
        set bench [file tail $bench_dir]
        foreach run_dir [lsort [glob -nocomplain -type d -directory $bench_dir *]] {
            set corner [corner [file tail $run_dir] $corners]
            set key [list $bench $corner]
            if {![info exists total($key)]} {
                set total($key) {0 0 0 0 {}}
            }
            lassign $total($key) runs decks seconds longest name
            incr runs
            set seconds [expr {$seconds + [span $run_dir]}]
            foreach {deck time} [decks $run_dir] {
                incr decks
                if {$time > $longest} {
                    set longest $time
                    set name "[file tail $run_dir]/$deck"
                }
            }
            set total($key) [list $runs $decks $seconds $longest $name]
        }
    }
    set rows {}
    foreach key [array names total] {
        lappend rows [list {*}$key {*}$total($key)]
    }
    if {[llength $rows] == 0} {
        error "cputable: no run folders under $spec"
    }
    return [lsort -integer -decreasing -index 4 $rows]
}

# Corner names of a limits file, in their order
proc ::cputable::corners {limits} {
    set handle [open $limits r]
    set text [read $handle]
    close $handle
    set names {}
    foreach {match name} [regexp -all -inline {\[\[corner\]\]\s*\nname\s*=\s*"([^"]+)"} $text] {
        lappend names $name
    }
    if {[llength $names] == 0} {
        error "cputable: $limits names no corner"
    }
    return $names
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# tclsh tcl/cputable.tcl SPEC_FOLDER LIMITS prints one line a bench and
# corner, then a total a bench and the whole sum.
if {[info exists argv0] && [file tail $argv0] eq "cputable.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tcl/cputable.tcl SPEC_FOLDER LIMITS_FILE"
        exit 2
    }
    lassign $argv spec limits
    set rows [cputable::table $spec [cputable::corners $limits]]
    puts [format "%-18s %-15s %5s %6s %8s %8s  %s" bench corner runs decks seconds longest "longest deck"]
    array set bench_total {}
    set sum 0
    foreach row $rows {
        lassign $row bench corner runs decks seconds longest name
        puts [format "%-18s %-15s %5d %6d %8d %8d  %s" $bench $corner $runs $decks $seconds $longest $name]
        if {![info exists bench_total($bench)]} {
            set bench_total($bench) 0
        }
        incr bench_total($bench) $seconds
        incr sum $seconds
    }
    puts ""
    foreach bench [lsort [array names bench_total]] {
        puts [format "%-18s %8d" $bench $bench_total($bench)]
    }
    puts [format "%-18s %8d" total $sum]
}
