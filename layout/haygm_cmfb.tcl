# haygm_cmfb layout

# Sense resistors (XRP, XRN), each a chain of straight segments
set sense_w 0.5
set sense_l 116
set sense_segments 5

# Sense bypass caps (XCFP, XCFN)
set bypass_w 14
set bypass_l 14

# Error pair (XN1, XN2), two fingers a side
set pair_w 6
set pair_l 1

# Tail (XT1)
set tail_w 16
set tail_l 1
set tail_nf 4

# Diode loads (XP1, XP2), two units of two fingers a side
set load_w 26
set load_l 1.25

# Wiring pitches
set track_pitch 0.6
set trunk_pitch 0.7
set unit_gap 0.4

cellname create haygm_cmfb
load haygm_cmfb
tech unlock *
snap internal

# Draw one rectangle on one layer
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Drop a single-cut via between two adjacent metals at (x, y)
proc via {layer x y} {
    set bottom [dict get {via1 m1 via2 m2 via3 m3 via4 m4} $layer]
    set top [dict get {via1 m2 via2 m3 via3 m4 via4 m5} $layer]
    # Stretch the Metal4 pad to its minimum area
    set reach [expr {$layer in {via3 via4} ? 0.25 : 0.15}]
    rect $bottom [expr {$x - 0.15}] [expr {$y - $reach}] [expr {$x + 0.15}] [expr {$y + $reach}]
    rect $top [expr {$x - 0.15}] [expr {$y - $reach}] [expr {$x + 0.15}] [expr {$y + $reach}]
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Place a kit MOS device with its lower left corner at (x, y)
proc mos {type name x y w l nf} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf m 1 guard 0 \
        conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0
}

# Locate stripes and gates from the generator geometry
# Stripes are 0.26 um of Metal1 on a finger pitch of l + 0.38 um. The PMOS
# generator adds 0.31 um of NWell on each side of its bounding box.
proc finger_pitch {l} { return [expr {$l + 0.38}] }
proc stripe_x {type x l i} {
    set offset [expr {$type eq "pmos" ? 0.31 : 0.0}]
    return [expr {$x + $offset + $i * [finger_pitch $l] + 0.15}]
}
proc gate_x {type x l k} {
    set offset [expr {$type eq "pmos" ? 0.31 : 0.0}]
    return [expr {$x + $offset + 0.34 + $l / 2.0 + $k * [finger_pitch $l]}]
}
proc unit_width {type l nf} {
    set offset [expr {$type eq "pmos" ? 0.62 : 0.0}]
    return [expr {$nf * [finger_pitch $l] + 0.3 + $offset}]
}

# Give each net one vertical Metal3 trunk, left of the devices
set trunk_nets {vss outp outn sense vref vbn cmc drain2 cs vdd}
set trunk_left [expr {(2 * $sense_segments + 1) * ($sense_w + 0.48) + $sense_w + 1.2}]
set index 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {$trunk_left + $index * $trunk_pitch}]
    set trunk_low($net) 1e9
    set trunk_high($net) -1e9
    incr index
}
set device_left [expr {$trunk_left + [llength $trunk_nets] * $trunk_pitch + 0.6}]

# Run a Metal2 track from x to the net's trunk and tie it there
proc to_trunk {net x y} {
    global trunk_x trunk_low trunk_high
    set xt $trunk_x($net)
    rect m2 [expr {min($x, $xt) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $xt) + 0.15}] [expr {$y + 0.15}]
    via via2 $xt $y
    set trunk_low($net) [expr {min($trunk_low($net), $y)}]
    set trunk_high($net) [expr {max($trunk_high($net), $y)}]
}

# Tie a stripe or gate pad to a Metal2 track at height y
proc tap {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    via via1 $x $y
}

# Draw a substrate tie strip
proc ptap_strip {x1 x2 y} {
    rect psd $x1 $y $x2 [expr {$y + 0.3}]
    rect m1 $x1 [expr {$y + 0.02}] $x2 [expr {$y + 0.28}]
    rect psc [expr {$x1 + 0.07}] [expr {$y + 0.07}] [expr {$x2 - 0.07}] [expr {$y + 0.23}]
}

# Place the sense resistor array
# Segments alternate P and N with a dummy at each end. Each dummy has both
# ends on vss, so LVS drops it as a shorted device and the schematic needs none.
puts "haygm_cmfb: sense resistors"
set segments [expr {2 * $sense_segments + 2}]
box values 0 0 0 0
magic::gencell sg13g2::rppd xsense w $sense_w l $sense_l m 1 nx $segments \
    guard 0 bar 0 snake 0 vias 0 doports 0
set res_pitch [expr {$sense_w + 0.48}]
set res_top [expr {$sense_l + 0.86}]
set pad_bottom 0.19
set pad_top [expr {$sense_l + 0.67}]

# Stack the tracks above and below the array
set top_link_p [expr {$res_top + 0.6}]
set top_link_n [expr {$top_link_p + $track_pitch}]
set top_vss [expr {$top_link_n + $track_pitch}]
set bottom_link_p -0.6
set bottom_link_n [expr {$bottom_link_p - $track_pitch}]
set bottom_outp [expr {$bottom_link_n - $track_pitch}]
set bottom_outn [expr {$bottom_outp - $track_pitch}]
set bottom_vss [expr {$bottom_outn - $track_pitch}]

# Draw a stub from a resistor end to a track
proc res_stub {k end y} {
    global res_pitch sense_w pad_bottom pad_top
    set x [expr {$k * $res_pitch + $sense_w / 2.0}]
    set pad [expr {$end eq "top" ? $pad_top : $pad_bottom}]
    rect m1 [expr {$x - 0.15}] [expr {min($pad, $y) - 0.15}] [expr {$x + 0.15}] [expr {max($pad, $y) + 0.15}]
    via via1 $x $y
    return $x
}

# Chain each resistor's segments, up through the even ones and down through the odd ones
foreach {side first} {p 1 n 2} {
    set top_track [set top_link_$side]
    set bottom_track [set bottom_link_$side]
    for {set j 0} {$j < $sense_segments - 1} {incr j} {
        set k [expr {$first + 2 * $j}]
        if {$j % 2 == 0} {
            set x1 [res_stub $k top $top_track]
            set x2 [res_stub [expr {$k + 2}] top $top_track]
            rect m2 [expr {$x1 - 0.15}] [expr {$top_track - 0.15}] [expr {$x2 + 0.15}] [expr {$top_track + 0.15}]
        } else {
            set x1 [res_stub $k bottom $bottom_track]
            set x2 [res_stub [expr {$k + 2}] bottom $bottom_track]
            rect m2 [expr {$x1 - 0.15}] [expr {$bottom_track - 0.15}] [expr {$x2 + 0.15}] [expr {$bottom_track + 0.15}]
        }
    }
}

# Bring the chain ends out to their trunks
to_trunk outp [res_stub 1 bottom $bottom_outp] $bottom_outp
to_trunk outn [res_stub 2 bottom $bottom_outn] $bottom_outn
set last [expr {2 * $sense_segments - 1}]
if {$sense_segments % 2 == 1} {
    res_stub [expr {$last + 1}] top $top_link_p
    to_trunk sense [res_stub $last top $top_link_p] $top_link_p
} else {
    res_stub [expr {$last + 1}] bottom $bottom_link_p
    to_trunk sense [res_stub $last bottom $bottom_link_p] $bottom_link_p
}

# Tie both dummies to vss at both ends
foreach k [list 0 [expr {$segments - 1}]] {
    res_stub $k top $top_vss
    res_stub $k bottom $bottom_vss
}
to_trunk vss 0 $top_vss
to_trunk vss 0 $bottom_vss

# Stack the bypass caps and join their bottom plates on Metal5
puts "haygm_cmfb: bypass caps"
set cap_size [expr {$bypass_w + 1.2}]
set cap_gap 1.0
box values [format %.3fum $device_left] 0 [format %.3fum $device_left] 0
magic::gencell sg13g2::cap_cmim xcfp w $bypass_w l $bypass_l m 1 doports 0
set cap_upper [expr {$cap_size + $cap_gap}]
box values [format %.3fum $device_left] [format %.3fum $cap_upper] [format %.3fum $device_left] [format %.3fum $cap_upper]
magic::gencell sg13g2::cap_cmim xcfn w $bypass_w l $bypass_l m 1 doports 0
rect m5 $device_left $cap_size [expr {$device_left + $cap_size}] $cap_upper

# Take sense from the joined bottom plates on a Metal5 tab
set tab_y [expr {$cap_size + $cap_gap / 2.0}]
set xs $trunk_x(sense)
rect m5 [expr {$xs - 0.3}] [expr {$tab_y - 0.3}] $device_left [expr {$tab_y + 0.3}]
via via4 $xs $tab_y
via via3 $xs $tab_y
set trunk_low(sense) [expr {min($trunk_low(sense), $tab_y)}]

# Take each top plate out on TopMetal1 to its trunk
# TopMetal1 needs 1.64 um of width and TopVia1 0.62 um of Metal5 around it.
foreach {net y0} [list outp 0 outn $cap_upper] {
    set yc [expr {$y0 + $cap_size / 2.0}]
    set xt $trunk_x($net)
    rect m6 [expr {$xt - 0.82}] [expr {$yc - 0.82}] [expr {$device_left + 1.6}] [expr {$yc + 0.82}]
    rect m5 [expr {$xt - 0.41}] [expr {$yc - 0.41}] [expr {$xt + 0.41}] [expr {$yc + 0.41}]
    rect via5 [expr {$xt - 0.32}] [expr {$yc - 0.32}] [expr {$xt + 0.32}] [expr {$yc + 0.32}]
    via via4 $xt $yc
    via via3 $xt $yc
    set trunk_high($net) [expr {max($trunk_high($net), $yc)}]
}

# Place the tail row
puts "haygm_cmfb: tail, error pair and loads"
set pair_span [expr {6 * [unit_width nmos $pair_l 1] + 5 * $unit_gap}]
set strip_right [expr {$device_left + max($pair_span, [unit_width nmos $tail_l $tail_nf]) + 0.5}]
set tail_bottom [expr {2 * $cap_size + $cap_gap + 2.0}]
ptap_strip [expr {$device_left - 0.5}] $strip_right $tail_bottom
tap $device_left [expr {$tail_bottom + 0.15}]
to_trunk vss $device_left [expr {$tail_bottom + 0.15}]
set tail_y [expr {$tail_bottom + 1.2}]
set tail_finger [expr {$tail_w / double($tail_nf)}]
mos nmos xt1 $device_left $tail_y $tail_finger $tail_l $tail_nf
set cs_track [expr {$tail_y + 0.75}]
set vss_track [expr {$cs_track + $track_pitch}]
for {set i 0} {$i <= $tail_nf} {incr i} {
    set x [stripe_x nmos $device_left $tail_l $i]
    if {$i % 2 == 0} { tap $x $cs_track } else { tap $x $vss_track }
}
to_trunk cs [stripe_x nmos $device_left $tail_l $tail_nf] $cs_track
to_trunk vss [stripe_x nmos $device_left $tail_l $tail_nf] $vss_track
set gate_y [expr {$tail_y + $tail_finger + 0.72}]
for {set k 0} {$k < $tail_nf} {incr k} {
    set x [gate_x nmos $device_left $tail_l $k]
    rect m1 [expr {$x - 0.2}] [expr {$gate_y - 0.2}] [expr {$x + 0.2}] [expr {$gate_y + 0.15}]
    via via1 $x $gate_y
}
to_trunk vbn [gate_x nmos $device_left $tail_l [expr {$tail_nf - 1}]] $gate_y

# Place the error pair row, dummy A B B A dummy
# A is XN1 (vref), B is XN2 (sense). A takes its gates from the top pads and
# B from the bottom ones. The dummies are shorted to vss and dropped by LVS.
set pair_bottom [expr {$tail_y + $tail_finger + 1.6}]
ptap_strip [expr {$device_left - 0.5}] $strip_right $pair_bottom
tap $device_left [expr {$pair_bottom + 0.15}]
to_trunk vss $device_left [expr {$pair_bottom + 0.15}]
set pair_y [expr {$pair_bottom + 1.6}]
set pair_finger [expr {$pair_w / 2.0}]
set pair_cs [expr {$pair_y + 0.75}]
set pair_cmc [expr {$pair_cs + $track_pitch}]
set pair_drain2 [expr {$pair_cmc + $track_pitch}]
set pair_top_gate [expr {$pair_y + $pair_finger + 0.72}]
set pair_bottom_gate [expr {$pair_y + 0.02}]
set width [unit_width nmos $pair_l 1]
set x $device_left
set index 0
foreach {role drain} {dummy vss A cmc B drain2 B drain2 A cmc dummy vss} {
    mos nmos xpair$index $x $pair_y $pair_finger $pair_l 1
    set left [stripe_x nmos $x $pair_l 0]
    set right [stripe_x nmos $x $pair_l 1]
    set gate [gate_x nmos $x $pair_l 0]
    if {$role eq "dummy"} {
        rect m1 [expr {$left - 0.13}] $pair_bottom [expr {$right + 0.13}] [expr {$pair_y + 0.6}]
    } else {
        # Keep the sources toward the center of the row
        if {$index < 3} { set source $right; set drain_x $left } else { set source $left; set drain_x $right }
        tap $source $pair_cs
        tap $drain_x [set pair_$drain]
        if {$role eq "A"} {
            rect m1 [expr {$gate - 0.2}] [expr {$pair_top_gate - 0.2}] [expr {$gate + 0.2}] [expr {$pair_top_gate + 0.15}]
            via via1 $gate $pair_top_gate
        } else {
            rect m1 [expr {$gate - 0.2}] [expr {$pair_bottom_gate - 0.15}] [expr {$gate + 0.2}] [expr {$pair_bottom_gate + 0.2}]
            via via1 $gate $pair_bottom_gate
        }
    }
    set x [expr {$x + $width + $unit_gap}]
    incr index
}
set pair_right [expr {$x - $unit_gap}]
to_trunk cs $pair_right $pair_cs
to_trunk cmc $pair_right $pair_cmc
to_trunk drain2 $pair_right $pair_drain2
to_trunk vref $pair_right $pair_top_gate
to_trunk sense $pair_right $pair_bottom_gate

# Place the diode load row, dummy A B B A dummy, in one NWell
# A is XP1 (cmc), B is XP2 (drain2). The dummies are shorted to vdd.
set load_y [expr {$pair_y + $pair_finger + 3.0}]
set load_finger [expr {$load_w / 4.0}]
set load_vdd [expr {$load_y + 0.75}]
set load_cmc [expr {$load_vdd + $track_pitch}]
set load_drain2 [expr {$load_cmc + $track_pitch}]
set load_top_gate [expr {$load_y + $load_finger + 0.72}]
set load_bottom_gate [expr {$load_y + 0.02}]
set ntap_y [expr {$load_top_gate + 1.2}]
set x $device_left
set index 0
foreach {role nf} {dummy 1 A 2 B 2 B 2 A 2 dummy 1} {
    mos pmos xload$index $x $load_y $load_finger $load_l $nf
    set first [stripe_x pmos $x $load_l 0]
    set last [stripe_x pmos $x $load_l $nf]
    if {$role eq "dummy"} {
        rect m1 [expr {$first - 0.13}] [expr {$load_y + $load_finger}] [expr {$last + 0.13}] [expr {$ntap_y + 0.3}]
    } else {
        set net [expr {$role eq "A" ? "cmc" : "drain2"}]
        tap $first [set load_$net]
        tap [stripe_x pmos $x $load_l 1] $load_vdd
        tap $last [set load_$net]
        for {set k 0} {$k < $nf} {incr k} {
            set gate [gate_x pmos $x $load_l $k]
            if {$role eq "A"} {
                rect m1 [expr {$gate - 0.2}] [expr {$load_top_gate - 0.2}] [expr {$gate + 0.2}] [expr {$load_top_gate + 0.15}]
                via via1 $gate $load_top_gate
            } else {
                rect m1 [expr {$gate - 0.2}] [expr {$load_bottom_gate - 0.15}] [expr {$gate + 0.2}] [expr {$load_bottom_gate + 0.2}]
                via via1 $gate $load_bottom_gate
            }
        }
    }
    set x [expr {$x + [unit_width pmos $load_l $nf] + $unit_gap}]
    incr index
}
set load_right [expr {$x - $unit_gap}]
to_trunk vdd $load_right $load_vdd
to_trunk cmc $load_right $load_cmc
to_trunk drain2 $load_right $load_drain2
to_trunk cmc $load_right $load_top_gate
to_trunk drain2 $load_right $load_bottom_gate

# Tie the NWell along the top of the load row
rect nwell [expr {$device_left - 0.3}] [expr {$load_y - 0.3}] [expr {$load_right + 0.3}] [expr {$ntap_y + 1.3}]
rect nsd $device_left $ntap_y $load_right [expr {$ntap_y + 1.0}]
rect m1 $device_left [expr {$ntap_y + 0.02}] $load_right [expr {$ntap_y + 0.98}]
rect nsc [expr {$device_left + 0.07}] [expr {$ntap_y + 0.07}] [expr {$load_right - 0.07}] [expr {$ntap_y + 0.93}]
tap $load_right [expr {$ntap_y + 0.5}]
to_trunk vdd $load_right [expr {$ntap_y + 0.5}]

# Draw the trunks and label the ports
foreach net $trunk_nets {
    set xt $trunk_x($net)
    rect m3 [expr {$xt - 0.15}] [expr {$trunk_low($net) - 0.3}] [expr {$xt + 0.15}] [expr {$trunk_high($net) + 0.3}]
}
set port_index 1
foreach net {outp outn vref cmc vbn vdd vss} {
    set xt $trunk_x($net)
    set yl $trunk_low($net)
    box values [format %.3fum [expr {$xt - 0.15}]] [format %.3fum [expr {$yl - 0.15}]] \
        [format %.3fum [expr {$xt + 0.15}]] [format %.3fum [expr {$yl + 0.15}]]
    label $net c metal3
    port make $port_index
    incr port_index
}

# Write the GDS
select top cell
puts "haygm_cmfb: [box width] x [box height]"
file mkdir build/layout
gds write build/layout/haygm_cmfb.gds
puts "haygm_cmfb: wrote build/layout/haygm_cmfb.gds"
quit -noprompt
