# ------------------------------------------------------------------------------
# all.tcl  Runs every tcltest file and prints the tally
# ------------------------------------------------------------------------------

package require tcltest
set here [file normalize [file dirname [info script]]]

# Cases listed in misses are known failures and are reported, not counted.
set misses {}
set misses_file [file join $here misses]
if {[file exists $misses_file]} {
    set handle [open $misses_file r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend misses [lindex $line 0]
        }
    }
    close $handle
}

set passed 0
set failed 0
set missed {}
foreach path [lsort [glob -directory $here *.test]] {
    set output [exec [info nameofexecutable] $path 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "all.tcl: no tally from $path"
        incr failed
        continue
    }
    incr passed $pass
    foreach {line name} [regexp -all -line -inline {^==== (\S+) FAILED$} $output] {
        if {$name in $misses} {
            lappend missed $name
        } else {
            incr failed
        }
    }
    if {$skip > 0} {
        puts "all.tcl: $skip skipped in $path"
        incr failed $skip
    }
}

if {[llength $missed] > 0} {
    puts "listed misses: [join $missed {, }]"
}
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0}]
