# ------------------------------------------------------------------------------
# jonosc_core.tcl  Magic layout script of the core
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device sizes and counts (um)
# ------------------------------------------------------------------------------

set mirror_w        4       ;# MP1 MP2 MP5 MP6 MP9 MP10, gate PB
set mirror_l        8
set sense_units     2       ;# 1 drops MP2 and MP4
set sense_casc_w    4       ;# MP3 MP4, gate PC
set sense_casc_l    0.5
set charge_casc_w   2       ;# MP7 MP8 MP11 MP12, gate PC
set charge_casc_l   1
set steer_w         1       ;# MS1 to MS4
set steer_l         0.5
set input_w         16      ;# M2 M2S M3 M4, total over fingers
set input_l         0.35
set input_nf        2
set dump_w          1       ;# MD1 MD2
set dump_l          2
set reset_w         0.42    ;# MR1 to MR4
set reset_l         0.5
set pnp_units       8       ;# Q1 to Q8 on VD
set pnp_columns     4
set cap_side        13.75   ;# C1 to C4, cap_mim_m3_1

# ------------------------------------------------------------------------------
# Drawing rules (um)
# ------------------------------------------------------------------------------

set grid            0.005
set device_gap      0.8
set group_gap       2.0
set track_pitch     0.7
set track_width     0.32
set trunk_pitch     0.9
set trunk_width     0.4
set stub_width      0.23
set ring_width      0.6
set pnp_pitch       6.44
set cap_gap         2.0

# ------------------------------------------------------------------------------
# Track and trunk orders
# ------------------------------------------------------------------------------

# Channels list their tracks from the row outwards. A dash is a VSS shield, so
# the two phases never run side by side and VG stays clear of both. The
# supply-phase nets G4, VGS and VSX are fenced off from VG and the dumps too.
set input_sd_order   {R C1 VSS C2 S - VG - VGS VSX - dump1 dump2 VD}
set input_gate_order {VG - G4 VGS - dump1 dump2 QN Q}
set cascode_sd_order {S charge2 charge2_1 charge2_2 - VG sense1 sense2 - R charge1 charge1_1 charge1_2 dump1 dump2}

# R and S rise beside the input row on either side of a VSS trunk. C1 and C2
# drop straight to the capacitor array, and the rest share the far trunks.
set local_trunks     {R VSS S}
set far_trunk_order  {sense1 VG sense2 VGS charge1_1 charge1_2 charge2_1 charge2_2 dump1 dump2 QN Q}

set pfet  sky130_fd_pr__pfet_01v8
set plvt  sky130_fd_pr__pfet_01v8_lvt
set nfet  sky130_fd_pr__nfet_01v8
set nlvt  sky130_fd_pr__nfet_01v8_lvt
set pnp   sky130_fd_pr__pnp_05v5_W3p40L3p40
set mim   sky130_fd_pr__cap_mim_m3_1

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc ongrid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [ongrid [expr {min($x1,$x2)}]]um [ongrid [expr {min($y1,$y2)}]]um \
        [ongrid [expr {max($x1,$x2)}]]um [ongrid [expr {max($y1,$y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc via1 {x y} { square via1 $x $y 0.32 }
proc via2 {x y} { square via2 $x $y 0.4 ; square metal3 $x $y 0.5 }
proc via3 {x y} { square via3 $x $y 0.4 ; square metal4 $x $y 0.5 }

# One definition per device size, placed by its origin.
array set defs {}
proc place {name device x y params} {
    global defs
    set key [list $device {*}$params]
    if {![info exists defs($key)]} {
        box 0um 0um 0um 0um
        magic::gencell sky130::$device ${name}_seed {*}$params
        select cell ${name}_seed
        set defs($key) [instance list celldef ${name}_seed]
        delete
    }
    box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    getcell $defs($key) child 0 0
    identify $name
}

proc label_net {name layer x y} {
    box [ongrid [expr {$x - 0.1}]]um [ongrid [expr {$y - 0.1}]]um \
        [ongrid [expr {$x + 0.1}]]um [ongrid [expr {$y + 0.1}]]um
    label $name c $layer
}

proc label_port {name layer x y} {
    label_net $name $layer $x $y
    port make
}

# ------------------------------------------------------------------------------
# Device lists
# ------------------------------------------------------------------------------

# Entries are: name model w l drain gate source. A name starting with dummy is
# a shorted dummy on the row's rail.
set finger_w [expr {double($input_w) / $input_nf}]
set input_row [list [list dummy_n0 $nlvt $finger_w $input_l VSS VSS VSS]]

# The second finger mirrors the first, so M2 and M2S share the centre and all
# four devices share one centroid.
for {set finger 0} {$finger < $input_nf} {incr finger} {
    set order [expr {$finger % 2 ? {M2S M2 M4 M3} : {M3 M4 M2 M2S}}]
    foreach device $order {
        switch $device {
            M2  { set terminals {VG  VG  VD} }
            M2S { set terminals {VGS VGS VSX} }
            M3  { set terminals {R   VG  C1} }
            M4  { set terminals {S   G4  C2} }
        }
        lappend input_row [list ${device}_$finger $nlvt $finger_w $input_l {*}$terminals]
    }
}
lappend input_row [list dummy_n1 $nlvt $finger_w $input_l VSS VSS VSS]
lappend input_row gap \
    [list MD1 $nlvt $dump_w $dump_l dump1 dump1 VSS] \
    [list MD2 $nlvt $dump_w $dump_l dump2 dump2 VSS] \
    gap \
    [list MR1 $nfet $reset_w $reset_l C1 QN VSS] \
    [list MR2 $nfet $reset_w $reset_l R  QN VSS] \
    [list MR3 $nfet $reset_w $reset_l C2 Q  VSS] \
    [list MR4 $nfet $reset_w $reset_l S  Q  VSS]

set cascode_row [list [list MP3 $pfet $sense_casc_w $sense_casc_l VG PC sense1]]
if {$sense_units > 1} {
    lappend cascode_row [list MP4 $pfet $sense_casc_w $sense_casc_l VG PC sense2]
}
lappend cascode_row \
    [list MP7  $pfet $charge_casc_w $charge_casc_l charge1 PC charge1_1] \
    [list MP11 $pfet $charge_casc_w $charge_casc_l charge2 PC charge2_1] \
    [list MP8  $pfet $charge_casc_w $charge_casc_l charge1 PC charge1_2] \
    [list MP12 $pfet $charge_casc_w $charge_casc_l charge2 PC charge2_2] \
    [list MS1  $plvt $steer_w $steer_l R     QN charge1] \
    [list MS2  $plvt $steer_w $steer_l dump1 Q  charge1] \
    [list MS3  $plvt $steer_w $steer_l S     Q  charge2] \
    [list MS4  $plvt $steer_w $steer_l dump2 QN charge2]

# Mirror units are placed symmetrically about the sense units.
set mirror_row [list \
    [list dummy_p0 $pfet $mirror_w $mirror_l VDD VDD VDD] \
    [list MP5 $pfet $mirror_w $mirror_l charge1_1 PB VDD] \
    [list MP9 $pfet $mirror_w $mirror_l charge2_1 PB VDD] \
    [list MP1 $pfet $mirror_w $mirror_l sense1 PB VDD]]
if {$sense_units > 1} {
    lappend mirror_row [list MP2 $pfet $mirror_w $mirror_l sense2 PB VDD]
}
lappend mirror_row \
    [list MP10 $pfet $mirror_w $mirror_l charge2_2 PB VDD] \
    [list MP6  $pfet $mirror_w $mirror_l charge1_2 PB VDD] \
    [list dummy_p1 $pfet $mirror_w $mirror_l VDD VDD VDD]

# ------------------------------------------------------------------------------
# Start
# ------------------------------------------------------------------------------

file mkdir build/layout
cd build/layout
drc off
cellname rename (UNNAMED) jonosc_core
load jonosc_core

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set ring_inner  [expr {$ring_width + 1.0}]
set row_x0      [expr {$ring_inner + 2.5}]

# Place devices left to right in a row, returning {name model w l d g s cx}.
proc row_layout {devices} {
    global row_x0 device_gap group_gap
    set x $row_x0
    set placed {}
    foreach entry $devices {
        if {$entry eq "gap"} {
            set x [expr {$x + $group_gap - $device_gap}]
            continue
        }
        set half [expr {[lindex $entry 3] / 2.0 + 0.47}]
        set cx [expr {$x + $half}]
        lappend placed [list {*}$entry $cx]
        set x [expr {$cx + $half + $device_gap}]
    }
    return [list $placed $x]
}

set widest 0
foreach row {input_row cascode_row mirror_row} {
    lassign [row_layout [set $row]] placed($row) row_right($row)
    set widest [expr {max($widest, $row_right($row))}]
}

proc max_width {placed} {
    set width 0
    foreach entry $placed { set width [expr {max($width, [lindex $entry 2])}] }
    return $width
}

proc nets_of {placed index} {
    set nets {}
    foreach entry $placed {
        if {[string match dummy* [lindex $entry 0]]} {
            if {$index == 4} { continue }
            set net [lindex $entry 6]
        } else {
            set net [lindex $entry $index]
        }
        if {$net ni $nets} { lappend nets $net }
    }
    return $nets
}

# Nets in the preferred order, then any left over. Shields survive only
# between two nets.
proc ordered {nets order} {
    set result {}
    foreach entry $order {
        if {$entry eq "-"} {
            if {[llength $result] && [lindex $result end] ne "-"} { lappend result - }
        } elseif {$entry in $nets} {
            lappend result $entry
        }
    }
    foreach net $nets {
        if {$net ni $result} { lappend result $net }
    }
    while {[lindex $result end] eq "-"} { set result [lrange $result 0 end-1] }
    return $result
}

# Bottom region: pnp array at left, capacitor array at right
set pnp_rows     [expr {($pnp_units + $pnp_columns - 1) / $pnp_columns}]
set pnp_x0       [expr {$ring_inner + 0.4}]
set pnp_y0       [expr {$ring_inner + 0.4}]
set pnp_top      [expr {$pnp_y0 + $pnp_rows * $pnp_pitch + 0.26}]
set pnp_right    [expr {$pnp_x0 + $pnp_columns * $pnp_pitch + 0.26}]

set cap_w        [expr {$cap_side + 1.86}]
set cap_h        [expr {$cap_side + 0.4}]
set cap_x0       [expr {$pnp_right + 3.0}]
set cap_y0       [expr {$ring_inner + 2.0}]
set cap_top      [expr {$cap_y0 + 2 * $cap_h + $cap_gap}]
set array_right  [expr {$cap_x0 + 2 * $cap_w + $cap_gap}]

# Common centroid A B / B A, with A on C1 and B on C2
set cap_nets {C2 C1 C1 C2}
for {set unit 0} {$unit < 4} {incr unit} {
    set column [expr {$unit % 2}]
    set line [expr {$unit / 2}]
    set cx [expr {$cap_x0 + $cap_w / 2.0 + $column * ($cap_w + $cap_gap)}]
    set cy [expr {$cap_y0 + $cap_h / 2.0 + $line * ($cap_h + $cap_gap)}]
    set cap_center($unit) [list $cx $cy]
    set plate_x([lindex $cap_nets $unit],$line) [expr {$cx - 0.73}]
    set plate_y($line) $cy
}

# Link band between the bottom region and the first channel
set link_vd      [expr {max($pnp_top, $cap_top) + 1.0}]
set link_c2      [expr {$link_vd + 1.0}]
set link_c1      [expr {$link_vd + 2.0}]
set link_low     [expr {$cap_y0 - 1.0}]

# Rows and channels from the bottom up
set sd_nets(input_row)    [nets_of $placed(input_row) 4]
lappend sd_nets(input_row) {*}[nets_of $placed(input_row) 6]
set sd_nets(input_row)    [lsort -unique $sd_nets(input_row)]
foreach row {cascode_row mirror_row} {
    set sd_nets($row) [lsort -unique [concat [nets_of $placed($row) 4] [nets_of $placed($row) 6]]]
}
foreach row {input_row cascode_row mirror_row} {
    set gate_nets($row) {}
    foreach entry $placed($row) {
        if {[string match dummy* [lindex $entry 0]]} { continue }
        if {[lindex $entry 5] ni $gate_nets($row)} { lappend gate_nets($row) [lindex $entry 5] }
    }
}

# VD stays bottom-most so its drop to the pnp array crosses no track.
set sd_nets(input_row)      [ordered $sd_nets(input_row) $input_sd_order]
set gate_nets(input_row)    [ordered $gate_nets(input_row) $input_gate_order]
set sd_nets(cascode_row)    [ordered $sd_nets(cascode_row) $cascode_sd_order]
if {[lindex $sd_nets(input_row) end] ne "VD"} { error "VD is not the bottom track" }

set y [expr {$link_c1 + 1.0}]
foreach row {input_row cascode_row mirror_row} {
    set count [llength $sd_nets($row)]
    set sd_top($row) [expr {$y + ($count - 1) * $track_pitch}]
    set row_y($row) [expr {$sd_top($row) + [max_width $placed($row)] / 2.0 + 1.6}]
    set gate_base($row) [expr {$row_y($row) + [max_width $placed($row)] / 2.0 + 0.9}]
    set count [llength $gate_nets($row)]
    set y [expr {$gate_base($row) + $count * $track_pitch + 0.8}]
    if {$row eq "input_row"} {
        set nwell_bottom [expr {$y - 0.3}]
        set y [expr {$y + 1.6}]
    }
}
set nwell_top    [expr {$y + 1.0}]
set ring_top     [expr {$nwell_top + 1.0}]
set trunk_x0     [expr {$widest + 2.5}]

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# Terminal pins per net: {x y channel kind}
array set pins {}
foreach row {input_row cascode_row mirror_row} {
    foreach entry $placed($row) {
        lassign $entry name model w l drain gate source cx
        set cy $row_y($row)
        # With one gate contact the generator shifts the channel below its origin.
        set shift [expr {[string match *pfet* $model] ? 0.18 : 0.155}]
        place $name $model $cx [expr {$cy + $shift}] [list w $w l $l nf 1 guard 0 botc 0]
        set strip [expr {$l / 2.0 + 0.145}]
        set bottom [expr {$cy - $w / 2.0}]
        if {[string match dummy* $name]} {
            # Gate bar and both strips are joined so the dummy is shorted.
            rect metal1 [expr {$cx - $strip - 0.115}] [expr {$cy + $w / 2.0 - 0.3}] \
                [expr {$cx + $strip + 0.115}] [expr {$cy + $w / 2.0 + 0.38}]
            lappend pins($source) [list [expr {$cx - $strip}] $bottom $row sd]
            continue
        }
        lappend pins($source) [list [expr {$cx - $strip}] $bottom $row sd]
        lappend pins($drain)  [list [expr {$cx + $strip}] $bottom $row sd]
        lappend pins($gate)   [list $cx [expr {$cy + $w / 2.0 + 0.25}] $row gate]
    }
}

# ------------------------------------------------------------------------------
# Tracks and stubs
# ------------------------------------------------------------------------------

proc track_y {row kind net} {
    global sd_nets gate_nets sd_top gate_base track_pitch
    if {$kind eq "sd"} {
        return [expr {$sd_top($row) - [lsearch $sd_nets($row) $net] * $track_pitch}]
    }
    return [expr {$gate_base($row) + [lsearch $gate_nets($row) $net] * $track_pitch}]
}

# Trunks join a net's tracks across channels.
set trunk_nets {}
foreach net [lsort [array names pins]] {
    set tracks {}
    foreach pin $pins($net) {
        set key "[lindex $pin 2] [lindex $pin 3]"
        if {$key ni $tracks} { lappend tracks $key }
    }
    set net_tracks($net) $tracks
    if {[llength $tracks] > 1} { lappend trunk_nets $net }
}

# Local trunks
set local_x0 [expr {$row_right(input_row) + 1.0}]
set index 0
foreach net $local_trunks {
    set trunk_x($net) [expr {$local_x0 + $index * $trunk_pitch}]
    incr index
}
set local_right [expr {$local_x0 + $index * $trunk_pitch}]

# Capacitor trunks
set trunk_x(C2) $plate_x(C2,1)
set trunk_x(C1) [expr {$array_right + 1.5}]
if {$trunk_x(C2) - 1.0 < $local_right} { error "C2 trunk reaches the local trunks" }

# Far trunks
set far_nets [ordered [lsearch -all -inline -not -regexp $trunk_nets {^(R|S)$}] $far_trunk_order]
set index 0
foreach net $far_nets {
    set trunk_x($net) [expr {$trunk_x0 + $index * $trunk_pitch}]
    incr index
}
set ring_right [expr {$trunk_x0 + $index * $trunk_pitch + 1.0}]
if {$trunk_x(C1) + 1.0 > $trunk_x0} {
    error "capacitor array reaches the trunks"
}
set trunk_nets [concat $local_trunks C1 C2 $far_nets]

foreach net [array names pins] {
    foreach key $net_tracks($net) {
        lassign $key row kind
        set ty [track_y $row $kind $net]
        set xs {}
        foreach pin $pins($net) {
            lassign $pin px py prow pkind
            if {$prow ne $row || $pkind ne $kind} { continue }
            lappend xs $px
            if {$kind eq "sd"} {
                vwire metal1 $px $ty [expr {$py + 0.1}] $stub_width
            } else {
                vwire metal1 $px $py $ty 0.26
            }
            via1 $px $ty
        }
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
        if {[info exists trunk_x($net)]} {
            set right [expr {$trunk_x($net) + 0.2}]
            via2 $trunk_x($net) $ty
        }
        if {$net eq "VSS"} { set left [expr {$ring_width / 2.0}]; via1 $left $ty }
        if {$net eq "VDD"} { set left [expr {$row_x0 - 1.5}] }
        if {$net eq "VD"}  { set left [expr {min($left, $pnp_x0 + 3.0)}] }
        hwire metal2 $left $right $ty $track_width
        set track_at($net,$row,$kind) [list $left $right $ty]
    }
}

# The VSS trunk between R and S spans both.
foreach net $trunk_nets {
    set ys {}
    foreach key $net_tracks($net) { lappend ys [track_y {*}$key $net] }
    if {$net eq "VSS"} {
        foreach other {R S} {
            foreach key $net_tracks($other) { lappend ys [track_y {*}$key $other] }
        }
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {$net eq "VSS"} { set low [track_y {*}[lindex $net_tracks(VSS) 0] VSS] }
    if {$net eq "C1"} { set low $link_low ; via3 $trunk_x($net) $link_c1 }
    if {$net eq "C2"} { set low $link_c2 ; via3 $trunk_x($net) $low }
    vwire metal3 $trunk_x($net) [expr {$low - 0.25}] [expr {$high + 0.25}] $trunk_width
}

# Shield tracks run from the ring to the farther end of their neighbours.
foreach {row kind} {input_row sd input_row gate cascode_row sd} {
    set nets [expr {$kind eq "sd" ? $sd_nets($row) : $gate_nets($row)}]
    for {set index 0} {$index < [llength $nets]} {incr index} {
        if {[lindex $nets $index] ne "-"} { continue }
        set right 0
        foreach neighbour [list [lindex $nets $index-1] [lindex $nets $index+1]] {
            set right [expr {max($right, [lindex $track_at($neighbour,$row,$kind) 1])}]
        }
        if {$kind eq "sd"} {
            set ty [expr {$sd_top($row) - $index * $track_pitch}]
        } else {
            set ty [expr {$gate_base($row) + $index * $track_pitch}]
        }
        hwire metal2 [expr {$ring_width / 2.0}] [expr {$right + 0.3}] $ty $track_width
        via1 [expr {$ring_width / 2.0}] $ty
    }
}

# ------------------------------------------------------------------------------
# Wells and taps
# ------------------------------------------------------------------------------

set nwell_left  [expr {$row_x0 - 2.0}]
set nwell_right [expr {$widest + 0.8}]
rect nwell $nwell_left $nwell_bottom $nwell_right $nwell_top

proc tap_ring {diff contact x1 y1 x2 y2 metal} {
    foreach side [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] \
                       [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]] {
        lassign $side ax ay bx by
        rect $diff    [expr {$ax - 0.3}]  [expr {$ay - 0.3}]  [expr {$bx + 0.3}]  [expr {$by + 0.3}]
        rect locali   [expr {$ax - 0.23}] [expr {$ay - 0.23}] [expr {$bx + 0.23}] [expr {$by + 0.23}]
        rect $contact [expr {$ax - 0.13}] [expr {$ay - 0.13}] [expr {$bx + 0.13}] [expr {$by + 0.13}]
        if {$metal} {
            rect metal1 [expr {$ax - 0.23}] [expr {$ay - 0.23}] [expr {$bx + 0.23}] [expr {$by + 0.23}]
            rect mcon   [expr {$ax - 0.13}] [expr {$ay - 0.13}] [expr {$bx + 0.13}] [expr {$by + 0.13}]
        }
    }
}

# The n-tap ring carries no metal, so stubs and tracks may cross it.
set ntap_left [expr {$nwell_left + 0.5}]
tap_ring nsd nsc $ntap_left [expr {$nwell_bottom + 0.5}] \
    [expr {$nwell_right - 0.5}] [expr {$nwell_top - 0.5}] 0
lassign $track_at(VDD,mirror_row,sd) left right ty
square mcon $ntap_left [expr {$ty - 0.45}] 0.26
rect metal1 [expr {$ntap_left - 0.2}] [expr {$ty - 0.68}] [expr {$ntap_left + 0.2}] [expr {$ty + 0.2}]
via1 $ntap_left $ty

set half_ring [expr {$ring_width / 2.0}]
tap_ring psd psc $half_ring $half_ring $ring_right $ring_top 1

# Extra p-tap under the input row keeps every n-diffusion within 15 um of a tap.
set tap_y [expr {$row_y(input_row) - [max_width $placed(input_row)] / 2.0 - 0.8}]
set tap_right [lindex [lindex $placed(input_row) end] end]
rect psd    $half_ring [expr {$tap_y - 0.3}]  [expr {$tap_right + 1.0}] [expr {$tap_y + 0.3}]
rect locali $half_ring [expr {$tap_y - 0.23}] [expr {$tap_right + 1.0}] [expr {$tap_y + 0.23}]
rect psc    $half_ring [expr {$tap_y - 0.13}] [expr {$tap_right + 0.9}] [expr {$tap_y + 0.13}]

# Extra n-tap under the cascode row, since the shield tracks push it past 15 um
# from the ring.
set tap_y [expr {$sd_top(cascode_row) + 0.8}]
set tap_right [expr {$row_right(cascode_row) + 1.0}]
rect nsd    $ntap_left [expr {$tap_y - 0.3}]  $tap_right [expr {$tap_y + 0.3}]
rect locali $ntap_left [expr {$tap_y - 0.23}] $tap_right [expr {$tap_y + 0.23}]
rect nsc    $ntap_left [expr {$tap_y - 0.13}] [expr {$tap_right - 0.1}] [expr {$tap_y + 0.13}]

# ------------------------------------------------------------------------------
# Diode array
# ------------------------------------------------------------------------------

for {set unit 0} {$unit < $pnp_units} {incr unit} {
    set x [expr {$pnp_x0 + ($unit % $pnp_columns) * $pnp_pitch}]
    set y [expr {$pnp_y0 + ($unit / $pnp_columns) * $pnp_pitch}]
    place Q[expr {$unit + 1}] $pnp $x $y {}
    # Base ring to collector ring, both on VSS
    rect locali [expr {$x + 0.4}] [expr {$y + 3.0}] [expr {$x + 1.1}] [expr {$y + 3.7}]
    via1 [expr {$x + 3.35}] [expr {$y + 3.35}]
    square metal2 [expr {$x + 3.35}] [expr {$y + 3.35}] 2.4
}
rect metal2 [expr {$pnp_x0 + 2.15}] [expr {$pnp_y0 + 2.15}] \
    [expr {$pnp_x0 + ($pnp_columns - 1) * $pnp_pitch + 4.55}] \
    [expr {$pnp_y0 + ($pnp_rows - 1) * $pnp_pitch + 4.55}]
lassign $track_at(VD,input_row,sd) left right ty
vwire metal2 [expr {$pnp_x0 + 3.35}] [expr {$pnp_y0 + 3.35}] $ty 0.6
rect locali [expr {$half_ring}] [expr {$pnp_y0 + 3.0}] [expr {$pnp_x0 + 0.4}] [expr {$pnp_y0 + 3.7}]
rect locali [expr {$pnp_x0 + 3.0}] [expr {$half_ring}] [expr {$pnp_x0 + 3.7}] [expr {$pnp_y0 + 0.4}]

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

for {set unit 0} {$unit < 4} {incr unit} {
    place C[expr {$unit + 1}] $mim {*}$cap_center($unit) [list w $cap_side l $cap_side]
}
set half_plate [expr {$cap_side / 2.0 - 0.2}]

# Bottom plates joined across the gaps
rect metal3 [expr {$cap_x0 + $cap_w}] $cap_y0 [expr {$cap_x0 + $cap_w + $cap_gap}] $cap_top
rect metal3 $cap_x0 [expr {$cap_y0 + $cap_h}] $array_right [expr {$cap_y0 + $cap_h + $cap_gap}]

# C2 plates through the gap between the two lines
set gap_y [expr {$cap_y0 + $cap_h + $cap_gap / 2.0}]
hwire metal4 $plate_x(C2,0) $plate_x(C2,1) $gap_y 0.6
vwire metal4 $plate_x(C2,0) [expr {$plate_y(0) + $half_plate}] $gap_y 1.0
vwire metal4 $plate_x(C2,1) [expr {$plate_y(1) - $half_plate}] $gap_y 1.0

# C1 reaches its lower plate from below, clear of the C2 wire
hwire metal4 $plate_x(C1,1) $trunk_x(C1) $link_c1 0.5
vwire metal4 $plate_x(C1,1) [expr {$plate_y(1) + $half_plate}] $link_c1 1.0
hwire metal4 $plate_x(C1,0) $trunk_x(C1) $link_low 0.5
vwire metal4 $plate_x(C1,0) $link_low [expr {$plate_y(0) - $half_plate}] 1.0
via3 $trunk_x(C1) $link_low

# C2 rises from its upper plate into its own trunk
vwire metal4 $plate_x(C2,1) [expr {$plate_y(1) + $half_plate}] $link_c2 1.0

# Bottom plates to the guard ring
foreach x [list [expr {$cap_x0 + 4.0}] [expr {$array_right - 4.0}]] {
    vwire metal3 $x $half_ring $cap_y0 1.0
    via2 $x $half_ring
    via1 [expr {$x + 0.8}] $half_ring
    hwire metal2 $x [expr {$x + 0.8}] $half_ring 0.5
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set port_order {VDD VSS PB PC Q QN R S VD VG C1 C2 G4 VGS VSX}
foreach net $port_order {
    if {$net eq "VSS"} {
        label_port VSS metal1 $half_ring [expr {$ring_top / 2.0}]
    } elseif {[info exists trunk_x($net)]} {
        label_port $net metal3 $trunk_x($net) [track_y {*}[lindex $net_tracks($net) 0] $net]
    } else {
        set key [lindex $net_tracks($net) 0]
        lassign $track_at($net,[lindex $key 0],[lindex $key 1]) left right ty
        label_port $net metal2 [expr {($left + $right) / 2.0}] $ty
    }
}

# Sense node labels
# The sense mirror's drains are labelled, not made ports, so the extracted
# netlist keeps their names for the headroom measurement.
foreach net {sense1 sense2} {
    if {![info exists trunk_x($net)]} { continue }
    label_net $net metal3 $trunk_x($net) [track_y {*}[lindex $net_tracks($net) 0] $net]
}

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

save jonosc_core
writeall force
gds write jonosc_core.gds
quit -noprompt
