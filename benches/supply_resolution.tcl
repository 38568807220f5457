# ------------------------------------------------------------------------------
# supply_resolution.tcl  Supply reading noise per conversion pair, estimated
# ------------------------------------------------------------------------------

# This is an estimate from .noise at held operating points, as the
# temperature resolution bench makes, since ngspice has no periodic noise
# analysis. Every deck runs in the supply mode with sen high, the divider,
# the tap buffer and M2S live on the real reference.
#
# Conversion A (vsel low) is read as in the temperature bench. One deck holds
# C1 at half of VD and gives ICH, its noise and the noise of VD. A second
# deck holds VD by a source, R at decision_level and C1 where M3 takes the
# whole charging current, and refers the noise into the source on R to C1,
# which gives the comparator noise of the VD phase. The C2 phase of A is
# taken to match it.
#
# Conversion B (vsel high) puts M4's gate on VGS through the selector. One
# deck holds C2 at half of VS (the level of VSX) with Q low, and gives the
# charging current of C2, its noise and the capacitance on C2. A second
# deck holds S at decision_level and C2 where M4 takes the whole charging
# current, and refers the noise into the source on S to C2. That threshold
# noise holds VS (divider, buffer and M2S with its bias) as well as M4 and
# the charging branch. VD is not held there, since M4's gate no longer
# follows it.
#
# A threshold error v moves its edge by v * Ceff / ICH. Each conversion is a
# mean over 256 periods. ICH is weighted by the window's sinc^2, and the
# decisions by the same sinc^2 below half their rate, with the noise above
# folded and averaged over the decisions (512 on VD in A, 256 on VD and 256
# on VS in B). The integrals run from 1 Hz to 1 GHz, so noise below 1 Hz is
# left out.
#
# TA and TB are separate conversions, and r = 2 TB / TA - 1 adds their
# variances. The counter runs B right after A, so the ICH noise of the pair
# is taken with the correlation of two adjacent windows of one stationary
# process, which cancels most of the ICH flicker in the ratio (ICH enters r
# only through the difference of the two windows' means). The VD, VS and
# count terms are taken as independent between the conversions, the high
# side. supply_independent_mv gives the figure with the ICH terms taken as
# independent too, the bound that ignores the pairing. Within B the ICH
# noise of the two branches is added as fully correlated, the high side.
#
# The counter's quantisation is taken as exactly one count rms of the
# 100 MHz clock on each conversion, out of 256 * T * 100 MHz counts.
#
# dVDD/dr is the secant of two short whole-circuit points at 1.62 and
# 1.98 V at the corner temperature, so it holds the buffer gain and the
# supply slope of the phase tails. TA and TB come from the same points,
# taken linearly at the corner supply. The relation VDD / 4 = r (VD + tails)
# - tails with flat tails is printed beside it as a check.
#
# Left out are the noise of the latch's input stage and of the delays tSW
# and tSR, the fall of the transconductance of M3 and M4 as they turn off
# during the decision, the divider's and buffer's settling after each vsel
# change, and the noise of the temperature reading that the trim uses for
# dT. The white threshold noise is integrated to 1 GHz, far above the
# bandwidth of the decision, which makes the figure high.
#
# The default sparse solver is used, since KLU breaks .noise.

set here [file dirname [info script]]
source [file join $here .. tcl noise.tcl]
source [file join $here .. tcl oscrun.tcl]
source [file join $here .. tcl trim.tcl]
namespace import ::noise::fail
set noise::bench supply_resolution

set window_periods 256
set clock          100e6
set count_rms      1.0
set decision_level 1.15
set balance_below  0.15
set balance_above  0.1
set balance_coarse 2.5e-3
set balance_step   0.25e-3
set supply_low     1.62
set supply_high    1.98
set contributors   5

lassign [noise::environment] folder header netlist
foreach name {SIGNOFF_TEMP SIGNOFF_VDD} {
    if {![info exists env($name)] || ![string is double -strict $env($name)]} {
        fail "$name is not set"
    }
}
set temperature $env(SIGNOFF_TEMP)
set supply      $env(SIGNOFF_VDD)
set root [file normalize [file join $here ..]]
cd $folder

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

set devices [noise::devices $netlist {
    jonosc_ref xref jonosc_core xcore jonosc_vdiv xdiv jonosc_sbuf xsbuf jonosc_vsel xvsel
}]

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Core with the supply path on, in the phase that Q and QN select
proc supply_core {title supply q qn vsel} {
    global header netlist root
    return [list \
        $title \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $root spice jonosc.spice]" \
        "" \
        "Vsupply supply 0     $supply" \
        "Rsupply supply vdd   10" \
        "Vq      q      0     $q" \
        "Vqn     qn     0     $qn" \
        "Vsen    sen    0     \{vdd\}" \
        "Vvsel   vsel   0     $vsel" \
        "Vch     ch     0     0" \
        "Vchb    chb    vdd   0" \
        "xref    vdd 0 pb pc ch chb  jonosc_ref" \
        "xrefw   pb pc 0  jonosc_ref_wires" \
        "xcore   vdd 0 pb pc q qn r s vd vg c1 c2 g4 vgs vsx  jonosc_core" \
        "xdiv    vdd 0 sen tap  jonosc_vdiv" \
        "xsbuf   vdd 0 pb pc sen tap vsx vgs  jonosc_sbuf" \
        "xvsel   vdd 0 vsel vg vgs g4  jonosc_vsel" \
        "xsupw   tap vsx vgs g4 0  jonosc_supply_wires" \
        ""]
}

# Deck that holds a capacitor at mid ramp: ICH and its noise, the noise of
# the threshold node, and the capacitance
proc charge_deck {title q qn vsel capacitor threshold spectrum_ich spectrum_threshold} {
    return [concat [supply_core $title "dc \{vdd\} ac 1" $q $qn $vsel] [list \
        "* $capacitor held at mid ramp, its current sensed at 1 V/A" \
        "Vhold   $capacitor     0     dc 0.2" \
        "Hsense  sense  0     Vhold 1" \
        "" \
        {*}[noise::control_head] \
        "op" \
        "let half = v($threshold) / 2" \
        "alter vhold dc = \$&half" \
        "" \
        "op" \
        "let threshold_op = v($threshold)" \
        "let ich_op = i(vhold)" \
        "let held_op = v($capacitor)" \
        "let tap_op = v(tap)" \
        "let vsx_op = v(vsx)" \
        "let g4_op = v(g4)" \
        "let vg_op = v(vg)" \
        "let vgs_op = v(vgs)" \
        "echo \"op_threshold = \$&threshold_op\"" \
        "echo \"op_ich = \$&ich_op\"" \
        "echo \"op_held = \$&held_op\"" \
        "echo \"op_tap = \$&tap_op\"" \
        "echo \"op_vsx = \$&vsx_op\"" \
        "echo \"op_g4 = \$&g4_op\"" \
        "echo \"op_vg = \$&vg_op\"" \
        "echo \"op_vgs = \$&vgs_op\"" \
        "" \
        {*}[noise::spectrum sense $spectrum_ich] \
        {*}[noise::spectrum $threshold $spectrum_threshold] \
        "" \
        "* capacitance from the current at 100 kHz" \
        {*}[noise::capacitance] \
        "echo charge_done" \
        ".endc" \
        ".end"]]
}

# Deck that holds a decision: the capacitor where its comparator device
# takes the whole charging current, the latch input at decision_level
proc decision_deck {title q qn vsel capacitor output level low high extra spectrum} {
    global balance_coarse balance_step decision_level
    return [concat [supply_core $title "\{vdd\}" $q $qn $vsel] $extra [list \
        "Vhold   $capacitor     0     dc $level ac 1" \
        "Vdecide $output      0     dc $decision_level" \
        "Hsense  sense  0     Vdecide 1" \
        "" \
        {*}[noise::control_head] \
        "" \
        {*}[noise::balance_sweep vhold vdecide $low $high $balance_coarse $balance_step] \
        "echo \"dec_balance = \$&balance\"" \
        "alter vhold dc = \$&balance" \
        "" \
        "op" \
        "let held_dec = v($capacitor)" \
        "let output_dec = v($output)" \
        "let vd_dec = v(vd)" \
        "let vsx_dec = v(vsx)" \
        "let ich_dec = i(vhold)" \
        "let residual_dec = i(vdecide)" \
        "echo \"dec_held = \$&held_dec\"" \
        "echo \"dec_output = \$&output_dec\"" \
        "echo \"dec_vd = \$&vd_dec\"" \
        "echo \"dec_vsx = \$&vsx_dec\"" \
        "echo \"dec_ich = \$&ich_dec\"" \
        "echo \"dec_residual = \$&residual_dec\"" \
        "" \
        {*}[noise::spectrum sense $spectrum vhold] \
        "echo decision_done" \
        ".endc" \
        ".end"]]
}

proc run_charge {name lines} {
    global folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    noise::write_deck $deck $lines
    set text [noise::run_deck $deck $log charge_done]
    return [noise::read_values $text $log {
        op_threshold op_ich op_held op_tap op_vsx op_g4 op_vg op_vgs op_ceff
    }]
}

proc run_decision {name lines} {
    global folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    noise::write_deck $deck $lines
    set text [noise::run_deck $deck $log decision_done]
    return [noise::read_values $text $log {
        dec_balance dec_held dec_output dec_vd dec_vsx dec_ich dec_residual
    }]
}

# ------------------------------------------------------------------------------
# Checks of the held points
# ------------------------------------------------------------------------------

proc check_charge {values phase capacitor gate_net} {
    global supply
    dict with values {}
    if {$op_ich < 1e-7 || $op_threshold < 0.2 || $op_threshold > 1.2} {
        fail [format "no conducting core in %s (threshold %.4g V, ICH %.4g A)" $phase $op_threshold $op_ich]
    }
    if {abs($op_held - $op_threshold / 2) > 1e-3} {
        fail [format "%s held at %.4g V in %s, not at half of its threshold" $capacitor $op_held $phase]
    }
    if {$op_ceff < 0.3e-12 || $op_ceff > 3e-12} {
        fail [format "capacitance on %s reads %.4g F" $capacitor $op_ceff]
    }
    if {abs($op_tap - $supply / 4) > 0.02 * $supply / 4} {
        fail [format "the tap sits at %.4g V in %s, not at a quarter of %.4g V" $op_tap $phase $supply]
    }
    if {abs($op_vsx - $op_tap) > 0.01} {
        fail [format "VSX sits at %.4g V against the tap at %.4g V in %s" $op_vsx $op_tap $phase]
    }
    set gate [dict get $values op_$gate_net]
    if {abs($op_g4 - $gate) > 1e-3} {
        fail [format "M4's gate sits at %.4g V, not on %s (%.4g V) in %s" $op_g4 [string toupper $gate_net] $gate $phase]
    }
}

proc check_decision {values phase capacitor output level low high ich} {
    global decision_level
    dict with values {}
    if {$dec_balance < $low || $dec_balance > $high} {
        fail [format "%s takes the charging current nowhere from %.4g to %.4g V on %s" $phase $low $high $capacitor]
    }
    if {abs($dec_held - $dec_balance) > 1e-6 || abs($dec_output - $decision_level) > 1e-6} {
        fail [format "%s decision held at %s %.5g V, %s %.5g V" $phase $capacitor $dec_held $output $dec_output]
    }
    if {abs($level - $dec_vd) > 1e-6 && $capacitor eq "c1"} {
        fail [format "VD held at %.5g V, not at %.5g V" $dec_vd $level]
    }
    if {$dec_ich < 0.5 * $ich} {
        fail [format "no charging current at the %s decision (%.4g A)" $phase $dec_ich]
    }
    if {abs($dec_residual) > 0.01 * $dec_ich} {
        fail [format "%s leaves %.4g A of %.4g A to the source on %s" $phase $dec_residual $dec_ich $output]
    }
}

# ------------------------------------------------------------------------------
# Conversion A: C1 charging, M4's gate on VG
# ------------------------------------------------------------------------------

foreach name {a_ich_noise.txt a_vd_noise.txt a_decision_noise.txt
              b_ich_noise.txt b_vs_noise.txt b_decision_noise.txt} {
    file delete -force [file join $folder $name]
}

set charge_a [run_charge supply_a_charge [charge_deck \
    "* jonosc supply resolution: .noise of VD and ICH with C1 charging, vsel low" \
    "\{vdd\}" 0 0 c1 vd a_ich_noise.txt a_vd_noise.txt]]
check_charge $charge_a "conversion A" C1 vg
set vd     [dict get $charge_a op_threshold]
set ich_a  [dict get $charge_a op_ich]
set ceff_a [dict get $charge_a op_ceff]

set low  [format %.6f [expr {$vd - $balance_below}]]
set high [format %.6f [expr {$vd + $balance_above}]]
set decision_a [run_decision supply_a_decision [decision_deck \
    "* jonosc supply resolution: .noise of the VD decision, referred to C1" \
    "\{vdd\}" 0 0 c1 r $vd $low $high [list "Vdiode  vd     0     dc $vd"] a_decision_noise.txt]]
check_decision $decision_a M3 c1 r $vd $low $high $ich_a

# ------------------------------------------------------------------------------
# Conversion B: C2 charging, M4's gate on VGS
# ------------------------------------------------------------------------------

set charge_b [run_charge supply_b_charge [charge_deck \
    "* jonosc supply resolution: .noise of VS and ICH with C2 charging, vsel high" \
    0 "\{vdd\}" "\{vdd\}" c2 vsx b_ich_noise.txt b_vs_noise.txt]]
check_charge $charge_b "conversion B" C2 vgs
set vs     [dict get $charge_b op_threshold]
set ich_b  [dict get $charge_b op_ich]
set ceff_b [dict get $charge_b op_ceff]

set low  [format %.6f [expr {$vs - $balance_below}]]
set high [format %.6f [expr {$vs + $balance_above}]]
set decision_b [run_decision supply_b_decision [decision_deck \
    "* jonosc supply resolution: .noise of the VS decision, referred to C2" \
    0 "\{vdd\}" "\{vdd\}" c2 s $vs $low $high {} b_decision_noise.txt]]
check_decision $decision_b M4 c2 s $vs $low $high $ich_b
if {abs([dict get $decision_b dec_vsx] - $vs) > 1e-3} {
    fail [format "VSX moves to %.5g V at the VS decision, from %.5g V" [dict get $decision_b dec_vsx] $vs]
}

# ------------------------------------------------------------------------------
# Short points for the periods and dVDD/dr
# ------------------------------------------------------------------------------

set oscrun::sen 1
set points {}
set cpu 0.0
foreach point_supply [list $supply_low $supply_high] {
    foreach vsel {0 1} {
        set oscrun::vsel $vsel
        if {[catch {oscrun::static_period $folder $header $netlist $temperature $point_supply} period]} {
            fail $period
        }
        set cpu [expr {$cpu + $oscrun::cpu}]
        lappend points $period
    }
}
lassign $points period_a_low period_b_low period_a_high period_b_high
if {[catch {
    set ratio_low  [trim::ratio $period_a_low $period_b_low]
    set ratio_high [trim::ratio $period_a_high $period_b_high]
} message]} {
    fail $message
}
if {abs($ratio_high - $ratio_low) < 1e-4} {
    fail [format "the ratio reads %.6f at %.2f V and %.6f at %.2f V" $ratio_low $supply_low $ratio_high $supply_high]
}
set dvdd_dr [expr {($supply_high - $supply_low) / ($ratio_high - $ratio_low)}]

set fraction [expr {($supply - $supply_low) / ($supply_high - $supply_low)}]
set period_a [expr {$period_a_low + $fraction * ($period_a_high - $period_a_low)}]
set period_b [expr {$period_b_low + $fraction * ($period_b_high - $period_b_low)}]
set ratio [expr {2.0 * $period_b / $period_a - 1.0}]
set phase_a [expr {$period_a / 2.0}]
set dvdd_dr_relation [expr {4.0 * $ich_b * $phase_a / $ceff_b}]

# ------------------------------------------------------------------------------
# Spectra and weights
# ------------------------------------------------------------------------------

set spectra {}
foreach name {a_ich a_vd a_decision b_ich b_vs b_decision} {
    lassign [noise::read_spectra [file join $folder ${name}_noise.txt]] these power
    if {[info exists frequencies] && $these ne $frequencies} {
        fail "the noise runs differ in frequency"
    }
    set frequencies $these
    dict set spectra $name $power
}
lassign [noise::refer [dict get $spectra a_decision]] comparator_a gain_a
lassign [noise::refer [dict get $spectra b_decision]] threshold_b gain_b

set window_a [expr {$window_periods * $period_a}]
set window_b [expr {$window_periods * $period_b}]
set ich_weights_a [noise::window_weights $frequencies $window_a]
set ich_weights_b [noise::window_weights $frequencies $window_b]
set decision_weights_a [noise::decision_weights $frequencies $window_a $period_a [expr {2 * $window_periods}]]
set decision_weights_b [noise::decision_weights $frequencies $window_b [expr {2.0 * $period_b}] $window_periods]

# ------------------------------------------------------------------------------
# Period variances by term
# ------------------------------------------------------------------------------

set ramp_a [expr {$ceff_a * $vd / $ich_a}]
set ramp_s [expr {$ceff_b * $vs / $ich_b}]
set edge_a [expr {$ceff_a / $ich_a}]
set edge_s [expr {$ceff_b / $ich_b}]

proc weighted {power weights} {
    global frequencies
    return [noise::integrate $frequencies [dict get $power onoise_spectrum] $weights]
}

set ich_a_power [dict get $spectra a_ich]
set ich_b_power [dict get $spectra b_ich]
set vd_power    [dict get $spectra a_vd]

# relative ICH noise of each branch in each window
set relative_a_a [expr {sqrt([weighted $ich_a_power $ich_weights_a]) / $ich_a}]
set relative_a_b [expr {sqrt([weighted $ich_a_power $ich_weights_b]) / $ich_a}]
set relative_b_b [expr {sqrt([weighted $ich_b_power $ich_weights_b]) / $ich_b}]

set count_period_a [expr {$count_rms / ($window_periods * $clock)}]
set count_period_b $count_period_a

dict set variance_a ich   [expr {(2.0 * $ramp_a * $relative_a_a) ** 2}]
dict set variance_b ich   [expr {($ramp_a * $relative_a_b + $ramp_s * $relative_b_b) ** 2}]
dict set variance_a vd    [expr {(2.0 * $edge_a) ** 2 * ([weighted $vd_power $decision_weights_a]
                                 + [weighted $comparator_a $decision_weights_a])}]
dict set variance_b vd    [expr {$edge_a ** 2 * ([weighted $vd_power $decision_weights_b]
                                 + [weighted $comparator_a $decision_weights_b])}]
dict set variance_a vs    0.0
dict set variance_b vs    [expr {$edge_s ** 2 * [weighted $threshold_b $decision_weights_b]}]
dict set variance_a count [expr {$count_period_a ** 2}]
dict set variance_b count [expr {$count_period_b ** 2}]

# ------------------------------------------------------------------------------
# Supply reading noise
# ------------------------------------------------------------------------------

# r = 2 TB / TA - 1 with TA and TB independent
set gain_b_period [expr {2.0 / $period_a}]
set gain_a_period [expr {2.0 * $period_b / ($period_a ** 2)}]
set total 0.0
foreach term {ich vd vs count} {
    set variance_r [expr {$gain_b_period ** 2 * [dict get $variance_b $term]
                          + $gain_a_period ** 2 * [dict get $variance_a $term]}]
    dict set millivolts $term [expr {1e3 * abs($dvdd_dr) * sqrt($variance_r)}]
    set total [expr {$total + $variance_r}]
}
if {!($total > 0.0)} {
    fail "no noise in the conversion pair"
}
set supply_mv [expr {1e3 * abs($dvdd_dr) * sqrt($total)}]

# ICH of one branch seen by a pair of adjacent conversions, A then B
set pi [expr {acos(-1.0)}]
set weight_a [expr {$gain_a_period * 2.0 * $ramp_a}]
set weight_b [expr {$gain_b_period * ($ramp_a + $ramp_s)}]
set paired {}
foreach frequency $frequencies window_weight_a $ich_weights_a window_weight_b $ich_weights_b {
    set cross 0.0
    if {$frequency * $window_b <= 4.0 && $frequency * $window_a <= 4.0 && $frequency > 0.0} {
        set x_a [expr {$pi * $frequency * $window_a}]
        set x_b [expr {$pi * $frequency * $window_b}]
        set cross [expr {sin($x_a) / $x_a * sin($x_b) / $x_b * cos($pi * $frequency * ($window_a + $window_b))}]
    }
    lappend paired [expr {max(0.0, $weight_a ** 2 * $window_weight_a + $weight_b ** 2 * $window_weight_b
                             - 2.0 * $weight_a * $weight_b * $cross)}]
}
set paired_variance [expr {[weighted $ich_a_power $paired] / $ich_a ** 2}]
set paired_mv [expr {1e3 * abs($dvdd_dr) * sqrt($paired_variance)}]

set independent_mv $supply_mv
set ich_variance [expr {([dict get $millivolts ich] / (1e3 * abs($dvdd_dr))) ** 2}]
set supply_mv [expr {1e3 * abs($dvdd_dr) * sqrt($total - $ich_variance + $paired_variance)}]

# ------------------------------------------------------------------------------
# Poly resistors
# ------------------------------------------------------------------------------

# The reference's resistors must make noise in the raw ICH spectrum and the
# divider's in the raw VS decision spectrum.
set resistors 0
set silent 0
foreach {prefix power} [list xref. $ich_a_power xdiv. [dict get $spectra b_decision]] {
    set peaks [noise::resistor_peaks $devices $power $prefix]
    if {[dict size $peaks] == 0} {
        fail "no poly resistor under $prefix"
    }
    dict for {device peak} $peaks {
        incr resistors
        if {$peak <= 0.0} {
            incr silent
            puts stderr "supply_resolution: $device makes no noise"
        }
    }
}

# ------------------------------------------------------------------------------
# Contributors
# ------------------------------------------------------------------------------

# Shares of the variance of r with independent conversions. Within each
# term the devices split its variance as their uncorrelated sum does.
set parts [list \
    ich   $ich_a_power  [expr {$gain_a_period * 2.0 * $ramp_a / $ich_a}] $ich_weights_a \
    ich   $ich_a_power  [expr {$gain_b_period * $ramp_a / $ich_a}]       $ich_weights_b \
    ich   $ich_b_power  [expr {$gain_b_period * $ramp_s / $ich_b}]       $ich_weights_b \
    vd    $vd_power     [expr {$gain_a_period * 2.0 * $edge_a}]          $decision_weights_a \
    vd    $comparator_a [expr {$gain_a_period * 2.0 * $edge_a}]          $decision_weights_a \
    vd    $vd_power     [expr {$gain_b_period * $edge_a}]                $decision_weights_b \
    vd    $comparator_a [expr {$gain_b_period * $edge_a}]                $decision_weights_b \
    vs    $threshold_b  [expr {$gain_b_period * $edge_s}]                $decision_weights_b]
set device_parts {}
set term_sums {}
foreach {term power scale weights} $parts {
    dict for {device names} [noise::device_totals $power] {
        set part 0.0
        foreach name $names {
            set part [expr {$part + $scale ** 2 * [noise::integrate $frequencies [dict get $power $name] $weights]}]
        }
        dict set device_parts $term $device [expr {([dict exists $device_parts $term $device]
                                                    ? [dict get $device_parts $term $device] : 0.0) + $part}]
        dict set term_sums $term [expr {([dict exists $term_sums $term] ? [dict get $term_sums $term] : 0.0) + $part}]
    }
}
set shares {}
dict for {term parts_of_term} $device_parts {
    set term_variance [expr {([dict get $millivolts $term] / (1e3 * abs($dvdd_dr))) ** 2}]
    dict for {device part} $parts_of_term {
        set share [expr {$part / [dict get $term_sums $term] * $term_variance / $total}]
        dict set shares $device [expr {([dict exists $shares $device] ? [dict get $shares $device] : 0.0) + $share}]
    }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set flat [lrepeat [llength $frequencies] 1.0]
set vs_threshold_noise [expr {sqrt([weighted $threshold_b $flat])}]
set vs_node_noise [expr {sqrt([weighted [dict get $spectra b_vs] $flat])}]

puts "Estimate from .noise at held operating points, not a periodic noise analysis"
puts [format "vd_mv = %.3f" [expr {$vd * 1e3}]]
puts [format "vs_mv = %.3f" [expr {$vs * 1e3}]]
puts [format "ich_a_ua = %.4f" [expr {$ich_a * 1e6}]]
puts [format "ich_b_ua = %.4f" [expr {$ich_b * 1e6}]]
puts [format "ceff_a_pf = %.4f" [expr {$ceff_a * 1e12}]]
puts [format "ceff_b_pf = %.4f" [expr {$ceff_b * 1e12}]]
puts [format "decision_vc2_minus_vs_mv = %.3f" [expr {([dict get $decision_b dec_held] - $vs) * 1e3}]]
puts [format "decision_gm_a_us = %.3f" [expr {$gain_a * 1e6}]]
puts [format "decision_gm_b_us = %.3f" [expr {$gain_b * 1e6}]]
puts [format "vs_node_noise_uv = %.3f" [expr {$vs_node_noise * 1e6}]]
puts [format "vs_threshold_noise_uv = %.3f" [expr {$vs_threshold_noise * 1e6}]]
puts [format "period_a_us = %.5f" [expr {$period_a * 1e6}]]
puts [format "period_b_us = %.5f" [expr {$period_b * 1e6}]]
puts [format "ratio = %.6f" $ratio]
puts [format "counts_a = %.0f" [expr {$window_a * $clock}]]
puts [format "counts_b = %.0f" [expr {$window_b * $clock}]]
puts [format "dvdd_dr_v = %.4f" $dvdd_dr]
puts [format "dvdd_dr_relation_v = %.4f" $dvdd_dr_relation]
puts [format "resistors = %d" $resistors]
puts [format "silent_resistors = %d" $silent]

noise::print_contributors $shares $devices $contributors
puts [format "short_points_cpu_s = %.1f" $cpu]
puts [format "supply_ich_mv = %.4f" $paired_mv]
puts [format "supply_ich_independent_mv = %.4f" [dict get $millivolts ich]]
puts [format "supply_vd_noise_mv = %.4f" [dict get $millivolts vd]]
puts [format "supply_vs_noise_mv = %.4f" [dict get $millivolts vs]]
puts [format "supply_count_mv = %.4f" [dict get $millivolts count]]
puts [format "supply_independent_mv = %.4f" $independent_mv]
puts [format "supply_mv = %.4f" $supply_mv]

if {$silent > 0} {
    fail "$silent of $resistors poly resistors make no noise"
}
