# ------------------------------------------------------------------------------
# netlist.test  Static top level against the product top level
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set top [file join [file dirname [info script]] .. spice jonosc.spice]

# Instance lines of one subcircuit, with runs of blanks made single
proc instances {path cell} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            return $lines
        }
        if {$inside && [regexp -nocase {^x} $line]} {
            lappend lines [regsub -all {\s+} [string trim $line] " "]
        }
    }
    error "no complete subcircuit $cell in $path"
}

test netlist-1 {the static top holds every instance of jonosc but the divider} -body {
    set product [instances $top jonosc]
    set static [instances $top jonosc_static]
    set missing {}
    foreach line $product {
        if {$line ni $static} {
            lappend missing [lindex $line 0]
        }
    }
    set extra {}
    foreach line $static {
        if {$line ni $product} {
            lappend extra [lindex $line 0]
        }
    }
    list $missing $extra
} -result {xchop {}}

test netlist-2 {a missing subcircuit fails} -body {
    instances $top jonosc_missing
} -returnCodes error -match glob -result {no complete subcircuit*}

cleanupTests
