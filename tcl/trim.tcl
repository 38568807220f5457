# ------------------------------------------------------------------------------
# trim.tcl  Two-point trim and temperature error
# ------------------------------------------------------------------------------

package provide jonosc::trim 1.0

namespace eval ::trim {
    variable points 12
    namespace export read_table reading error_c
}

# ------------------------------------------------------------------------------
# Period table
# ------------------------------------------------------------------------------

# Reads lines of "temperature period" and returns a flat list of pairs.
proc ::trim::read_table {path} {
    variable points
    if {![file readable $path]} {
        error "trim: no period table $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set pairs {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2
            || ![regexp $number [lindex $fields 0]]
            || ![regexp $number [lindex $fields 1]]} {
            error "trim: unreadable line in $path: $line"
        }
        lappend pairs [expr {double([lindex $fields 0])}] [expr {double([lindex $fields 1])}]
    }
    if {[llength $pairs] / 2 != $points} {
        error "trim: $path holds [expr {[llength $pairs] / 2}] points, $points are needed"
    }
    return $pairs
}

# ------------------------------------------------------------------------------
# Trimmed reading
# ------------------------------------------------------------------------------

# Period of the point at a trim temperature. Exactly one point must sit there.
proc ::trim::period_at {pairs temperature} {
    set found {}
    foreach {point period} $pairs {
        if {abs($point - $temperature) < 1e-9} {
            lappend found $period
        }
    }
    if {[llength $found] != 1} {
        error "trim: [llength $found] points at the trim temperature $temperature"
    }
    return [lindex $found 0]
}

# Straight line through the two trim points, read backwards from a period.
proc ::trim::reading {pairs period low high} {
    set period_low [period_at $pairs $low]
    set period_high [period_at $pairs $high]
    if {$period_low == $period_high} {
        error "trim: equal periods at $low and $high C"
    }
    return [expr {$low + ($high - $low) * ($period - $period_low) / ($period_high - $period_low)}]
}

# ------------------------------------------------------------------------------
# Temperature error
# ------------------------------------------------------------------------------

# Largest absolute difference between reading and temperature, and where.
proc ::trim::error_c {pairs {low -40.0} {high 125.0}} {
    variable points
    if {[llength $pairs] != 2 * $points} {
        error "trim: [expr {[llength $pairs] / 2.0}] points given, $points are needed"
    }
    set worst 0.0
    set worst_at {}
    foreach {temperature period} $pairs {
        if {$period <= 0} {
            error "trim: period $period at $temperature C"
        }
        set difference [expr {[reading $pairs $period $low $high] - $temperature}]
        if {$worst_at eq "" || abs($difference) > abs($worst)} {
            set worst $difference
            set worst_at $temperature
        }
    }
    return [list [expr {abs($worst)}] $worst_at $worst]
}
