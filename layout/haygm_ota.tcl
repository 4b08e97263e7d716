# haygm_ota layout

# Input pair bottom devices (XM1, XM2)
set input_w 8
set input_l 0.5
set input_nf 4

# Input pair top devices (XM1C, XM2C)
set upper_w 98
set upper_l 0.8
set upper_nf 4

# Triode pair (XM3, XM4)
set triode_w 1.75
set triode_l 0.5

# Tails (XT1, XT2)
set tail_w 56
set tail_l 1
set tail_nf 14

# Fixed loads (XLP, XLN), split over several rows
set load_w 624
set load_l 5
set load_nf 78
set load_rows 6

# CMFB share of the load (XCP, XCN)
set share_w 26
set share_l 1.25
set share_nf 4

# Wiring pitches
set track_pitch 0.6
set trunk_pitch 0.7
set unit_gap 0.4

cellname create haygm_ota
load haygm_ota
tech unlock *
snap internal

# Draw one rectangle on one layer
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Drop a single-cut via between two adjacent metals at (x, y)
proc via {layer x y} {
    set bottom [dict get {via1 m1 via2 m2} $layer]
    set top [dict get {via1 m2 via2 m3} $layer]
    rect $bottom [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $top [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Place a kit MOS device with its lower left corner at (x, y)
# With topc 0 the gates are contacted at the bottom only, and the stripes
# can run up past the poly to tracks above the row.
proc mos {type name x y w l nf {topc 1}} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf m 1 guard 0 \
        conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0 topc $topc botc 1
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
# The two sides mirror about vdd, which keeps outp and outn apart.
set trunk_nets {vbn vss s1 inp d1 outn vdd outp d2 inn s2 vbp cmc}
set index 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {0.5 + $index * $trunk_pitch}]
    set trunk_low($net) 1e9
    set trunk_high($net) -1e9
    incr index
}
set device_left [expr {0.5 + [llength $trunk_nets] * $trunk_pitch + 0.6}]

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

# Run a Metal1 stub from y1 to a Metal2 track at y2
proc stub {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.15}]
    via via1 $x $y2
}

# Tie gate k of a device to a Metal2 track on its top or bottom pads
proc gate_tap {type x y w l k side} {
    set xg [gate_x $type $x $l $k]
    if {$side eq "top"} {
        set yg [expr {$y + $w + 0.72}]
        rect m1 [expr {$xg - 0.2}] [expr {$yg - 0.2}] [expr {$xg + 0.2}] [expr {$yg + 0.15}]
    } else {
        set yg [expr {$y + 0.02}]
        rect m1 [expr {$xg - 0.2}] [expr {$yg - 0.15}] [expr {$xg + 0.2}] [expr {$yg + 0.2}]
    }
    via via1 $xg $yg
    return $yg
}

# Draw a substrate tie strip and tie it to vss
proc ptap_strip {x1 x2 y} {
    rect psd $x1 $y $x2 [expr {$y + 0.3}]
    rect m1 $x1 [expr {$y + 0.02}] $x2 [expr {$y + 0.28}]
    rect psc [expr {$x1 + 0.07}] [expr {$y + 0.07}] [expr {$x2 - 0.07}] [expr {$y + 0.23}]
    tap [expr {$x1 + 0.5}] [expr {$y + 0.15}]
    to_trunk vss [expr {$x1 + 0.5}] [expr {$y + 0.15}]
}

# Draw an NWell tie strip, 1 um tall for NBL.a, and tie it to vdd
proc ntap_strip {x1 x2 y} {
    rect nsd $x1 $y $x2 [expr {$y + 1.0}]
    rect m1 $x1 [expr {$y + 0.02}] $x2 [expr {$y + 0.98}]
    rect nsc [expr {$x1 + 0.07}] [expr {$y + 0.07}] [expr {$x2 - 0.07}] [expr {$y + 0.93}]
    tap [expr {$x1 + 0.5}] [expr {$y + 0.5}]
    to_trunk vdd [expr {$x1 + 0.5}] [expr {$y + 0.5}]
}

# Short a dummy's gate, source and drain together in Metal1 from y1 to y2
# LVS drops a dummy whose source and drain are shorted, so the schematic needs none.
proc dummy {type x l y1 y2} {
    rect m1 [expr {[stripe_x $type $x $l 0] - 0.13}] $y1 [expr {[stripe_x $type $x $l 1] + 0.13}] $y2
}

# Split a drain-alternating row into its two devices
# Drain stripes 0, 2, 4 and so on go to the two nets in turn, starting with
# first, so the fingers of the two devices interleave in pairs.
proc alternate_drains {type x y l nf first second tracks} {
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [stripe_x $type $x $l $i]
        if {$i % 2 == 1} {
            tap $xs [dict get $tracks source]
        } elseif {($i / 2) % 2 == 0} {
            tap $xs [dict get $tracks $first]
        } else {
            tap $xs [dict get $tracks $second]
        }
    }
}

# Size the NMOS rows
set tail_finger [expr {$tail_w / double($tail_nf)}]
set tail_row_nf [expr {2 * $tail_nf}]
set input_finger [expr {$input_w / double($input_nf)}]
set upper_finger [expr {$upper_w / double($upper_nf)}]
set tail_span [expr {[unit_width nmos $tail_l $tail_row_nf] + 2 * ([unit_width nmos $tail_l 1] + $unit_gap)}]
set input_span [expr {4 * [unit_width nmos $input_l [expr {$input_nf / 2}]] + 2 * [unit_width nmos $input_l 1] + 5 * $unit_gap}]
set upper_span [expr {4 * [unit_width nmos $upper_l [expr {$upper_nf / 2}]] + 2 * [unit_width nmos $upper_l 1] + 5 * $unit_gap}]
set strip_left [expr {$device_left - 0.5}]
set strip_right [expr {$device_left + max($tail_span, $input_span, $upper_span) + 0.5}]

# Split each triode device into two units of 10 nm steps
# Each device gets one unit of each size, so it keeps its exact width. The
# larger units sit left of center on both sides, to keep the centroids together.
set triode_large [expr {ceil($triode_w / 2.0 * 100 - 1e-6) / 100.0}]
set triode_small [expr {$triode_w - $triode_large}]

# Place the tail row, dummy, both tails with drains interleaved, dummy
puts "haygm_ota: tails"
ptap_strip $strip_left $strip_right 0
set tail_y 1.2
set tracks [dict create s1 [expr {$tail_y + 0.75}] s2 [expr {$tail_y + 1.35}] source [expr {$tail_y + 1.95}]]
set x $device_left
mos nmos xtail_dummy0 $x $tail_y $tail_finger $tail_l 1
dummy nmos $x $tail_l 0 [expr {$tail_y + 0.6}]
set x [expr {$x + [unit_width nmos $tail_l 1] + $unit_gap}]
mos nmos xtail $x $tail_y $tail_finger $tail_l $tail_row_nf
alternate_drains nmos $x $tail_y $tail_l $tail_row_nf s1 s2 $tracks
for {set k 0} {$k < $tail_row_nf} {incr k 4} {
    set tail_gate [gate_tap nmos $x $tail_y $tail_finger $tail_l $k top]
}
set x [expr {$x + [unit_width nmos $tail_l $tail_row_nf] + $unit_gap}]
mos nmos xtail_dummy1 $x $tail_y $tail_finger $tail_l 1
dummy nmos $x $tail_l 0 [expr {$tail_y + 0.6}]
set right [expr {$x + [unit_width nmos $tail_l 1]}]
to_trunk s1 $right [dict get $tracks s1]
to_trunk s2 $right [dict get $tracks s2]
to_trunk vss $right [dict get $tracks source]
to_trunk vbn $right $tail_gate

# Place the triode row, dummy A B B A dummy
# A is XM3 (inp), B is XM4 (inn). Both sit across s1 and s2.
puts "haygm_ota: triode and input pairs"
set strip_y [expr {$tail_y + $tail_finger + 1.6}]
ptap_strip $strip_left $strip_right $strip_y
set triode_y [expr {$strip_y + 1.8}]
set triode_gate_a [expr {$triode_y - 0.35}]
set triode_gate_b [expr {$triode_gate_a - $track_pitch}]
set triode_s1 [expr {$triode_y + $triode_large + 0.9}]
set triode_s2 [expr {$triode_s1 + $track_pitch}]
set x $device_left
set index 0
foreach {role w} [list dummy $triode_large A $triode_large B $triode_large B $triode_small A $triode_small dummy $triode_large] {
    mos nmos xtriode$index $x $triode_y $w $triode_l 1 0
    set left [stripe_x nmos $x $triode_l 0]
    set right [stripe_x nmos $x $triode_l 1]
    if {$role eq "dummy"} {
        dummy nmos $x $triode_l $strip_y [expr {$triode_y + 0.6}]
    } else {
        stub $left [expr {$triode_y + 0.6}] $triode_s1
        stub $right [expr {$triode_y + 0.6}] $triode_s2
        set gate [gate_x nmos $x $triode_l 0]
        stub $gate [expr {$triode_y + 0.15}] [set triode_gate_[string tolower $role]]
    }
    set x [expr {$x + [unit_width nmos $triode_l 1] + $unit_gap}]
    incr index
}
set right [expr {$x - $unit_gap}]
to_trunk s1 $right $triode_s1
to_trunk s2 $right $triode_s2
to_trunk inp $right $triode_gate_a
to_trunk inn $right $triode_gate_b

# Place the input pair bottom row, dummy A B B A dummy
# A is XM1 (inp, d1 over s1), B is XM2 (inn, d2 over s2). Each unit holds half
# of a device's fingers, drains on the even stripes.
set input_y [expr {$triode_s2 + 1.7}]
set input_gate_a [expr {$input_y - 0.35}]
set input_gate_b [expr {$input_gate_a - $track_pitch}]
set input_top [expr {$input_y + $input_finger + 0.9}]
set tracks [dict create s1 $input_top s2 [expr {$input_top + $track_pitch}] \
    d1 [expr {$input_top + 2 * $track_pitch}] d2 [expr {$input_top + 3 * $track_pitch}]]
set strip_y [expr {[dict get $tracks d2] + 0.8}]
set x $device_left
set index 0
set unit_nf [expr {$input_nf / 2}]
foreach {role nf} [list dummy 1 A $unit_nf B $unit_nf B $unit_nf A $unit_nf dummy 1] {
    mos nmos xinput$index $x $input_y $input_finger $input_l $nf 0
    if {$role eq "dummy"} {
        dummy nmos $x $input_l $input_y [expr {$strip_y + 0.15}]
    } else {
        set side [expr {$role eq "A" ? 1 : 2}]
        for {set i 0} {$i <= $nf} {incr i} {
            set net [expr {$i % 2 == 0 ? "d$side" : "s$side"}]
            stub [stripe_x nmos $x $input_l $i] [expr {$input_y + 0.6}] [dict get $tracks $net]
        }
        set gate [gate_x nmos $x $input_l 0]
        stub $gate [expr {$input_y + 0.15}] [set input_gate_[string tolower $role]]
    }
    set x [expr {$x + [unit_width nmos $input_l $nf] + $unit_gap}]
    incr index
}
set right [expr {$x - $unit_gap}]
foreach net {s1 s2 d1 d2} {
    to_trunk $net $right [dict get $tracks $net]
}
to_trunk inp $right $input_gate_a
to_trunk inn $right $input_gate_b

# Place the input pair top row, dummy A B B A dummy
# A is XM1C (inp, outn over d1), B is XM2C (inn, outp over d2). A takes its
# gates from the top pads and B from the bottom ones.
ptap_strip $strip_left $strip_right $strip_y
set upper_y [expr {$strip_y + 1.6}]
set tracks [dict create outn [expr {$upper_y + 0.75}] d1 [expr {$upper_y + 1.35}] \
    d2 [expr {$upper_y + 1.95}] outp [expr {$upper_y + 2.55}]]
set x $device_left
set index 0
set unit_nf [expr {$upper_nf / 2}]
foreach {role nf} [list dummy 1 A $unit_nf B $unit_nf B $unit_nf A $unit_nf dummy 1] {
    mos nmos xupper$index $x $upper_y $upper_finger $upper_l $nf
    if {$role eq "dummy"} {
        dummy nmos $x $upper_l $strip_y [expr {$upper_y + 0.6}]
    } else {
        set source [expr {$role eq "A" ? "d1" : "d2"}]
        set drain [expr {$role eq "A" ? "outn" : "outp"}]
        for {set i 0} {$i <= $nf} {incr i} {
            tap [stripe_x nmos $x $upper_l $i] [dict get $tracks [expr {$i % 2 == 0 ? $drain : $source}]]
        }
        for {set k 0} {$k < $nf} {incr k} {
            if {$role eq "A"} {
                set upper_gate_a [gate_tap nmos $x $upper_y $upper_finger $upper_l $k top]
            } else {
                set upper_gate_b [gate_tap nmos $x $upper_y $upper_finger $upper_l $k bottom]
            }
        }
    }
    set x [expr {$x + [unit_width nmos $upper_l $nf] + $unit_gap}]
    incr index
}
set right [expr {$x - $unit_gap}]
foreach net {d1 d2 outn outp} {
    to_trunk $net $right [dict get $tracks $net]
}
to_trunk inp $right $upper_gate_a
to_trunk inn $right $upper_gate_b
set strip_y [expr {$upper_y + $upper_finger + 1.6}]
ptap_strip $strip_left $strip_right $strip_y

# Place the PMOS rows in one NWell, an NWell tie below and above each row
# Each row is one device whose drains alternate between outp and outn, with
# a dummy at each end shorted to vdd. Odd load rows start with outn, so the
# rows together are common-centroid.
puts "haygm_ota: loads"
set pmos_bottom [expr {$strip_y + 1.8}]
set tie_y $pmos_bottom
set share_row_nf [expr {2 * $share_nf}]
set load_row_nf [expr {2 * $load_nf / $load_rows}]
if {$load_row_nf * $load_rows != 2 * $load_nf || $load_row_nf % 2 != 0} {
    error "haygm_ota: 2 x $load_nf load fingers do not fill $load_rows rows of an even count"
}
set rows [list [list xshare [expr {$share_w / double($share_nf)}] $share_l $share_row_nf cmc outp outn]]
for {set row 0} {$row < $load_rows} {incr row} {
    set order [expr {$row % 2 == 0 ? "outp outn" : "outn outp"}]
    lappend rows [list xload$row [expr {$load_w / double($load_nf)}] $load_l $load_row_nf vbp {*}$order]
}
set pmos_right $device_left
foreach row $rows {
    lassign $row name w l nf gate first second
    set row_span [expr {[unit_width pmos $l $nf] + 2 * ([unit_width pmos $l 1] + $unit_gap)}]
    set pmos_right [expr {max($pmos_right, $device_left + $row_span)}]
}
foreach row $rows {
    lassign $row name w l nf gate first second
    ntap_strip $device_left $pmos_right $tie_y
    set y [expr {$tie_y + 1.6}]
    set tie_y [expr {$y + $w + 1.92}]
    # Spread the tracks to keep the outputs off vdd and the gate bars
    set tracks [dict create $first [expr {$y + 0.25 * $w + 0.3}] source [expr {$y + 0.5 * $w + 0.3}] \
        $second [expr {$y + 0.75 * $w + 0.3}]]

    set x $device_left
    mos pmos ${name}_dummy0 $x $y $w $l 1
    dummy pmos $x $l [expr {$y + $w}] [expr {$tie_y + 0.3}]
    set x [expr {$x + [unit_width pmos $l 1] + $unit_gap}]
    mos pmos $name $x $y $w $l $nf
    alternate_drains pmos $x $y $l $nf $first $second $tracks
    for {set k 0} {$k < $nf} {incr k 4} {
        set gate_y [gate_tap pmos $x $y $w $l $k top]
    }
    set x [expr {$x + [unit_width pmos $l $nf] + $unit_gap}]
    mos pmos ${name}_dummy1 $x $y $w $l 1
    dummy pmos $x $l [expr {$y + $w}] [expr {$tie_y + 0.3}]
    set right [expr {$x + [unit_width pmos $l 1]}]

    foreach net [list source $first $second] {
        to_trunk [expr {$net eq "source" ? "vdd" : $net}] $right [dict get $tracks $net]
    }
    to_trunk $gate $right $gate_y
}
ntap_strip $device_left $pmos_right $tie_y
rect nwell [expr {$device_left - 0.3}] [expr {$pmos_bottom - 0.3}] [expr {$pmos_right + 0.3}] [expr {$tie_y + 1.3}]

# Draw the trunks and label the ports
foreach net $trunk_nets {
    set xt $trunk_x($net)
    rect m3 [expr {$xt - 0.15}] [expr {$trunk_low($net) - 0.3}] [expr {$xt + 0.15}] [expr {$trunk_high($net) + 0.3}]
}
set port_index 1
foreach net {inp inn outp outn vbn vbp cmc vdd vss} {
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
puts "haygm_ota: [box width] x [box height]"
file mkdir build/layout
gds write build/layout/haygm_ota.gds
puts "haygm_ota: wrote build/layout/haygm_ota.gds"
quit -noprompt
