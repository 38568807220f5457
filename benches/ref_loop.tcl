# ------------------------------------------------------------------------------
# ref_loop.tcl  Loop gain of the reference at the mirror gate
# ------------------------------------------------------------------------------

# The loop is cut in the PB wire, between the diode side (MN7 and MC6 drains,
# MP6 gate) and the mirror gates (MP1, MP2, MP3 and the mirror copies outside).
# Middlebrook's double injection, one voltage run and one current run, gives
# the loop gain with the loading of both sides kept, so no replica load is
# needed. Both runs keep the closed-loop operating point. The pair is run in
# both chop states, and the smaller margin is the figure.

set mirror_gates {XMP1 XMP2 XMP3}
set frequency_start 1
set frequency_stop  1e9
set points_per_decade 40

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "ref_loop: $name is not set"
        exit 1
    }
}
set folder  $env(SIGNOFF_DIR)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

proc fail {message} {
    puts stderr "ref_loop: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Reference copy with the mirror gates on their own port
# ------------------------------------------------------------------------------

proc split_reference {netlist mirror_gates} {
    set handle [open $netlist r]
    set text [read $handle]
    close $handle

    # join continuation lines
    regsub -all {\n\+} $text { } text

    set body {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside && [regexp -nocase {^\s*\.subckt\s+jonosc_ref\s+(.*)$} $line -> ports]} {
            set ports [string toupper [string trim $ports]]
            if {$ports ne "VDD VSS PB PC CH CHB"} {
                fail "jonosc_ref has ports $ports, not VDD VSS PB PC CH CHB"
            }
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
            break
        }
        if {$inside} {
            lappend body $line
        }
    }
    if {[llength $body] == 0 || $inside} {
        fail "$netlist holds no complete jonosc_ref"
    }

    # Every PB terminal moves to the diode side except the gates of the
    # mirror devices, which stay on the port.
    set found {}
    set edited {}
    foreach line $body {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "*"} {
            lappend edited $line
            continue
        }
        set device [string toupper [lindex $fields 0]]
        set nodes [expr {[string match -nocase X* $device] ? 4 : 0}]
        for {set index 1} {$index <= $nodes && $index < [llength $fields]} {incr index} {
            if {[string toupper [lindex $fields $index]] ne "PB"} {
                continue
            }
            if {$index == 2 && [lsearch -exact $mirror_gates $device] >= 0} {
                lappend found $device
                continue
            }
            lset fields $index PBD
        }
        lappend edited [join $fields " "]
    }
    foreach device $mirror_gates {
        if {[lsearch -exact $found $device] < 0} {
            fail "$device of jonosc_ref has no gate on PB"
        }
    }
    if {![regexp -nocase {\sPBD\s} " [join $edited { }] "]} {
        fail "jonosc_ref has no diode side on PB"
    }

    return [join [concat \
        [list ".subckt jonosc_ref_loop VDD VSS PB PC PBD CH CHB"] $edited [list ".ends"]] \n]
}

# ------------------------------------------------------------------------------
# Decks, voltage and current injection
# ------------------------------------------------------------------------------

# Chop state A holds CH at ground and CHB at VDD, state B the reverse.
proc write_deck {path header cells state mode wave start stop points} {
    if {$state eq "a"} {
        set ch_node  0
        set chb_node vdd
    } else {
        set ch_node  vdd
        set chb_node 0
    }
    if {$mode eq "voltage"} {
        set voltage_ac 1
        set current_ac 0
        set ratio {-v(pbd) / v(pb)}
    } else {
        set voltage_ac 0
        set current_ac 1
        set ratio {i(vinject) / i(vprobe)}
    }
    set lines [list \
        "jonosc ref_loop: reference loop gain, chop state [string toupper $state], $mode injection" \
        ".include $header" \
        ".include $cells" \
        "" \
        "* supply" \
        "VSUP vsup 0 \{vdd\}" \
        "RSUP vsup vdd 10" \
        "VGND vss 0 0" \
        "" \
        "* reference, mirror gates on pb, diode side on pbd" \
        "XREF vdd vss pb pc pbd ch chb jonosc_ref_loop" \
        [format "VCH  ch  %-3s 0" $ch_node] \
        [format "VCHB chb %-3s 0" $chb_node] \
        "" \
        "* injection and probe" \
        "VINJECT pbx pbd dc 0 ac $voltage_ac" \
        "IINJECT 0 pbx dc 0 ac $current_ac" \
        "VPROBE  pbx pb  dc 0" \
        "" \
        "* charging mirror copy, 2 units, output held at 0.4 V" \
        "XMA  ta   pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0" \
        "XMAC out  pc ta  vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0" \
        "VOUT out 0 0.4" \
        "" \
        "* gate load of the other mirrors, 8 units: the core's four, the latch's" \
        "* bias and the supply path's three" \
        "XML  tl   pb vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=8 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0" \
        "XMLC load pc tl  vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0" \
        "VLOAD load 0 0.4" \
        "" \
        ".nodeset v(pb)=0.5 v(pbd)=0.5 v(xref.sense)=1.0" \
        "" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let iop = i(vout)" \
        "echo \"loop_iop = \$&iop\"" \
        "ac dec $points $start $stop" \
        "let loop = $ratio" \
        "let loop_re = real(loop)" \
        "let loop_im = imag(loop)" \
        "let points = length(frequency)" \
        "wrdata $wave loop_re loop_im" \
        "echo \"loop_points = \$&points\"" \
        "echo loop_done" \
        ".endc" \
        ".end"]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Runs one deck and returns the complex loop ratio as {frequency re im} rows.
proc run_deck {deck log wave} {
    file delete -force $wave $log
    if {[catch {exec ngspice -b $deck > $log 2>@1}]} {
        fail "ngspice failed on $deck, see $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|singular matrix|no convergence|simulation interrupted|failed!} $line]} {
            fail "$log: [string trim $line]"
        }
    }
    if {![regexp -line {^loop_done\s*$} $text]} {
        fail "$log ends before the loop gain was written"
    }
    if {![regexp -line {^loop_iop = ([-+0-9.eE]+)\s*$} $text -> iop]
        || ![string is double -strict $iop]} {
        fail "$log gives no operating current"
    }
    if {abs($iop) < 1e-7} {
        fail "$log: no conducting operating point (mirror copy at $iop A)"
    }
    if {![regexp -line {^loop_points = ([0-9.eE+]+)\s*$} $text -> points]} {
        fail "$log gives no point count"
    }

    if {![file exists $wave]} {
        fail "$wave was not written"
    }
    set handle [open $wave r]
    set rows {}
    foreach line [split [read $handle] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 4} {
            close $handle
            fail "$wave: unreadable line: $line"
        }
        lassign $fields frequency re frequency_again im
        foreach value $fields {
            if {![string is double -strict $value]} {
                close $handle
                fail "$wave: not a number: $value"
            }
        }
        if {$frequency != $frequency_again} {
            close $handle
            fail "$wave: columns out of step at $frequency Hz"
        }
        lappend rows [list $frequency $re $im]
    }
    close $handle
    if {[llength $rows] != int($points) || [llength $rows] < 10} {
        fail "$wave holds [llength $rows] of $points points"
    }
    return [list $rows $iop]
}

# ------------------------------------------------------------------------------
# Complex helpers
# ------------------------------------------------------------------------------

proc complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0.0} {
        fail "division by zero in the loop gain"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] \
                 [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

# ------------------------------------------------------------------------------
# Loop gain T = (Tv Ti - 1) / (Tv + Ti + 2)
# ------------------------------------------------------------------------------

# Returns the figures of one chop state as a dict.
proc loop_figures {state voltage_rows current_rows} {
    set label "chop state [string toupper $state]"
    set pi [expr {acos(-1.0)}]
    set frequencies {}
    set magnitudes {}
    set phases {}
    set previous_phase 0.0
    foreach voltage $voltage_rows current $current_rows {
        lassign $voltage frequency vre vim
        lassign $current frequency_current ire iim
        if {abs($frequency - $frequency_current) > 1e-9 * $frequency} {
            fail "$label: the two runs differ in frequency at $frequency Hz"
        }
        set tv [list $vre $vim]
        set ti [list $ire $iim]
        set product [complex_multiply $tv $ti]
        set numerator [list [expr {[lindex $product 0] - 1.0}] [lindex $product 1]]
        set denominator [list [expr {$vre + $ire + 2.0}] [expr {$vim + $iim}]]
        lassign [complex_divide $numerator $denominator] re im

        # unwrap against the previous point
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        while {$phase - $previous_phase > 180.0} {
            set phase [expr {$phase - 360.0}]
        }
        while {$phase - $previous_phase < -180.0} {
            set phase [expr {$phase + 360.0}]
        }
        set previous_phase $phase

        lappend frequencies $frequency
        lappend magnitudes [expr {hypot($re, $im)}]
        lappend phases $phase
    }

    set dc_magnitude [lindex $magnitudes 0]
    set dc_phase [lindex $phases 0]
    if {abs($dc_phase) > 45.0} {
        fail [format "%s: loop gain at %g Hz has phase %.1f deg, not a negative feedback loop" \
            $label [lindex $frequencies 0] $dc_phase]
    }
    if {$dc_magnitude <= 1.0} {
        fail [format "%s: loop gain %.3g at %g Hz never reaches unity, no crossing" \
            $label $dc_magnitude [lindex $frequencies 0]]
    }

    # Every downward crossing of unity counts, and the worst margin is kept.
    set crossings 0
    set margin {}
    set unity {}
    for {set index 1} {$index < [llength $magnitudes]} {incr index} {
        set before [lindex $magnitudes [expr {$index - 1}]]
        set after [lindex $magnitudes $index]
        if {$before >= 1.0 && $after < 1.0} {
            set f0 [lindex $frequencies [expr {$index - 1}]]
            set f1 [lindex $frequencies $index]
            set p0 [lindex $phases [expr {$index - 1}]]
            set p1 [lindex $phases $index]
            set share [expr {log($before) / (log($before) - log($after))}]
            set frequency [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            set phase [expr {$p0 + $share * ($p1 - $p0)}]
            set this_margin [expr {180.0 + $phase}]
            incr crossings
            if {$margin eq "" || $this_margin < $margin} {
                set margin $this_margin
                set unity $frequency
            }
        }
    }
    if {$crossings == 0} {
        fail [format "%s: loop gain ends at %.3g at %g Hz, no unity crossing" \
            $label [lindex $magnitudes end] [lindex $frequencies end]]
    }
    return [dict create dc_magnitude $dc_magnitude unity $unity \
        crossings $crossings margin $margin]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

set cells [file join $folder ref_loop_cells.spice]
set handle [open $cells w]
puts $handle [split_reference $netlist $mirror_gates]
close $handle

set states {a b}
set figures {}
foreach state $states {
    set results {}
    foreach mode {voltage current} {
        set deck [file join $folder ref_loop_${state}_$mode.sp]
        set log  [file join $folder ref_loop_${state}_$mode.log]
        set wave [file join $folder ref_loop_${state}_$mode.txt]
        write_deck $deck $header $cells $state $mode $wave \
            $frequency_start $frequency_stop $points_per_decade
        lappend results [run_deck $deck $log $wave]
    }
    lassign [lindex $results 0] voltage_rows iop
    lassign [lindex $results 1] current_rows
    set state_figures [loop_figures $state $voltage_rows $current_rows]
    dict set state_figures iop $iop
    dict set figures $state $state_figures
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc print_figures {suffix values} {
    dict with values {}
    puts [format "iop%s_ua = %.6g" $suffix [expr {$iop * 0.5e6}]]
    puts [format "dc_gain%s_db = %.4f" $suffix [expr {20.0 * log10($dc_magnitude)}]]
    puts [format "unity%s_mhz = %.6g" $suffix [expr {$unity * 1e-6}]]
    puts [format "crossings%s = %d" $suffix $crossings]
    puts [format "phase_margin%s_deg = %.4f" $suffix $margin]
}

set worst [lindex $states 0]
foreach state $states {
    print_figures _$state [dict get $figures $state]
    if {[dict get $figures $state margin] < [dict get $figures $worst margin]} {
        set worst $state
    }
}

# unsuffixed figures from the state of the smaller margin
print_figures "" [dict get $figures $worst]
