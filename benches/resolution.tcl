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

source [file join [file dirname [info script]] .. tcl noise.tcl]
namespace import ::noise::fail
set noise::bench resolution

set window_periods    256
set ramp_share        0.96
set trim_cold         -40
set trim_hot          125
set contributors      5
set decision_level    1.15
set balance_below     0.15
set balance_above     0.1
set balance_coarse    2.5e-3
set balance_step      0.25e-3

lassign [noise::environment] folder header netlist
cd $folder

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

set devices [noise::devices $netlist {jonosc_ref xref jonosc_core xcore}]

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
set lines [concat [charging_core "* jonosc resolution: .noise of VD and ICH with C1 charging" \
    "dc \{vdd\} ac 1"] [list \
    "* C1 held at mid ramp, its current sensed at 1 V/A" \
    "Vhold   c1     0     dc 0.3" \
    "Hsense  sense  0     Vhold 1" \
    "" \
    {*}[noise::control_head] \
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
    {*}[noise::spectrum sense ich_noise.txt] \
    {*}[noise::spectrum vd vd_noise.txt] \
    "" \
    "* capacitance on C1 from its current at 100 kHz" \
    {*}[noise::capacitance] \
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

noise::write_deck $deck $lines
foreach name {ich_noise.txt vd_noise.txt decision_noise.txt} {
    file delete -force [file join $folder $name]
}
set text [noise::run_deck $deck $log resolution_done]
set op [noise::read_values $text $log {op_vd op_ich op_vc1 op_ceff cold_vd cold_ich hot_vd hot_ich}]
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
    {*}[noise::control_head] \
    "" \
    "* C1 where M3 takes the whole charging current" \
    {*}[noise::balance_sweep vhold vdecide $balance_low $balance_high $balance_coarse $balance_step] \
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
    {*}[noise::spectrum sense decision_noise.txt vhold] \
    "echo decision_done" \
    ".endc" \
    ".end"]]
noise::write_deck $decision_deck $lines

set text [noise::run_deck $decision_deck $decision_log decision_done]
set decision [noise::read_values $text $decision_log {dec_balance dec_vc1 dec_r dec_vd dec_ich dec_residual dec_diode}]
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

lassign [noise::read_spectra [file join $folder ich_noise.txt]] frequencies ich_power
lassign [noise::read_spectra [file join $folder vd_noise.txt]] vd_frequencies vd_power
lassign [noise::read_spectra [file join $folder decision_noise.txt]] decision_frequencies decision_output
if {$frequencies ne $vd_frequencies || $frequencies ne $decision_frequencies} {
    fail "the noise runs differ in frequency"
}

# Decision noise referred to C1, device by device
lassign [noise::refer $decision_output] decision_power decision_gain

# ------------------------------------------------------------------------------
# Conversion window
# ------------------------------------------------------------------------------

set ramp [expr {$op_ceff * $op_vd / $op_ich}]
set period [expr {2.0 * $ramp / $ramp_share}]
set window [expr {$window_periods * $period}]
set decisions [expr {2 * $window_periods}]
set ich_weights [noise::window_weights $frequencies $window]
set vd_weights [noise::decision_weights $frequencies $window $period $decisions]

# ------------------------------------------------------------------------------
# Relative variance of R by device
# ------------------------------------------------------------------------------

set variance_ich [expr {[noise::integrate $frequencies [dict get $ich_power onoise_spectrum] $ich_weights] / ($op_ich ** 2)}]
set variance_vd [expr {[noise::integrate $frequencies [dict get $vd_power onoise_spectrum] $vd_weights] / ($op_vd ** 2)}]
set variance_comparator [expr {[noise::integrate $frequencies [dict get $decision_power onoise_spectrum] $vd_weights] / ($op_vd ** 2)}]
set variance [expr {$variance_ich + $variance_vd + $variance_comparator}]
if {!($variance > 0.0)} {
    fail "no noise in the window"
}

set shares {}
set flicker 0.0
foreach {power scale weights} [list $ich_power $op_ich $ich_weights $vd_power $op_vd $vd_weights \
        $decision_power $op_vd $vd_weights] {
    dict for {device names} [noise::device_totals $power] {
        foreach name $names {
            set part [expr {[noise::integrate $frequencies [dict get $power $name] $weights] / ($scale ** 2)}]
            set before [expr {[dict exists $shares $device] ? [dict get $shares $device] : 0.0}]
            dict set shares $device [expr {$before + $part / $variance}]
            set flicker_vector [noise::flicker_name $power $name]
            if {$flicker_vector ne ""} {
                set flicker [expr {$flicker + [noise::integrate $frequencies [dict get $power $flicker_vector] $weights] / ($scale ** 2)}]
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
set resistors 0
set silent 0
set resistor_share 0.0
dict for {device peak} [noise::resistor_peaks $devices $ich_power xref.] {
    incr resistors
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
set threshold_noise [expr {sqrt([noise::integrate $frequencies [dict get $decision_power onoise_spectrum] $flat])}]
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

noise::print_contributors $shares $devices $contributors
puts [format "ich_rms_c = %.4f" [expr {$scale * sqrt($variance_ich)}]]
puts [format "vd_rms_c = %.4f" [expr {$scale * sqrt($variance_vd)}]]
puts [format "comparator_rms_c = %.4f" [expr {$scale * sqrt($variance_comparator)}]]
puts [format "rms_c = %.4f" $rms_c]

if {$silent > 0} {
    fail "$silent of $resistors poly resistors make no noise"
}
