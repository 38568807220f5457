# ------------------------------------------------------------------------------
# montecarlo.tcl  Spread of one row over mismatch samples
# ------------------------------------------------------------------------------

package provide jonosc::montecarlo 1.0

namespace eval ::montecarlo {}

# Values of one row on its mismatch samples, from the values.csv that
# signoff sim writes (row, where, value, unit, netlist). A sample's place
# reads "CORNER sample SEED". Rows other than the one asked for are skipped,
# and any other line is an error.
proc ::montecarlo::samples {path row} {
    if {![file readable $path]} {
        error "montecarlo: no table $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "montecarlo: $path does not start with the values.csv header"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "montecarlo: unreadable line in $path: $line"
        }
        lassign $fields name where value
        if {$name ne $row || ![string match "* sample *" $where]} {
            continue
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "montecarlo: $row at $where has no number: $value"
        }
        lappend values $value
    }
    return $values
}

# Mean, sample standard deviation, worst (largest) value and mean plus
# three standard deviations. Fewer than two values is an error.
proc ::montecarlo::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "montecarlo: $count values, at least 2 are needed"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    set worst [tcl::mathfunc::max {*}$values]
    return [list $count $mean $sigma $worst [expr {$mean + 3.0 * $sigma}]]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# tclsh tcl/montecarlo.tcl VALUES.csv ROW
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tcl/montecarlo.tcl VALUES.csv ROW"
        exit 2
    }
    lassign $argv path row
    if {[catch {montecarlo::spread [montecarlo::samples $path $row]} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result count mean sigma worst three
    puts [format "%s over %d samples: mean %.3f, sigma %.3f, worst %.3f, mean + 3 sigma %.3f" \
        $row $count $mean $sigma $worst $three]
}
