# ------------------------------------------------------------------------------
# resolution.tcl  Reading noise per conversion, estimated from .noise
# ------------------------------------------------------------------------------

# ngspice has no periodic noise analysis and its devices are silent in a
# transient, so the figure is an estimate from .noise at held operating
# points. The core is held in the phase that charges C1 (Q high, QN low)
# with the real reference, and three terms are added.
#
# The first deck holds C1 at half of VD by a source, so the current through
# that source is the charging current ICH at mid ramp. Its noise is the
# short-circuit noise of the charging mirror, which is what a capacitor on
# a forced ramp integrates. VD and its noise are read in the same deck.
#
# The second deck holds the decision. VD is held by a source at its level
# from the first deck, R at decision_level, and C1 at the level where M3
# carries the whole charging current, a few mV from VD. The noise current
# into the source on R, referred to C1 through the transconductance, is the
# threshold noise as a voltage on C1. It equals the open-circuit noise at R
# divided by the gain, so a noiseless load on R does not change it. Holding
# VD keeps the diode and the sense current's share of VD in the VD term
# alone, so the comparator term holds M2, M3, the sense branch through M2,
# and what the charging branch and the reference add at R. An error v on C1
# moves the edge by v * Ceff / ICH, which is v / VD of the ramp.
#
# The half period is T/2 = Ceff * VD / ICH + tSW + tSR. Only the ramp term
# is taken as noisy, so the reading moves by 165 * dR / (R(125) - R(-40)) C
# with R = VD / ICH, and R at -40 and 125 C comes from two DC points at the
# corner's process and supply. The delays are taken as flat in temperature.
#
# A conversion averages R over a window of 256 periods. ICH is integrated
# without gaps, so its relative noise is weighted by the window's sinc^2
# (exact for white noise). VD and the threshold are read at each of the 512
# decisions, so their noise above half that rate folds and is averaged only
# 512 times. The sinc^2 keeps flicker noise, and the integrals run from 1 Hz
# to 1 GHz. Noise below 1 Hz is left out, so the figure is the scatter of
# conversions within about one second. Each decade lower adds the variance
# of one more decade of 1/f noise.
#
# Four simplifications make the figure high rather than low. The ICH noise
# of the one branch seen here is taken as common to both branches, which
# doubles the variance of the mirror flicker at most. The VD and ICH terms
# are added as uncorrelated, though the reference noise they share cancels
# by about 4 %. The white threshold noise is integrated to 1 GHz,
# far above the bandwidth of the decision itself. R is held at the top of
# the latch thresholds, where the threshold noise is a few percent higher
# than at the fast corner's lower VSW.
#
# Still left out are the noise of the latch's input stage and of the delays
# tSW and tSR, and the fall of the transconductance of M3 as it turns off
# during the decision, which a held operating point cannot show. The C2
# phase (M4) is taken to match the C1 phase.
#
# The default sparse solver is used, since KLU breaks .noise.

set window_periods    256
set ramp_share        0.96
set frequency_low     1
set frequency_high    1e9
set points_per_decade 20
set trim_cold         -40
set trim_hot          125
set contributors      5
set decision_level    1.15
set balance_below     0.15
set balance_above     0.1
set balance_step      0.25e-3

proc fail {message} {
    puts stderr "resolution: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set folder  $env(SIGNOFF_DIR)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
cd $folder

# ------------------------------------------------------------------------------
# Cells and their devices
# ------------------------------------------------------------------------------

set handle [open $netlist r]
set text [read $handle]
close $handle
regsub -all {\n\+} $text { } text

# instance path (xcore.x39) -> "model nets", for naming the contributors
set devices {}
foreach {cell instance} {jonosc_ref xref jonosc_core xcore} {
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

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# Core in the phase that charges C1, with the real reference
proc charging_core {title supply} {
    global header netlist
    return [list \
        $title \
        ".include $header" \
        ".include $netlist" \
        "" \
        "Vsupply supply 0     $supply" \
        "Rsupply supply vdd   10" \
        "Vq      q      0     \{vdd\}" \
        "Vqn     qn     0     0" \
        "Vch     ch     0     0" \
        "Vchb    chb    vdd   0" \
        "xref    vdd 0 pb pc ch chb  jonosc_ref" \
        "xcore   vdd 0 pb pc q qn r s vd vg c1 c2 vg 0 0  jonosc_core" \
        ""]
}

set deck [file join $folder resolution.sp]
set log  [file join $folder resolution.log]
set sweep "dec $points_per_decade $frequency_low $frequency_high 1"
set lines [concat [charging_core "* jonosc resolution: .noise of VD and ICH with C1 charging" \
    "dc \{vdd\} ac 1"] [list \
    "* C1 held at mid ramp, its current sensed at 1 V/A" \
    "Vhold   c1     0     dc 0.3" \
    "Hsense  sense  0     Vhold 1" \
    "" \
    ".control" \
    "set num_threads=1" \
    "set wr_vecnames" \
    "set wr_singlescale" \
    "op" \
    "let half = v(vd) / 2" \
    "alter vhold dc = \$&half" \
    "" \
    "op" \
    "let vd_op = v(vd)" \
    "let ich_op = i(vhold)" \
    "let vc1_op = v(c1)" \
    "echo \"op_vd = \$&vd_op\"" \
    "echo \"op_ich = \$&ich_op\"" \
    "echo \"op_vc1 = \$&vc1_op\"" \
    "" \
    "noise v(sense) vsupply $sweep" \
    "setplot previous" \
    "wrdata ich_noise.txt all" \
    "noise v(vd) vsupply $sweep" \
    "setplot previous" \
    "wrdata vd_noise.txt all" \
    "" \
    "* capacitance on C1 from its current at 100 kHz" \
    "alter vsupply acmag = 0" \
    "alter vhold acmag = 1" \
    "ac lin 1 100k 100k" \
    "let ceff = -imag(i(vhold)) / (2 * pi * 100k)" \
    "echo \"op_ceff = \$&ceff\"" \
    "" \
    "* R = VD / ICH at the trim temperatures" \
    "option temp = $trim_cold" \
    "op" \
    "let vd_cold = v(vd)" \
    "let ich_cold = i(vhold)" \
    "echo \"cold_vd = \$&vd_cold\"" \
    "echo \"cold_ich = \$&ich_cold\"" \
    "option temp = $trim_hot" \
    "op" \
    "let vd_hot = v(vd)" \
    "let ich_hot = i(vhold)" \
    "echo \"hot_vd = \$&vd_hot\"" \
    "echo \"hot_ich = \$&ich_hot\"" \
    "echo resolution_done" \
    ".endc" \
    ".end"]]
# ------------------------------------------------------------------------------
# Runs and checks
# ------------------------------------------------------------------------------

proc write_deck {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Runs one deck and returns its log once every check has passed
proc run_deck {deck log marker} {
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

proc read_values {text log names} {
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

write_deck $deck $lines
foreach name {ich_noise.txt vd_noise.txt decision_noise.txt} {
    file delete -force [file join $folder $name]
}
set text [run_deck $deck $log resolution_done]
set op [read_values $text $log {op_vd op_ich op_vc1 op_ceff cold_vd cold_ich hot_vd hot_ich}]
dict with op {}
foreach {vd ich where} [list $op_vd $op_ich corner $cold_vd $cold_ich $trim_cold $hot_vd $hot_ich $trim_hot] {
    if {$ich < 1e-7 || $vd < 0.2 || $vd > 1.2} {
        fail [format "no conducting core at %s (VD %.4g V, ICH %.4g A)" $where $vd $ich]
    }
}
if {abs($op_vc1 - $op_vd / 2) > 1e-3} {
    fail [format "C1 held at %.4g V, not at half of VD (%.4g V)" $op_vc1 $op_vd]
}
if {$op_ceff < 0.3e-12 || $op_ceff > 3e-12} {
    fail [format "capacitance on C1 reads %.4g F" $op_ceff]
}

# ------------------------------------------------------------------------------
# Decision deck
# ------------------------------------------------------------------------------

set decision_deck [file join $folder decision.sp]
set decision_log  [file join $folder decision.log]
set balance_low   [format %.6f [expr {$op_vd - $balance_below}]]
set balance_high  [format %.6f [expr {$op_vd + $balance_above}]]
set lines [concat [charging_core "* jonosc resolution: .noise of the decision, referred to C1" \
    "\{vdd\}"] [list \
    "* VD and R held, R current sensed at 1 V/A" \
    "Vdiode  vd     0     dc $op_vd" \
    "Vhold   c1     0     dc $op_vd ac 1" \
    "Vdecide r      0     dc $decision_level" \
    "Hsense  sense  0     Vdecide 1" \
    "" \
    ".control" \
    "set num_threads=1" \
    "set wr_vecnames" \
    "set wr_singlescale" \
    "" \
    "* C1 where M3 takes the whole charging current" \
    "dc vhold $balance_low $balance_high $balance_step" \
    "let balance = -1" \
    "meas dc balance when i(vdecide)=0 cross=1" \
    "echo \"dec_balance = \$&balance\"" \
    "alter vhold dc = \$&balance" \
    "" \
    "op" \
    "let vc1_dec = v(c1)" \
    "let r_dec = v(r)" \
    "let vd_dec = v(vd)" \
    "let ich_dec = i(vhold)" \
    "let residual_dec = i(vdecide)" \
    "let diode_dec = i(vdiode)" \
    "echo \"dec_vc1 = \$&vc1_dec\"" \
    "echo \"dec_r = \$&r_dec\"" \
    "echo \"dec_vd = \$&vd_dec\"" \
    "echo \"dec_ich = \$&ich_dec\"" \
    "echo \"dec_residual = \$&residual_dec\"" \
    "echo \"dec_diode = \$&diode_dec\"" \
    "" \
    "noise v(sense) vhold $sweep" \
    "setplot previous" \
    "wrdata decision_noise.txt all" \
    "echo decision_done" \
    ".endc" \
    ".end"]]
write_deck $decision_deck $lines

set text [run_deck $decision_deck $decision_log decision_done]
set decision [read_values $text $decision_log {dec_balance dec_vc1 dec_r dec_vd dec_ich dec_residual dec_diode}]
dict with decision {}
if {$dec_balance < $balance_low || $dec_balance > $balance_high} {
    fail [format "M3 takes the charging current nowhere from %.4g to %.4g V on C1" $balance_low $balance_high]
}
if {abs($dec_vc1 - $dec_balance) > 1e-6 || abs($dec_r - $decision_level) > 1e-6
        || abs($dec_vd - $op_vd) > 1e-6} {
    fail [format "decision held at C1 %.5g V, R %.5g V, VD %.5g V" $dec_vc1 $dec_r $dec_vd]
}
if {$dec_ich < 1e-7} {
    fail [format "no charging current at the decision (%.4g A)" $dec_ich]
}
if {abs($dec_residual) > 0.01 * $dec_ich} {
    fail [format "M3 leaves %.4g A of %.4g A to the source on R" $dec_residual $dec_ich]
}
if {abs($dec_diode) > 0.01 * $op_ich} {
    fail [format "the source on VD carries %.4g A, so VD is not at its own level" $dec_diode]
}

# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

# Reads a wrdata file with a header of names. Returns the frequencies and a
# dict of noise power densities (V^2/Hz) keyed by vector name, the input
# referred total among them.
proc read_spectra {path} {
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
    set expected [expr {int(round($::points_per_decade * log10($::frequency_high / $::frequency_low))) + 1}]
    if {[llength $frequencies] != $expected} {
        fail "$path holds [llength $frequencies] frequencies"
    }
    return [list $frequencies $power]
}

# Device totals only, keyed by instance path. A vector whose name less its
# last ".part" or "_part" is another vector is one generator of that device.
proc device_totals {power} {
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

proc flicker_name {power name} {
    foreach candidate [list $name.1overf ${name}_1overf] {
        if {[dict exists $power $candidate]} {
            return $candidate
        }
    }
    return {}
}

# Integral of a density against a weight over ln f, by trapezoids
proc integrate {frequencies density weights} {
    set total 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            d0 [lrange $density 0 end-1] d1 [lrange $density 1 end] \
            w0 [lrange $weights 0 end-1] w1 [lrange $weights 1 end] {
        set total [expr {$total + 0.5 * ($d0 * $w0 * $f0 + $d1 * $w1 * $f1) * log($f1 / $f0)}]
    }
    return $total
}

lassign [read_spectra [file join $folder ich_noise.txt]] frequencies ich_power
lassign [read_spectra [file join $folder vd_noise.txt]] vd_frequencies vd_power
lassign [read_spectra [file join $folder decision_noise.txt]] decision_frequencies decision_output
if {$frequencies ne $vd_frequencies || $frequencies ne $decision_frequencies} {
    fail "the noise runs differ in frequency"
}

# Decision noise referred to C1, device by device, with the gain of each
# frequency taken from the two totals
set referral {}
foreach output [dict get $decision_output onoise_spectrum] input [dict get $decision_output inoise_spectrum] {
    if {!($output > 0.0) || !($input > 0.0)} {
        fail "the decision spectrum is empty at some frequency"
    }
    lappend referral [expr {$input / $output}]
}
set decision_power {}
dict for {name values} $decision_output {
    if {$name eq "inoise_spectrum"} {
        continue
    }
    set referred {}
    foreach value $values ratio $referral {
        lappend referred [expr {$value * $ratio}]
    }
    dict set decision_power $name $referred
}
set decision_gain [expr {sqrt(1.0 / [lindex $referral 0])}]

# ------------------------------------------------------------------------------
# Conversion window
# ------------------------------------------------------------------------------

set ramp [expr {$op_ceff * $op_vd / $op_ich}]
set period [expr {2.0 * $ramp / $ramp_share}]
set window [expr {$window_periods * $period}]
set decisions [expr {2 * $window_periods}]
set pi [expr {acos(-1.0)}]

# Above four lobes the sinc^2 is replaced by its mean, 1 / (2 x^2).
set ich_weights {}
set vd_weights {}
foreach frequency $frequencies {
    set x [expr {$pi * $frequency * $window}]
    if {$frequency * $window <= 4.0} {
        set weight [expr {$x == 0.0 ? 1.0 : (sin($x) / $x) ** 2}]
    } else {
        set weight [expr {0.5 / ($x * $x)}]
    }
    lappend ich_weights $weight
    lappend vd_weights [expr {$frequency * $period > 1.0 ? 1.0 / $decisions : $weight}]
}

# ------------------------------------------------------------------------------
# Relative variance of R by device
# ------------------------------------------------------------------------------

set variance_ich [expr {[integrate $frequencies [dict get $ich_power onoise_spectrum] $ich_weights] / ($op_ich ** 2)}]
set variance_vd [expr {[integrate $frequencies [dict get $vd_power onoise_spectrum] $vd_weights] / ($op_vd ** 2)}]
set variance_comparator [expr {[integrate $frequencies [dict get $decision_power onoise_spectrum] $vd_weights] / ($op_vd ** 2)}]
set variance [expr {$variance_ich + $variance_vd + $variance_comparator}]
if {!($variance > 0.0)} {
    fail "no noise in the window"
}

set shares {}
set flicker 0.0
foreach {power scale weights} [list $ich_power $op_ich $ich_weights $vd_power $op_vd $vd_weights \
        $decision_power $op_vd $vd_weights] {
    dict for {device names} [device_totals $power] {
        foreach name $names {
            set part [expr {[integrate $frequencies [dict get $power $name] $weights] / ($scale ** 2)}]
            set before [expr {[dict exists $shares $device] ? [dict get $shares $device] : 0.0}]
            dict set shares $device [expr {$before + $part / $variance}]
            set flicker_vector [flicker_name $power $name]
            if {$flicker_vector ne ""} {
                set flicker [expr {$flicker + [integrate $frequencies [dict get $power $flicker_vector] $weights] / ($scale ** 2)}]
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Poly resistors of the reference
# ------------------------------------------------------------------------------

# res_xhigh_po loses its noise in ngspice, so every poly resistor of the
# reference must show thermal noise in the raw ICH spectrum, not only a share
# in the window. A resistor with no noise vector at all counts as silent.
set totals [device_totals $ich_power]
set resistors 0
set silent 0
set resistor_share 0.0
dict for {device about} $devices {
    if {![string match xref.* $device] || ![string match res_* [lindex $about 0]]} {
        continue
    }
    incr resistors
    set peak 0.0
    if {[dict exists $totals $device]} {
        foreach name [dict get $totals $device] {
            set peak [expr {max($peak, [tcl::mathfunc::max {*}[dict get $ich_power $name]])}]
        }
    }
    if {$peak <= 0.0} {
        incr silent
        puts stderr "resolution: $device makes no noise"
    } else {
        set resistor_share [expr {$resistor_share + [dict get $shares $device]}]
    }
}
if {$resistors == 0} {
    fail "jonosc_ref holds no poly resistor"
}

# ------------------------------------------------------------------------------
# Reading noise
# ------------------------------------------------------------------------------

set r_corner [expr {$op_vd / $op_ich}]
set r_cold [expr {$cold_vd / $cold_ich}]
set r_hot [expr {$hot_vd / $hot_ich}]
if {abs($r_hot - $r_cold) < 1e-3 * $r_corner} {
    fail "VD / ICH does not change from $trim_cold to $trim_hot C"
}
set slope [expr {($r_hot - $r_cold) / ($trim_hot - $trim_cold) / $r_corner}]
set scale [expr {($trim_hot - $trim_cold) * $r_corner / abs($r_hot - $r_cold)}]
set rms_c [expr {$scale * sqrt($variance)}]

set flat [lrepeat [llength $frequencies] 1.0]
set threshold_noise [expr {sqrt([integrate $frequencies [dict get $decision_power onoise_spectrum] $flat])}]
set edge_jitter [expr {$threshold_noise * $op_ceff / $op_ich}]

puts "Estimate from .noise at held operating points, not a periodic noise analysis"
puts [format "vd_mv = %.3f" [expr {$op_vd * 1e3}]]
puts [format "ich_ua = %.4f" [expr {$op_ich * 1e6}]]
puts [format "ceff_pf = %.4f" [expr {$op_ceff * 1e12}]]
puts [format "period_est_us = %.4f" [expr {$period * 1e6}]]
puts [format "window_us = %.2f" [expr {$window * 1e6}]]
puts [format "slope_pct_per_k = %.4f" [expr {$slope * 100}]]
puts [format "vd_noise_uv = %.4f" [expr {sqrt($variance_vd) * $op_vd * 1e6}]]
puts [format "ich_noise_ppm = %.3f" [expr {sqrt($variance_ich) * 1e6}]]
puts [format "decision_vc1_minus_vd_mv = %.3f" [expr {($dec_vc1 - $op_vd) * 1e3}]]
puts [format "decision_ich_ua = %.4f" [expr {$dec_ich * 1e6}]]
puts [format "decision_gm_us = %.3f" [expr {$decision_gain * 1e6}]]
puts [format "threshold_noise_uv = %.3f" [expr {$threshold_noise * 1e6}]]
puts [format "edge_jitter_ps = %.3f" [expr {$edge_jitter * 1e12}]]
puts [format "comparator_noise_uv = %.4f" [expr {sqrt($variance_comparator) * $op_vd * 1e6}]]
puts [format "flicker_share = %.4f" [expr {$flicker / $variance}]]
puts [format "resistors = %d" $resistors]
puts [format "silent_resistors = %d" $silent]
puts [format "resistor_noise_share = %.4g" $resistor_share]

set rank 0
foreach {device share} [lsort -stride 2 -index 1 -real -decreasing $shares] {
    if {[incr rank] > $contributors} {
        break
    }
    set about [expr {[dict exists $devices $device] ? [dict get $devices $device] : "?"}]
    puts [format "Contributor %d: %s (%s), %.1f %% of the variance" $rank $device $about [expr {100 * $share}]]
}
puts [format "ich_rms_c = %.4f" [expr {$scale * sqrt($variance_ich)}]]
puts [format "vd_rms_c = %.4f" [expr {$scale * sqrt($variance_vd)}]]
puts [format "comparator_rms_c = %.4f" [expr {$scale * sqrt($variance_comparator)}]]
puts [format "rms_c = %.4f" $rms_c]

if {$silent > 0} {
    fail "$silent of $resistors poly resistors make no noise"
}
