# ------------------------------------------------------------------------------
# compare.tcl  Row figures of two runs against a tenth of their margin
# ------------------------------------------------------------------------------

package provide jonosc::compare 1.0

namespace eval ::compare {}

# Limits of every [[spec]] row in the configuration files, as a dict of
# name -> {min MIN max MAX}, with an empty string for a side without one
proc ::compare::limits {paths} {
    set limits [dict create]
    foreach path $paths {
        set handle [open $path r]
        set text [read $handle]
        close $handle
        foreach block [lrange [split [regsub -all {\n\[\[spec\]\]} "\n$text" "\x01"] "\x01"] 1 end] {
            regsub {\n\[.*} $block {} block
            if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} {
                error "compare: a row of $path has no name"
            }
            set row [dict create min "" max ""]
            foreach side {min max} {
                if {[regexp -line "^$side\\s*=\\s*(\\S+)" $block -> value]} {
                    if {![string is double -strict $value]} {
                        error "compare: $name has $side = $value in $path"
                    }
                    dict set row $side $value
                }
            }
            dict set limits $name $row
        }
    }
    if {[dict size $limits] == 0} {
        error "compare: no row in $paths"
    }
    return $limits
}

# Figures of a values.csv of signoff as a dict of {row where} -> value
proc ::compare::values {path} {
    if {![file exists $path]} {
        error "compare: no table $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {![string match "row,where,value,*" [lindex $lines 0]]} {
        error "compare: $path has no header row,where,value"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] < 3} {
            error "compare: unreadable line in $path: $line"
        }
        lassign $fields row where value
        if {![string is double -strict $value]} {
            error "compare: $row at $where has no number in $path: $value"
        }
        dict set values [list $row $where] $value
    }
    return $values
}

# Distance of a figure from its nearest limit. An unmet figure gives its
# distance too, and a row with neither limit raises an error.
proc ::compare::margin {value limit} {
    set distances {}
    if {[dict get $limit min] ne ""} {
        lappend distances [expr {abs($value - [dict get $limit min])}]
    }
    if {[dict get $limit max] ne ""} {
        lappend distances [expr {abs([dict get $limit max] - $value)}]
    }
    if {[llength $distances] == 0} {
        error "compare: a row without limits"
    }
    return [tcl::mathfunc::min {*}$distances]
}

# Rows {row where before after change tenth verdict}, verdict moved where the
# change is over a tenth of the margin before, missing where the second run
# has no figure
proc ::compare::table {before after limits} {
    set rows {}
    dict for {key old} $before {
        lassign $key row where
        if {![dict exists $limits $row]} {
            error "compare: no limits for row $row"
        }
        set tenth [expr {[margin $old [dict get $limits $row]] / 10.0}]
        if {![dict exists $after $key]} {
            lappend rows [list $row $where $old "" "" $tenth missing]
            continue
        }
        set new [dict get $after $key]
        set change [expr {$new - $old}]
        set verdict [expr {abs($change) > $tenth ? "moved" : "kept"}]
        lappend rows [list $row $where $old $new $change $tenth $verdict]
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# tclsh tcl/compare.tcl BEFORE.csv AFTER.csv CONFIG... prints one line a
# figure and exits 1 when a figure moved or went missing.
if {[info exists argv0] && [file tail $argv0] eq "compare.tcl"} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh tcl/compare.tcl BEFORE.csv AFTER.csv CONFIG..."
        exit 2
    }
    set limits [compare::limits [lrange $argv 2 end]]
    set rows [compare::table [compare::values [lindex $argv 0]] [compare::values [lindex $argv 1]] $limits]
    set bad 0
    puts [format "%-30s %-32s %12s %12s %12s %10s  %s" row where before after change tenth verdict]
    foreach line $rows {
        lassign $line row where old new change tenth verdict
        if {$verdict ne "kept"} {
            incr bad
        }
        if {$change ne ""} {
            set change [format %.4g $change]
        }
        puts [format "%-30s %-32s %12s %12s %12s %10.4g  %s" $row $where $old $new $change $tenth $verdict]
    }
    puts "[llength $rows] figures, $bad moved or missing"
    exit [expr {$bad > 0}]
}
