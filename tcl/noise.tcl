# ------------------------------------------------------------------------------
# noise.tcl  Held-point .noise runs, spectra and window weights
# ------------------------------------------------------------------------------

package provide jonosc::noise 1.0

namespace eval ::noise {
    namespace export fail

    # Name that prefixes every failure message
    variable bench noise

    variable frequency_low     1
    variable frequency_high    1e9
    variable points_per_decade 20
}

proc ::noise::fail {message} {
    variable bench
    puts stderr "$bench: $message"
    exit 1
}

# Folder, header and netlist from the sign-off environment
proc ::noise::environment {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    return [list $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
}

# Sweep of every noise run, and the number of frequencies it gives
proc ::noise::sweep {} {
    variable frequency_low
    variable frequency_high
    variable points_per_decade
    return "dec $points_per_decade $frequency_low $frequency_high 1"
}

proc ::noise::frequency_count {} {
    variable frequency_low
    variable frequency_high
    variable points_per_decade
    return [expr {int(round($points_per_decade * log10($frequency_high / $frequency_low))) + 1}]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Instance path (xcore.x39) -> "model nets" for the subcircuit instances of
# each cell, given as pairs of cell and instance name. Used to name the
# contributors.
proc ::noise::devices {netlist pairs} {
    if {![file readable $netlist]} {
        fail "no netlist $netlist"
    }
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text

    set devices {}
    foreach {cell instance} $pairs {
        set inside 0
        foreach line [split $text \n] {
            if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s" $line]} {
                set inside 1
                continue
            }
            if {$inside && [regexp -nocase {^\s*\.ends} $line]} {
                break
            }
            if {!$inside || ![regexp -nocase {^\s*(x\S+)\s+(.*)$} $line -> name rest]} {
                continue
            }
            set nets {}
            foreach field [regexp -all -inline {\S+} $rest] {
                if {[string first = $field] >= 0} {
                    break
                }
                lappend nets $field
            }
            set model [string map {sky130_fd_pr__ ""} [lindex $nets end]]
            dict set devices [string tolower $instance.$name] "$model [join [lrange $nets 0 end-1] { }]"
        }
        if {!$inside} {
            fail "$netlist holds no $cell"
        }
    }
    return $devices
}

# ------------------------------------------------------------------------------
# Runs and checks
# ------------------------------------------------------------------------------

proc ::noise::write_deck {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Runs one deck and returns its log once every check has passed
proc ::noise::run_deck {deck log marker} {
    if {[catch {exec ngspice -b $deck >& $log}]} {
        fail "ngspice failed, see $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|too many iterations|singular matrix|no convergence|failed!} $line]} {
            fail "$log: [string trim $line]"
        }
    }
    if {[regexp -nocase {using klu} $text] || ![regexp -nocase {using sparse} $text]} {
        fail "$log: the noise runs did not use the sparse solver"
    }
    if {![regexp -line "^$marker\\s*\$" $text]} {
        fail "$log ends before $marker"
    }
    return $text
}

proc ::noise::read_values {text log names} {
    set values {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value]
            || ![string is double -strict $value]} {
            fail "$log gives no $name"
        }
        dict set values $name $value
    }
    return $values
}

# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

# Reads a wrdata file with a header of names. Returns the frequencies and a
# dict of noise power densities (V^2/Hz) keyed by vector name, the input
# referred total among them.
proc ::noise::read_spectra {path} {
    if {![file readable $path]} {
        fail "no spectrum file $path"
    }
    set handle [open $path r]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    set names [regexp -all -inline {\S+} [lindex $rows 0]]
    if {[lindex $names 0] ne "frequency" || [lsearch -exact $names onoise_spectrum] < 0} {
        fail "$path has no frequency and onoise_spectrum columns"
    }
    set frequencies {}
    set power {}
    foreach row [lrange $rows 1 end] {
        set fields [regexp -all -inline {\S+} $row]
        if {[llength $fields] != [llength $names]} {
            fail "$path: row of [llength $fields] fields under [llength $names] names"
        }
        lappend frequencies [lindex $fields 0]
        foreach name [lrange $names 1 end] value [lrange $fields 1 end] {
            if {![string is double -strict $value] || $value < 0} {
                fail "$path: $name reads $value"
            }
            if {[string match onoise* $name] || $name eq "inoise_spectrum"} {
                dict lappend power $name [expr {$value * $value}]
            }
        }
    }
    if {[llength $frequencies] != [frequency_count]} {
        fail "$path holds [llength $frequencies] frequencies"
    }
    return [list $frequencies $power]
}

# Device totals only, keyed by instance path. A vector whose name less its
# last ".part" or "_part" is another vector is one generator of that device.
proc ::noise::device_totals {power} {
    set result {}
    foreach name [dict keys $power] {
        if {$name in {onoise_spectrum inoise_spectrum}} {
            continue
        }
        set parent_dot [string range $name 0 [expr {[string last . $name] - 1}]]
        set parent_bar [string range $name 0 [expr {[string last _ $name] - 1}]]
        if {[dict exists $power $parent_dot] || [dict exists $power $parent_bar]} {
            continue
        }
        if {![regexp {^onoise[._](?:[a-z]\.)?(.+)$} $name -> path]} {
            fail "unexpected noise vector $name"
        }
        set parts [split $path .]
        if {[llength $parts] > 2} {
            set path [join [lrange $parts 0 1] .]
        }
        dict lappend result $path $name
    }
    return $result
}

proc ::noise::flicker_name {power name} {
    foreach candidate [list $name.1overf ${name}_1overf] {
        if {[dict exists $power $candidate]} {
            return $candidate
        }
    }
    return {}
}

# Integral of a density against a weight over ln f, by trapezoids
proc ::noise::integrate {frequencies density weights} {
    set total 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            d0 [lrange $density 0 end-1] d1 [lrange $density 1 end] \
            w0 [lrange $weights 0 end-1] w1 [lrange $weights 1 end] {
        set total [expr {$total + 0.5 * ($d0 * $w0 * $f0 + $d1 * $w1 * $f1) * log($f1 / $f0)}]
    }
    return $total
}

# Output noise of a held decision referred to the swept input, device by
# device, with the gain at each frequency taken from the two totals. Returns
# the referred powers and the gain at the lowest frequency.
proc ::noise::refer {output} {
    set referral {}
    foreach value [dict get $output onoise_spectrum] input [dict get $output inoise_spectrum] {
        if {!($value > 0.0) || !($input > 0.0)} {
            fail "the decision spectrum is empty at some frequency"
        }
        lappend referral [expr {$input / $value}]
    }
    set referred_power {}
    dict for {name values} $output {
        if {$name eq "inoise_spectrum"} {
            continue
        }
        set referred {}
        foreach value $values ratio $referral {
            lappend referred [expr {$value * $ratio}]
        }
        dict set referred_power $name $referred
    }
    return [list $referred_power [expr {sqrt(1.0 / [lindex $referral 0])}]]
}

# Noise peak of every poly resistor under prefix (xref.) in a spectrum,
# keyed by device. A resistor with no noise vector at all reads zero.
proc ::noise::resistor_peaks {devices power prefix} {
    set totals [device_totals $power]
    set peaks {}
    dict for {device about} $devices {
        if {![string match $prefix* $device] || ![string match res_* [lindex $about 0]]} {
            continue
        }
        set peak 0.0
        if {[dict exists $totals $device]} {
            foreach name [dict get $totals $device] {
                set peak [expr {max($peak, [tcl::mathfunc::max {*}[dict get $power $name]])}]
            }
        }
        dict set peaks $device $peak
    }
    return $peaks
}

# ------------------------------------------------------------------------------
# Window weights
# ------------------------------------------------------------------------------

# Weight of a mean over a window of the given length. Above four lobes the
# sinc^2 is replaced by its mean, 1 / (2 x^2).
proc ::noise::window_weights {frequencies window} {
    set pi [expr {acos(-1.0)}]
    set weights {}
    foreach frequency $frequencies {
        set x [expr {$pi * $frequency * $window}]
        if {$frequency * $window <= 4.0} {
            set weight [expr {$x == 0.0 ? 1.0 : (sin($x) / $x) ** 2}]
        } else {
            set weight [expr {0.5 / ($x * $x)}]
        }
        lappend weights $weight
    }
    return $weights
}

# Weight of a mean of samples taken at a fixed rate over the window. Noise
# above half the rate (f * spacing > 1, spacing twice the sample interval)
# folds and is averaged over the samples alone.
proc ::noise::decision_weights {frequencies window spacing samples} {
    set weights {}
    foreach frequency $frequencies weight [window_weights $frequencies $window] {
        lappend weights [expr {$frequency * $spacing > 1.0 ? 1.0 / $samples : $weight}]
    }
    return $weights
}

# Largest shares of the variance, one line each, naming each device's model
# and nets
proc ::noise::print_contributors {shares devices count} {
    set rank 0
    foreach {device share} [lsort -stride 2 -index 1 -real -decreasing $shares] {
        if {[incr rank] > $count} {
            break
        }
        set about [expr {[dict exists $devices $device] ? [dict get $devices $device] : "?"}]
        puts [format "Contributor %d: %s (%s), %.1f %% of the variance" $rank $device $about [expr {100 * $share}]]
    }
}

# ------------------------------------------------------------------------------
# Deck lines
# ------------------------------------------------------------------------------

proc ::noise::control_head {} {
    return [list ".control" "set num_threads=1" "set wr_vecnames" "set wr_singlescale"]
}

# .noise of one node against an input source, its spectra written to path
proc ::noise::spectrum {node path {source vsupply}} {
    return [list "noise v($node) $source [sweep]" "setplot previous" "wrdata $path all"]
}

# Control lines that find where the held source takes no current through
# the decision source, into the vector balance. One sweep of 1 000 fine
# steps fell back to gmin stepping at every point (71 s at tt), so a coarse
# sweep finds the crossing and a fine one of 21 points around it reads the
# balance (the same to 1 uV at tt, in 1.3 s). balance stays at -1 when the
# coarse sweep has no crossing.
proc ::noise::balance_sweep {held decision low high coarse fine} {
    return [list \
        "dc $held $low $high $coarse" \
        "let balance = -1" \
        "meas dc balance when i($decision)=0 cross=1" \
        "let fine_low = balance - $coarse" \
        "let fine_high = balance + $coarse" \
        "dc $held \$&fine_low \$&fine_high $fine" \
        "meas dc balance when i($decision)=0 cross=1"]
}

# Capacitance on the held node from its current at 100 kHz
proc ::noise::capacitance {} {
    return [list \
        "alter vsupply acmag = 0" \
        "alter vhold acmag = 1" \
        "ac lin 1 100k 100k" \
        "let ceff = -imag(i(vhold)) / (2 * pi * 100k)" \
        "echo \"op_ceff = \$&ceff\""]
}
