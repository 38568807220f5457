# ------------------------------------------------------------------------------
# model.tcl  Real-number model against the circuit over temperature
# ------------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here .. tcl oscrun.tcl]
source [file join $here .. tcl blocks.tcl]

set root [file normalize [file join $here ..]]
lassign [oscrun::environment] folder header netlist
cd $folder

# Circuit periods 1 and 2. The first period reads at most 5e-5 long, a
# twentieth of a tenth of the agreement limit.
set oscrun::first 1
set oscrun::last  2

set supply 1.8
set temperatures {}
for {set temperature -40} {$temperature <= 125} {incr temperature 15} {
    lappend temperatures $temperature
}

# The core bench runs on an ideal phase latch that swaps the phases a fixed
# delay after R or S passes VSW, so a charging branch sits at the top of
# its swing as briefly as in the circuit. A fixed 1.5 us phase drive left it
# there long enough to kick PB by 8 mV and ICH by 7 % (tt, 20 C). The delay
# must exceed tSR, so the replayed R and S stay high until the latch under
# test has flipped. The stop time only bounds a stalled core run.
set drive_tau 30e-9
set stop      6.0e-6
set lead      10e-9
set tolerance 0.2e-3

# ------------------------------------------------------------------------------
# Charging current probes
# ------------------------------------------------------------------------------

# The extracted core has renumbered devices, so the steering devices that
# pass ICH into R and S are found by their nets (PMOS, gate QN or Q, channel
# on R or S). Their drain current during the ramp is the charging current.
set pmos_model sky130_fd_pr__pfet_01v8_lvt
set steer_r [blocks::find_devices $netlist jonosc_core pfet QN R]
set steer_s [blocks::find_devices $netlist jonosc_core pfet Q S]
set ich_r [blocks::current_expression xcore $steer_r m$pmos_model]
set ich_s [blocks::current_expression xcore $steer_s m$pmos_model]
set probes_s [blocks::current_vectors xcore $steer_s m$pmos_model]
set probes [concat [blocks::current_vectors xcore $steer_r m$pmos_model] $probes_s]

# ------------------------------------------------------------------------------
# Deck preamble
# ------------------------------------------------------------------------------

# ngspice forgets the last plain .param of a deck that defines one twice
# (vdd here), so a spare one is given last.
proc preamble {title temperature {level {}}} {
    global header netlist root supply
    if {$level eq ""} {
        set level $supply
    }
    return [list \
        "* $title at $temperature C" \
        ".include $header" \
        ".temp $temperature" \
        ".param vdd=$level" \
        ".include $netlist" \
        ".include [file join $root spice jonosc.spice]" \
        ".include [file join $root spice jonosc_load.spice]" \
        "" \
        "vsupply  supply  0    \{vdd\}" \
        "rsupply  supply  vdd  10" \
        "vcounter counter 0    \{vdd\}" \
        "vch      ch      0    0" \
        "vchb     chb     vdd  0" \
        "xref       vdd 0 pb pc ch chb  jonosc_ref" \
        "xref_wires pb pc 0             jonosc_ref_wires" \
        "" \
        ".param model_spare=0"]
}

proc write_deck {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc figure_lines {names} {
    set lines {}
    foreach name $names {
        lappend lines "let figure_$name = $name" "print figure_$name"
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Latch threshold
# ------------------------------------------------------------------------------

# VSW is R where the input stage output crosses mid-rail, by a coarse and a
# fine DC sweep of a latch copy on the real reference.
proc threshold_deck {path temperature} {
    global supply
    set lines [preamble "jonosc latch threshold" $temperature]
    lappend lines \
        "vrdc   rdc 0 0" \
        "xsweep vdd 0 pb pc rdc 0 qdc qndc jonosc_latch" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set numdgt=12" \
        "save v(supply) v(xsweep.xr)" \
        "dc vrdc 0 $supply 20m" \
        "let vhalf = v(supply)\[0\] / 2" \
        "let vcoarse = -1" \
        "meas dc vcoarse when v(xsweep.xr)=\$&vhalf fall=1" \
        "let fine_low = vcoarse - 30m" \
        "let fine_high = vcoarse + 30m" \
        "set fine_low = \"\$&fine_low\"" \
        "set fine_high = \"\$&fine_high\"" \
        "dc vrdc \$fine_low \$fine_high 1m" \
        "let vhalf = v(supply)\[0\] / 2" \
        "let vsw = -1" \
        "meas dc vsw when v(xsweep.xr)=\$&vhalf fall=1" \
        "let supply_start = v(supply)\[0\]" \
        {*}[figure_lines {supply_start vsw}] \
        ".endc" \
        ".end"
    write_deck $path $lines
}

# ------------------------------------------------------------------------------
# Core bench
# ------------------------------------------------------------------------------

# The real reference feeds PB and PC. Q is driven by an inverter of the
# latch's output size and QN from Q by a copy of the latch's QN inverter,
# so the release edges have the circuit's order and load. A latch takes R
# and S as their real load, and its outputs are left free. The ideal latch
# state is set by S and reset by R at VSW, and it moves with drive_tau.
proc phase_latch {vsw} {
    global drive_tau
    set pfet "sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1"
    set nfet "sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1"
    set gain [format %.6e [expr {1e-12 / $drive_tau}]]
    return [list \
        "xlatch       vdd 0 pb pc r s qload qnload             jonosc_latch" \
        "xlatch_wires q qn 0                                   jonosc_latch_wires" \
        "xbuf         vdd 0 q out                              jonosc_buf" \
        "xbuf_wires   out 0                                    jonosc_buf_wires" \
        "xload        counter out                              jonosc_load" \
        "" \
        "* ideal phase latch, held at the nearer rail between inputs" \
        "cstate state 0 1p" \
        "bstate 0 state i = $gain * (v(s) > $vsw ? 1 - v(state) : (v(r) > $vsw ? -v(state) : (v(state) > 0.5 ? 1 - v(state) : -v(state))))" \
        "bqin   qin  0 v = v(vdd) / (1 + exp(200 * (v(state) - 0.5)))" \
        "xqp    q    qin vdd vdd $pfet" \
        "xqn    q    qin 0   0   $nfet" \
        "xqnp   qn   q   vdd vdd $pfet" \
        "xqnn   qn   q   0   0   $nfet" \
        "" \
        "* C1 ramps first from the known state" \
        ".ic v(state)=1 v(c1)=0 v(c2)=0 v(r)=0 v(s)=0"]
}

proc phase_run {falls} {
    set ordinals {- first second third}
    return [list \
        "* the run ends at the [lindex $ordinals $falls] fall of QN, after C2 of the [lindex $ordinals $falls-1] period" \
        "stop when v(qn) > \$&mid" \
        "run" \
        {*}[lrepeat [expr {$falls - 1}] \
            "delete all" "stop when v(qn) < \$&mid" "resume" \
            "delete all" "stop when v(qn) > \$&mid" "resume"] \
        "delete all" \
        "stop when v(qn) < \$&mid" \
        "resume" \
        "delete all"]
}

proc core_deck {path temperature vsw} {
    global stop ich_r ich_s probes
    set lines [preamble "jonosc core ramp" $temperature]
    lappend lines \
        "xcore        vdd 0 pb pc q qn r s vd vg c1 c2 vg 0 0  jonosc_core" \
        {*}[phase_latch $vsw] \
        "" \
        "* two capacitor units on a 1 V/us ramp give C" \
        "xct1   ctop 0 sky130_fd_pr__cap_mim_m3_1 W=13.75 L=13.75 MF=1 m=1" \
        "xct2   ctop 0 sky130_fd_pr__cap_mim_m3_1 W=13.75 L=13.75 MF=1 m=1" \
        "vcap   ctop 0 pwl(0 0 1u 1)" \
        "" \
        ".csparam mid = \{vdd / 2\}" \
        ".tran 0.1n $stop 0 0.5n" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set numdgt=12" \
        "save v(supply) v(q) v(qn) v(c1) v(c2) v(r) v(s) v(vd) i(vcap) $probes" \
        "" \
        {*}[phase_run 3] \
        "let tend = vecmax(time)" \
        "let vhalf = v(supply)\[0\] / 2" \
        "let gap1 = v(c1) - v(vd)" \
        "let gap2 = v(c2) - v(vd)" \
        "let ich1_wave = $ich_r" \
        "let ich2_wave = $ich_s" \
        "" \
        "* every measure starts from a value that no result can take" \
        "let trel1 = -1" \
        "let trel2 = -1" \
        "let tvd1 = -1" \
        "let tvd2 = -1" \
        "let vd1 = -1" \
        "let vd2 = -1" \
        "let ich1 = -1" \
        "let ich2 = -1" \
        "let vc1_rest = 1e30" \
        "let vc2_rest = 1e30" \
        "let icap = 1" \
        "" \
        "* the second full period, C1 then C2" \
        "meas tran trel1 when v(qn)=\$&vhalf fall=2" \
        "meas tran trel2 when v(q)=\$&vhalf fall=1 td=\$&trel1" \
        "let before1 = trel1 - 1n" \
        "let before2 = trel2 - 1n" \
        "meas tran vc1_rest find v(c1) at=\$&before1" \
        "meas tran vc2_rest find v(c2) at=\$&before2" \
        "meas tran tvd1 when gap1=0 rise=1 td=\$&trel1" \
        "meas tran tvd2 when gap2=0 rise=1 td=\$&trel2" \
        "meas tran vd1 find v(vd) at=\$&tvd1" \
        "meas tran vd2 find v(vd) at=\$&tvd2" \
        "meas tran ich1 avg ich1_wave from=\$&trel1 to=\$&tvd1" \
        "meas tran ich2 avg ich2_wave from=\$&trel2 to=\$&tvd2" \
        "meas tran icap avg i(vcap) from=0.2u to=0.9u" \
        "let cap = -icap / 1e6" \
        "let supply_start = v(supply)\[0\]" \
        {*}[figure_lines {supply_start tend trel1 trel2 tvd1 tvd2 vd1 vd2 ich1 ich2 vc1_rest vc2_rest cap}] \
        "wrdata core_t[tag $temperature]_r.txt v(r)" \
        "wrdata core_t[tag $temperature]_s.txt v(s)" \
        ".endc" \
        ".end"
    write_deck $path $lines
}

# ------------------------------------------------------------------------------
# Core bench with phase 2 on VS
# ------------------------------------------------------------------------------

# The core bench at one supply with the divider, the buffer and the gate
# selector in place and sen and vsel held high, so M4's gate sits on VGS.
# M2S and M4 are matched and share that gate, so C2 trips where it meets
# M2S's source VSX, not the tap, and VS is read there. S carries the real
# latch as its load, so its VSW crossing is read here without a replay.
# The run ends one period earlier than the core bench's. At tt and 27 C
# that period read Ceff within 0.01 % and tSW within 0.003 ns of the next.
proc supply_deck {path temperature level vsw} {
    global stop ich_s probes_s
    set lines [preamble "jonosc core ramp on VS at $level V" $temperature $level]
    lappend lines \
        "xcore        vdd 0 pb pc q qn r s vd vg c1 c2 g4 vgs vsx  jonosc_core" \
        {*}[phase_latch $vsw] \
        "" \
        "* supply path" \
        "vsen         sen  0 \{vdd\}" \
        "vvsel        vsel 0 \{vdd\}" \
        "xdiv         vdd 0 sen tap                            jonosc_vdiv" \
        "xsbuf        vdd 0 pb pc sen tap vsx vgs              jonosc_sbuf" \
        "xvsel        vdd 0 vsel vg vgs g4                     jonosc_vsel" \
        "xsup_wires   tap vsx vgs g4 0                         jonosc_supply_wires" \
        "" \
        ".csparam mid = \{vdd / 2\}" \
        ".tran 0.1n $stop 0 0.5n" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set numdgt=12" \
        "save v(supply) v(q) v(qn) v(c2) v(s) v(vsx) v(tap) $probes_s" \
        "" \
        {*}[phase_run 2] \
        "let tend = vecmax(time)" \
        "let vhalf = v(supply)\[0\] / 2" \
        "let gap2 = v(c2) - v(vsx)" \
        "let ich2_wave = $ich_s" \
        "" \
        "let trel1 = -1" \
        "let trel2 = -1" \
        "let tvs = -1" \
        "let vs = -1" \
        "let tap_level = -1" \
        "let ich2 = -1" \
        "let ts_vsw = -1" \
        "let vc2_rest = 1e30" \
        "" \
        "meas tran trel1 when v(qn)=\$&vhalf fall=1" \
        "meas tran trel2 when v(q)=\$&vhalf fall=1 td=\$&trel1" \
        "let before2 = trel2 - 1n" \
        "meas tran vc2_rest find v(c2) at=\$&before2" \
        "meas tran tvs when gap2=0 rise=1 td=\$&trel2" \
        "meas tran vs find v(vsx) at=\$&tvs" \
        "meas tran tap_level find v(tap) at=\$&tvs" \
        "meas tran ich2 avg ich2_wave from=\$&trel2 to=\$&tvs" \
        "meas tran ts_vsw when v(s)=$vsw rise=1 td=\$&trel2" \
        "let supply_start = v(supply)\[0\]" \
        {*}[figure_lines {supply_start tend trel2 tvs vs tap_level ich2 ts_vsw vc2_rest}] \
        ".endc" \
        ".end"
    write_deck $path $lines
}

# ------------------------------------------------------------------------------
# Latch bench
# ------------------------------------------------------------------------------

# R and S replay the core bench's own waveforms from just before the release
# of C1, moved to start at 0. Both benches then cross VSW at the same
# instant, where tSW ends and tSR starts. Q and QN carry the buffer, the
# counter flop, the wires and a core for the switch and steering gates.
proc latch_deck {path temperature r_source s_source vsw trel1 trel2 length} {
    set lines [preamble "jonosc latch" $temperature]
    lappend lines \
        $r_source \
        $s_source \
        "" \
        "xlatch       vdd 0 pb pc r s q qn                             jonosc_latch" \
        "xlatch_wires q qn 0                                           jonosc_latch_wires" \
        "xbuf         vdd 0 q out                                      jonosc_buf" \
        "xbuf_wires   out 0                                            jonosc_buf_wires" \
        "xload        counter out                                      jonosc_load" \
        "xcore        vdd 0 pb pc q qn rcore score vd vg c1 c2 vg 0 0  jonosc_core" \
        "xcore_latch  vdd 0 pb pc rcore score qcore qncore             jonosc_latch" \
        "" \
        "* Q high at the start, as the replayed S leaves it" \
        ".ic v(xlatch.qi)=\{vdd\} v(xlatch.qia)=\{vdd\} v(xlatch.qt)=0" \
        ".ic v(xlatch.qbi)=0 v(xlatch.qbia)=\{vdd\} v(xlatch.qbt)=0" \
        ".ic v(xlatch.qa)=\{vdd\} v(xlatch.qna)=\{vdd\}" \
        ".ic v(q)=\{vdd\} v(qn)=0" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set numdgt=12" \
        "save v(supply) v(r) v(s) v(q) v(qn)" \
        "tran 0.1n $length 0 0.5n" \
        "let vhalf = v(supply)\[0\] / 2" \
        "let tr_vsw = -1" \
        "let ts_vsw = -1" \
        "let tq_fall = -1" \
        "let tqn_fall = -1" \
        "let q_before = -1" \
        "let qn_before = -1" \
        "let r_after = -1" \
        "let s_after = -1" \
        "meas tran tr_vsw when v(r)=$vsw rise=1 td=$trel1" \
        "meas tran ts_vsw when v(s)=$vsw rise=1 td=$trel2" \
        "meas tran tq_fall when v(q)=\$&vhalf fall=1 td=\$&tr_vsw" \
        "meas tran tqn_fall when v(qn)=\$&vhalf fall=1 td=\$&ts_vsw" \
        "meas tran q_before find v(q) at=\$&tr_vsw" \
        "meas tran qn_before find v(qn) at=\$&ts_vsw" \
        "meas tran r_after find v(r) at=\$&tq_fall" \
        "meas tran s_after find v(s) at=\$&tqn_fall" \
        "let supply_start = v(supply)\[0\]" \
        {*}[figure_lines {supply_start tr_vsw ts_vsw tq_fall tqn_fall q_before qn_before r_after s_after}] \
        ".endc" \
        ".end"
    write_deck $path $lines
}

# ------------------------------------------------------------------------------
# Block figures at each temperature
# ------------------------------------------------------------------------------

proc tag {temperature} {
    return [string map {- m} $temperature]
}

proc require {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error "model: $message"
    }
}

# Replay source of a waveform from start on, with start moved to 0
proc replay {name node wave start} {
    global tolerance
    lassign $wave times values
    set kept_times {}
    set kept_values {}
    foreach time $times value $values {
        if {$time < $start} continue
        lappend kept_times [expr {$time - $start}]
        lappend kept_values $value
    }
    if {[llength $kept_times] < 2 || [lindex $times 0] > $start} {
        error "model: the $node waveform does not span [format %.3e $start] s"
    }
    lassign [blocks::simplify $kept_times $kept_values $tolerance] kept_times kept_values
    return [blocks::pwl_source $name $node 0 $kept_times $kept_values]
}

set rows {}
foreach temperature $temperatures {
    set name [tag $temperature]

    # latch threshold
    set deck [file join $folder vsw_t$name.sp]
    set log [file join $folder vsw_t$name.log]
    threshold_deck $deck $temperature
    set text [blocks::ngspice $deck $log $temperature]
    set figures [blocks::figures $text {supply_start vsw} $log]
    dict with figures {}
    require {abs($supply_start - $supply) < 1e-3} "$log did not run at $supply V"
    require {$vsw > 0.2 && $vsw < $supply} "$log: no threshold"

    # core ramp and comparator
    set deck [file join $folder core_t$name.sp]
    set log [file join $folder core_t$name.log]
    core_deck $deck $temperature $vsw
    set text [blocks::ngspice $deck $log $temperature]
    set figures [blocks::figures $text {supply_start tend trel1 trel2 tvd1 tvd2 vd1 vd2 ich1 ich2 vc1_rest vc2_rest cap} $log]
    dict with figures {}
    require {abs($supply_start - $supply) < 1e-3} "$log did not run at $supply V"
    require {$tend < $stop * 0.9999} "$log: the core stalled before the end of the second period"
    require {$trel1 > 0 && $trel2 > $trel1} "$log: releases not found"
    require {$tvd1 > $trel1 && $tvd1 < $trel2 && $tvd2 > $trel2} "$log: VC = VD not reached"
    require {$vd1 > 0.2 && $vd2 > 0.2} "$log: VD not measured"
    require {$ich1 > 0.1e-6 && $ich2 > 0.1e-6 && $ich1 < 20e-6 && $ich2 < 20e-6} "$log: charging current $ich1 A, $ich2 A"
    require {abs($vc1_rest) < 0.1 && abs($vc2_rest) < 0.1} "$log: capacitor rest level not measured"
    require {$cap > 0.1e-12 && $cap < 5e-12} "$log: capacitor replica $cap F"

    # latch delay on the same R and S
    set start [expr {$trel1 - $lead}]
    set r_source [replay vr r [period::read_wave [file join $folder core_t${name}_r.txt]] $start]
    set s_source [replay vs s [period::read_wave [file join $folder core_t${name}_s.txt]] $start]
    set deck [file join $folder latch_t$name.sp]
    set log [file join $folder latch_t$name.log]
    latch_deck $deck $temperature $r_source $s_source $vsw \
        [expr {$trel1 - $start}] [expr {$trel2 - $start}] [expr {$tend - $start}]
    set text [blocks::ngspice $deck $log $temperature]
    set figures [blocks::figures $text {supply_start tr_vsw ts_vsw tq_fall tqn_fall q_before qn_before r_after s_after} $log]
    dict with figures {}
    foreach time {tr_vsw ts_vsw tq_fall tqn_fall} {
        set $time [expr {[set $time] + $start}]
    }
    require {abs($supply_start - $supply) < 1e-3} "$log did not run at $supply V"
    require {$tr_vsw > $trel1 && $tr_vsw < $trel2 && $ts_vsw > $trel2} "$log: R or S never reaches VSW"
    require {$tq_fall > $tr_vsw && $tqn_fall > $ts_vsw} "$log: the latch did not flip"
    require {$q_before > $supply / 2 && $qn_before > $supply / 2} "$log: the latch was in the wrong state"
    require {$r_after > $vsw && $s_after > $vsw} "$log: R or S was reset before the latch flipped, so drive_tau is too short"

    # one half period per capacitor, averaged into one row
    set ramp [expr {(($tvd1 - $trel1) + ($tvd2 - $trel2)) / 2.0}]
    set vd   [expr {($vd1 + $vd2) / 2.0}]
    set ich  [expr {($ich1 + $ich2) / 2.0}]
    set ceff [expr {$ich * $ramp / $vd}]
    set tsw  [expr {(($tr_vsw - $tvd1) + ($ts_vsw - $tvd2)) / 2.0}]
    set tsr  [expr {(($tq_fall - $tr_vsw) + ($tqn_fall - $ts_vsw)) / 2.0}]
    lappend rows [list $temperature $vd $ich $ceff $tsw $tsr $cap $vsw]
}

# ------------------------------------------------------------------------------
# Phase 2 on VS
# ------------------------------------------------------------------------------

set supply_temperatures {-40 27 125}
set supply_levels       {1.62 1.8 1.98}

# Column of the temperature rows, linear between rows
proc row_value {temperature column} {
    global rows
    set previous {}
    foreach row $rows {
        set here [lindex $row 0]
        if {$here == $temperature} {
            return [lindex $row $column]
        }
        if {$here > $temperature && $previous ne ""} {
            set low [lindex $previous 0]
            set share [expr {($temperature - $low) / double($here - $low)}]
            set from [lindex $previous $column]
            return [expr {$from + $share * ([lindex $row $column] - $from)}]
        }
        set previous $row
    }
    error "model: $temperature C lies outside the temperature rows"
}

proc level_tag {temperature level} {
    return [format "t%s_v%s" [tag $temperature] [string map {. p} [format %.2f $level]]]
}

# Least-squares line through x y pairs: slope, offset and worst residual
proc line_fit {points} {
    set count [expr {[llength $points] / 2}]
    set x_mean 0.0
    set y_mean 0.0
    foreach {x y} $points {
        set x_mean [expr {$x_mean + $x / $count}]
        set y_mean [expr {$y_mean + $y / $count}]
    }
    set numerator 0.0
    set denominator 0.0
    foreach {x y} $points {
        set numerator [expr {$numerator + ($x - $x_mean) * ($y - $y_mean)}]
        set denominator [expr {$denominator + ($x - $x_mean) ** 2}]
    }
    set slope [expr {$numerator / $denominator}]
    set offset [expr {$y_mean - $slope * $x_mean}]
    set residual 0.0
    foreach {x y} $points {
        set residual [expr {max($residual, abs($y - $slope * $x - $offset))}]
    }
    return [list $slope $offset $residual]
}

# VSW and tSR come from the 1.8 V rows at every supply. VSW at 27 C is
# taken between the 20 and 35 C rows, as the model takes tSR there (VSW is
# linear in temperature within a fraction of a millivolt between rows).
# tSW of phase 2 follows VSW - VS, so it falls by 10 to 13 ns/V of VDD,
# about 0.5 % of TB at 1.62 and 1.98 V. The table holds its slope against
# VDD beside its value at 1.8 V.
set supply_cpu_start $blocks::cpu
set supply_points [dict create]
set supply_rows {}
set fit_residual_mv 0.0
foreach temperature $supply_temperatures {
    set vsw [row_value $temperature 7]
    set ich_table [row_value $temperature 2]
    set vs_points {}
    set tsw_points {}
    foreach level $supply_levels {
        set name [level_tag $temperature $level]
        set deck [file join $folder core_vs_$name.sp]
        set log [file join $folder core_vs_$name.log]
        supply_deck $deck $temperature $level $vsw
        set text [blocks::ngspice $deck $log $temperature]
        set figures [blocks::figures $text {supply_start tend trel2 tvs vs tap_level ich2 ts_vsw vc2_rest} $log]
        dict with figures {}
        require {abs($supply_start - $level) < 1e-3} "$log did not run at $level V"
        require {$tend < $stop * 0.9999} "$log: the core stalled before the end of the first period"
        require {$trel2 > 0} "$log: C2 release not found"
        require {$tvs > $trel2 && $ts_vsw > $tvs} "$log: VC2 = VS or the S crossing not found"
        require {$vs > 0.2 && $vs < $level / 2} "$log: VS $vs V"
        require {$ich2 > 0.1e-6 && $ich2 < 20e-6} "$log: charging current $ich2 A"
        require {abs($vc2_rest) < 0.1} "$log: capacitor rest level not measured"
        set ceff [expr {$ich2 * ($tvs - $trel2) / $vs}]
        set tsw [expr {$ts_vsw - $tvs}]
        dict set supply_points $name [list $vs $tap_level $ich2 $ceff $tsw]
        lappend vs_points $level $vs
        lappend tsw_points $level $tsw
    }

    lassign [line_fit $vs_points] ratio offset residual
    set residual_mv [expr {$residual * 1e3}]
    set fit_residual_mv [expr {max($fit_residual_mv, $residual_mv)}]
    lassign [line_fit $tsw_points] tsw_slope tsw_offset tsw_residual

    lassign [dict get $supply_points [level_tag $temperature $supply]] vs tap ich ceff tsw
    lappend supply_rows [list $temperature $ratio $offset $ceff $tsw $tsw_slope $residual_mv $tsw_residual $ich_table]
}
set supply_blocks_cpu [expr {$blocks::cpu - $supply_cpu_start}]

# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------

set parameters [file join $folder jonosc_model.txt]
set handle [open $parameters w]
puts $handle "# jonosc model table, corner $env(SIGNOFF_CORNER), $supply V"
puts $handle "# temperature_C VD_V ICH_A Ceff_F tSW_s tSR_s"
foreach row $rows {
    lassign $row temperature vd ich ceff tsw tsr
    puts $handle [format "%6.1f %.9e %.9e %.9e %.9e %.9e" $temperature $vd $ich $ceff $tsw $tsr]
}
close $handle

set supply_parameters [file join $folder jonosc_model_supply.txt]
set handle [open $supply_parameters w]
puts $handle "# jonosc model phase 2 on VS, corner $env(SIGNOFF_CORNER), Ceff and tSW at $supply V"
puts $handle "# temperature_C VS_per_volt_of_VDD VS_offset_V Ceff_F tSW_s tSW_per_volt_of_VDD_s"
foreach row $supply_rows {
    lassign $row temperature ratio offset ceff tsw tsw_slope
    puts $handle [format "%6.1f %.9e %.9e %.9e %.9e %.9e" $temperature $ratio $offset $ceff $tsw $tsw_slope]
}
close $handle

set image [file join $folder model_tb.vvp]
file delete -force $image
blocks::program [file join $folder iverilog.log] iverilog -g2012 -o $image \
    "-DMODEL_TABLE=\"$parameters\"" "-DSUPPLY_TABLE=\"$supply_parameters\"" \
    [file join $root model jonosc_model.sv] [file join $root benches model_tb.sv]
set text [blocks::program [file join $folder model.log] vvp -n $image]
if {![regexp -line {^model_done$} $text]} {
    error "model: the model bench did not finish, see [file join $folder model.log]"
}
set model_periods [dict create]
foreach {match temperature period} [regexp -all -inline -line {^model_period (\S+) (\S+)$} $text] {
    if {![string is double -strict $period] || $period <= 0} {
        error "model: unreadable model period: $match"
    }
    dict set model_periods [expr {int(round($temperature))}] $period
}
foreach temperature $temperatures {
    if {![dict exists $model_periods $temperature]} {
        error "model: no model period at $temperature C"
    }
}
set model_tb [dict create]
foreach {match temperature level period} [regexp -all -inline -line {^model_tb (\S+) (\S+) (\S+)$} $text] {
    if {![string is double -strict $period] || $period <= 0} {
        error "model: unreadable model period: $match"
    }
    dict set model_tb [level_tag [expr {int(round($temperature))}] $level] $period
}
foreach temperature $supply_temperatures {
    foreach level $supply_levels {
        if {![dict exists $model_tb [level_tag $temperature $level]]} {
            error "model: no model TB at $temperature C and $level V"
        }
    }
}

# ------------------------------------------------------------------------------
# Whole circuit and comparison
# ------------------------------------------------------------------------------

set error_pct 0.0
set worst_at 0
set circuit_cpu 0.0
foreach row $rows {
    lassign $row temperature vd ich ceff tsw tsr cap vsw
    set name [tag $temperature]
    set circuit [oscrun::static_period $folder $header $netlist $temperature $supply]
    set circuit_cpu [expr {$circuit_cpu + $oscrun::cpu}]
    set model [dict get $model_periods $temperature]
    set difference [expr {100.0 * abs($model - $circuit) / $circuit}]
    if {$difference > $error_pct} {
        set error_pct $difference
        set worst_at $temperature
    }
    puts [format "vd_%s_v = %.6f" $name $vd]
    puts [format "ich_%s_ua = %.6f" $name [expr {$ich * 1e6}]]
    puts [format "ceff_%s_pf = %.6f" $name [expr {$ceff * 1e12}]]
    puts [format "tsw_%s_ns = %.4f" $name [expr {$tsw * 1e9}]]
    puts [format "tsr_%s_ns = %.4f" $name [expr {$tsr * 1e9}]]
    puts [format "vsw_%s_v = %.4f" $name $vsw]
    puts [format "ceff_ratio_%s = %.4f" $name [expr {$ceff / $cap}]]
    puts [format "model_period_%s_us = %.6f" $name [expr {$model * 1e6}]]
    puts [format "circuit_period_%s_us = %.6f" $name [expr {$circuit * 1e6}]]
    puts [format "difference_%s_pct = %.4f" $name [expr {100.0 * ($model - $circuit) / $circuit}]]
}
puts [format "worst_at_c = %d" $worst_at]
puts [format "cpu_blocks_s = %.1f" [expr {$blocks::cpu - $supply_blocks_cpu}]]
puts [format "cpu_circuit_s = %.1f" $circuit_cpu]
puts [format "error_pct = %.4f" $error_pct]

# ------------------------------------------------------------------------------
# Whole circuit with phase 2 on VS
# ------------------------------------------------------------------------------

set oscrun::sen  1
set oscrun::vsel 1
set tb_error_pct 0.0
set tb_worst_at {}
set supply_circuit_cpu 0.0
foreach row $supply_rows {
    lassign $row temperature ratio offset ceff tsw tsw_slope residual_mv tsw_residual ich_table
    set name [tag $temperature]
    puts [format "vs_ratio_%s = %.6f" $name $ratio]
    puts [format "vs_offset_%s_mv = %.3f" $name [expr {$offset * 1e3}]]
    puts [format "vs_fit_residual_%s_mv = %.3f" $name $residual_mv]
    puts [format "ceff_s_%s_pf = %.6f" $name [expr {$ceff * 1e12}]]
    puts [format "tsw_s_%s_ns = %.4f" $name [expr {$tsw * 1e9}]]
    puts [format "tsw_s_slope_%s_ns_per_v = %.3f" $name [expr {$tsw_slope * 1e9}]]
    puts [format "tsw_s_fit_residual_%s_ns = %.4f" $name [expr {$tsw_residual * 1e9}]]
    foreach level $supply_levels {
        set point [level_tag $temperature $level]
        lassign [dict get $supply_points $point] vs tap ich ceff tsw
        set circuit [oscrun::static_period $folder $header $netlist $temperature $level]
        set supply_circuit_cpu [expr {$supply_circuit_cpu + $oscrun::cpu}]
        set model [dict get $model_tb $point]
        set difference [expr {100.0 * ($model - $circuit) / $circuit}]
        if {abs($difference) > $tb_error_pct} {
            set tb_error_pct [expr {abs($difference)}]
            set tb_worst_at [list $temperature $level]
        }
        puts [format "vs_%s_v = %.6f" $point $vs]
        puts [format "vs_minus_tap_%s_mv = %.3f" $point [expr {($vs - $tap) * 1e3}]]
        puts [format "ich_s_%s_ua = %.6f" $point [expr {$ich * 1e6}]]
        puts [format "ich_s_over_table_%s = %.5f" $point [expr {$ich / $ich_table}]]
        puts [format "ceff_s_%s_pf = %.6f" $point [expr {$ceff * 1e12}]]
        puts [format "tsw_s_%s_ns = %.4f" $point [expr {$tsw * 1e9}]]
        puts [format "model_tb_%s_us = %.6f" $point [expr {$model * 1e6}]]
        puts [format "circuit_tb_%s_us = %.6f" $point [expr {$circuit * 1e6}]]
        puts [format "difference_tb_%s_pct = %.4f" $point $difference]
    }
}
set cpu_supply [expr {$supply_blocks_cpu + $supply_circuit_cpu}]
puts [format "vs_fit_residual_mv = %.3f" $fit_residual_mv]
puts [format "tb_worst_at_c = %d" [lindex $tb_worst_at 0]]
puts [format "tb_worst_at_v = %.2f" [lindex $tb_worst_at 1]]
puts [format "cpu_supply_blocks_s = %.1f" $supply_blocks_cpu]
puts [format "cpu_supply_circuit_s = %.1f" $supply_circuit_cpu]
puts [format "cpu_supply_s = %.1f" $cpu_supply]
puts [format "cpu_s = %.1f" [expr {$blocks::cpu + $circuit_cpu + $supply_circuit_cpu}]]
puts [format "tb_error_pct = %.4f" $tb_error_pct]
