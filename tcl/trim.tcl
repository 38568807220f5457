# ------------------------------------------------------------------------------
# trim.tcl  Temperature and supply trims and their errors
# ------------------------------------------------------------------------------

package provide jonosc::trim 1.0

namespace eval ::trim {
    variable points 12
    namespace export read_table reading error_c
    namespace export read_supply_table ratio temperature_trim temperature_reading
    namespace export supply_fit supply_reading error_mv

    # Relative slope per C of the voltage that sets tA, VD with its tail. A
    # design constant: the value that gives the smallest supply error at tt
    # on the extracted core, used unchanged at every corner.
    variable vd_slope         -0.00306
    variable supply_reference 27.0
    variable supply_points    {27.0 1.62  27.0 1.98  125.0 1.80}
}

# ------------------------------------------------------------------------------
# Period table
# ------------------------------------------------------------------------------

# Rows of a table of numbers, each row exactly width fields long.
proc ::trim::read_rows {path width kind} {
    if {![file readable $path]} {
        error "trim: no $kind table $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set rows {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "trim: unreadable line in $path: $line"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "trim: unreadable line in $path: $line"
            }
        }
        lappend rows [list $line [lmap field $fields {expr {double($field)}}]]
    }
    return $rows
}

# Reads lines of "temperature period" and returns a flat list of pairs.
proc ::trim::read_table {path} {
    variable points
    set pairs {}
    foreach row [read_rows $path 2 period] {
        lappend pairs {*}[lindex $row 1]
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

# ------------------------------------------------------------------------------
# Supply table
# ------------------------------------------------------------------------------

# Ratio r = tS / tA from the periods of conversions A and B.
proc ::trim::ratio {period_a period_b} {
    if {$period_a <= 0 || $period_b <= 0} {
        error "trim: periods $period_a and $period_b must be positive"
    }
    set ratio [expr {2.0 * $period_b / $period_a - 1.0}]
    if {$ratio <= 0} {
        error "trim: period_b $period_b against period_a $period_a gives the ratio $ratio"
    }
    return $ratio
}

# Reads lines of "temperature supply period_a period_b" and returns a flat
# list of quadruples.
proc ::trim::read_supply_table {path} {
    set quads {}
    foreach row [read_rows $path 4 supply] {
        lassign $row line fields
        if {[catch {ratio [lindex $fields 2] [lindex $fields 3]} message]} {
            error "$message in $path: $line"
        }
        lappend quads {*}$fields
    }
    return $quads
}

# Periods of the point at a temperature and supply. Exactly one point must sit there.
proc ::trim::point_at {quads temperature supply} {
    set found {}
    foreach {point voltage period_a period_b} $quads {
        if {abs($point - $temperature) < 1e-9 && abs($voltage - $supply) < 1e-9} {
            lappend found [list $period_a $period_b]
        }
    }
    if {[llength $found] != 1} {
        error "trim: [llength $found] points at the trim point $temperature C, $supply V"
    }
    return [lindex $found 0]
}

# ------------------------------------------------------------------------------
# Temperature reading in supply mode
# ------------------------------------------------------------------------------

# Pairs "temperature period_a" of the two temperature trim points.
proc ::trim::temperature_trim {quads {low -40.0} {high 125.0} {supply 1.80}} {
    set pairs {}
    foreach temperature [list $low $high] {
        lappend pairs $temperature [lindex [point_at $quads $temperature $supply] 0]
    }
    return $pairs
}

proc ::trim::temperature_reading {quads period_a {low -40.0} {high 125.0} {supply 1.80}} {
    return [reading [temperature_trim $quads $low $high $supply] $period_a $low $high]
}

# ------------------------------------------------------------------------------
# Supply fit
# ------------------------------------------------------------------------------

proc ::trim::determinant {matrix} {
    lassign $matrix m11 m12 m13 m21 m22 m23 m31 m32 m33
    return [expr {$m11 * ($m22 * $m33 - $m23 * $m32)
                  - $m12 * ($m21 * $m33 - $m23 * $m31)
                  + $m13 * ($m21 * $m32 - $m22 * $m31)}]
}

# Solves VDD = a + b r (1 + slope dT) + c dT at the three supply trim points,
# with dT the temperature reading less the reference. Returns a dict with
# keys a, b, c, slope, reference and temperature (the pairs of temperature_trim).
proc ::trim::supply_fit {quads slope} {
    variable supply_reference
    variable supply_points

    set temperature [temperature_trim $quads]
    lassign [dict keys $temperature] low high

    # Rows of the system
    set matrix {}
    set supplies {}
    foreach {point supply} $supply_points {
        lassign [point_at $quads $point $supply] period_a period_b
        set delta [expr {[reading $temperature $period_a $low $high] - $supply_reference}]
        set ratio [ratio $period_a $period_b]
        lappend matrix 1.0 [expr {$ratio * (1.0 + $slope * $delta)}] $delta
        lappend supplies $supply
    }

    # Cramer's rule
    # The determinant is judged against the product of the row lengths, so the
    # test does not depend on the units of the columns.
    set scale 1.0
    foreach {first second third} $matrix {
        set scale [expr {$scale * sqrt($first ** 2 + $second ** 2 + $third ** 2)}]
    }
    set whole [determinant $matrix]
    if {abs($whole) <= 1e-9 * $scale} {
        error "trim: singular supply fit at the points $supply_points"
    }
    set coefficients [dict create]
    foreach name {a b c} column {0 1 2} {
        set replaced $matrix
        foreach row {0 1 2} supply $supplies {
            lset replaced [expr {3 * $row + $column}] $supply
        }
        dict set coefficients $name [expr {[determinant $replaced] / $whole}]
    }
    dict set coefficients slope $slope
    dict set coefficients reference $supply_reference
    dict set coefficients temperature $temperature
    return $coefficients
}

proc ::trim::supply_reading {coefficients period_a period_b} {
    set temperature [dict get $coefficients temperature]
    lassign [dict keys $temperature] low high
    set delta [expr {[reading $temperature $period_a $low $high] - [dict get $coefficients reference]}]
    set ratio [ratio $period_a $period_b]
    set a [dict get $coefficients a]
    set b [dict get $coefficients b]
    set c [dict get $coefficients c]
    set slope [dict get $coefficients slope]
    return [expr {$a + $b * $ratio * (1.0 + $slope * $delta) + $c * $delta}]
}

# ------------------------------------------------------------------------------
# Supply error
# ------------------------------------------------------------------------------

# Largest absolute difference between reading and supply in mV, and where, over
# every point or over the points at the given temperatures.
proc ::trim::error_mv {quads coefficients {temperatures {}}} {
    set worst 0.0
    set worst_at {}
    foreach {temperature supply period_a period_b} $quads {
        if {[llength $temperatures] > 0} {
            set wanted 0
            foreach chosen $temperatures {
                if {abs($temperature - $chosen) < 1e-9} {
                    set wanted 1
                }
            }
            if {!$wanted} continue
        }
        set difference [expr {1e3 * ([supply_reading $coefficients $period_a $period_b] - $supply)}]
        if {$worst_at eq "" || abs($difference) > abs($worst)} {
            set worst $difference
            set worst_at [list $temperature $supply]
        }
    }
    if {$worst_at eq ""} {
        error "trim: no points at $temperatures C"
    }
    return [list [expr {abs($worst)}] $worst_at $worst]
}
