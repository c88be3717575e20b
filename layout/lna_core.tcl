# ----------------------------------------------------------------------------
# lna_core.tcl   Magic drawing of the LNA core
# ----------------------------------------------------------------------------

# ============================================================================
# Unit sizes and counts
# ============================================================================
set mt_w       9.8
set mt_l       0.7
set mt_count   30
set st_w       12.8
set st_l       0.15
set st_count   36
set mc_w       10
set mc_l       0.5
set mc_count   80
set leg_w      1
set leg_l      5
set mir_w      8
set mir_l      1
set switch_w   0.42
set cr_w       1.75
set cr_l       0.5
set fol_w      8
set logic_pw   1
set logic_nw   0.42
set short_l    0.15
set dummy_nf   2
set rf_l       4.75
set rs_l       49
set cf_side    45
set cs_side    32
set cc_side    20

# ============================================================================
# Drawing helpers
# ============================================================================
# Lengths are in um and land on the 5 nm grid.
proc grid {value} { format %.3f [expr {round($value / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc stamp {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Cuts are painted last, so that no later wire paints over them.
set cuts {}
proc via {level x y} {
    global cuts
    switch $level {
        1 { stamp m1 $x $y 0.13 0.16;  stamp m2 $x $y 0.16 0.13 }
        2 { stamp m2 $x $y 0.185 0.14; stamp m3 $x $y 0.165 0.165 }
        3 { stamp m3 $x $y 0.16 0.19;  stamp m4 $x $y 0.165 0.165 }
    }
    lappend cuts [list $level $x $y]
}

proc paint_cuts {} {
    global cuts
    foreach cut $cuts {
        lassign $cut level x y
        switch $level {
            1 { stamp via1 $x $y 0.13 0.13 }
            2 { stamp via2 $x $y 0.14 0.14 }
            3 { stamp via3 $x $y 0.16 0.16 }
        }
    }
}

# Place a generated cell with its bounding box at x (left) and top.
proc place {name device x top params} {
    global dev
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width  [expr {($x2 - $x1) * 0.005}]
    set height [expr {($y2 - $y1) * 0.005}]
    move to [grid $x]um [grid [expr {$top - $height}]]um
    set dev($name,left)   $x
    set dev($name,right)  [expr {$x + $width}]
    set dev($name,top)    $top
    set dev($name,bottom) [expr {$top - $height}]
    set dev($name,cx)     [expr {$x + $width / 2.0}]
    set dev($name,cy)     [expr {$top - $height / 2.0}]
    return $dev($name,right)
}

# Every transistor has a tap ring in li and its gate contacts on top, at the
# bottom or at both ends. A single contact row shifts the diffusion away from
# it by the offset that the kit's generator draws. Extra arguments go to the
# generator (viadrn covers the even strips, viasrc the odd ones).
proc fet {name device w l nf x top {extra {}} {contacts top}} {
    global dev
    set topc [expr {$contacts ne "bottom"}]
    set botc [expr {$contacts ne "top"}]
    set params [list w $w l $l nf $nf guard 1 topc $topc botc $botc viagl 100 {*}$extra]
    set drawn_l $l
    if {$nf > 1 && $l < 0.33} {
        # Short fingers are spread to the width of a poly contact, so that
        # every finger has its own contact at each contacted end instead of
        # alternating top and bottom.
        lappend params min_effl 0.33 min_allc 0
        set drawn_l 0.33
    }
    set right [place $name $device $x $top $params]
    set pmos  [string match pfet* $device]
    set reach [expr {$w / 2.0 + ($pmos ? 0.32 : 0.275)}]
    set dev($name,nf)         $nf
    set dev($name,l)          $l
    set dev($name,w)          $w
    set dev($name,pitch)      [expr {$drawn_l + 0.29}]
    set dev($name,diff)       [expr {$dev($name,cy) + ($botc - $topc) * ($pmos ? 0.18 : 0.155)}]
    set dev($name,top_pad)    [expr {$dev($name,diff) + $reach}]
    set dev($name,bottom_pad) [expr {$dev($name,diff) - $reach}]
    set dev($name,lower)      [expr {$dev($name,diff) - $w / 2.0 + 0.35}]
    set dev($name,upper)      [expr {$dev($name,diff) + $w / 2.0 - 0.35}]
    return $right
}

proc strip_x {name j} {
    global dev
    expr {$dev($name,cx) + ($j - $dev($name,nf) / 2.0) * $dev($name,pitch)}
}

proc gate_x {name i} {
    global dev
    expr {$dev($name,cx) + ($i - ($dev($name,nf) - 1) / 2.0) * $dev($name,pitch)}
}

# ============================================================================
# Channels of m2 tracks
# ============================================================================
proc channel {name top nets} {
    global track
    set y [expr {$top - 0.35}]
    foreach net $nets {
        set track($name,$net) $y
        set y [expr {$y - 0.7}]
    }
    return [expr {$y + 0.35}]
}

proc reach {channel net x} {
    global span
    if {![info exists span($channel,$net)]} {
        set span($channel,$net) [list $x $x]
    }
    lassign $span($channel,$net) low high
    set span($channel,$net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# m1 from a point down or up to a track, with its via
proc drop {x y channel net} {
    global track landed
    set ty $track($channel,$net)
    if {$ty < $y} {
        rect m1 [expr {$x - 0.115}] [expr {$ty - 0.16}] [expr {$x + 0.115}] $y
    } else {
        rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$ty + 0.16}]
    }
    # A via closer than its own width to one of the same net is merged on m1.
    if {![info exists landed($channel,$net)]} { set landed($channel,$net) {} }
    foreach other $landed($channel,$net) {
        if {abs($other - $x) < 0.6} {
            rect m1 [expr {min($x, $other) - 0.13}] [expr {$ty - 0.16}] [expr {max($x, $other) + 0.13}] [expr {$ty + 0.16}]
            return
        }
    }
    lappend landed($channel,$net) $x
    via 1 $x $ty
    reach $channel $net $x
}

# Source and drain strips, by net, left to right, from the diffusion centre
# or from the given height
proc strips {name channel nets {y {}}} {
    global dev
    if {$y eq ""} { set y $dev($name,diff) }
    set j 0
    foreach net $nets {
        if {$net ne "-"} { drop [strip_x $name $j] $y $channel $net }
        incr j
    }
}

# One gate net strapped across all fingers, or one net per finger, from the
# top or the bottom contact row
proc gates {name channel nets {side top}} {
    global dev
    set nf  $dev($name,nf)
    set pad $dev($name,${side}_pad)
    if {[llength $nets] == 1} {
        set half [expr {max(0.145, $dev($name,l) / 2.0 - 0.02)}]
        rect m1 [expr {[gate_x $name 0] - $half}] [expr {$pad - 0.115}] \
                [expr {[gate_x $name [expr {$nf - 1}]] + $half}] [expr {$pad + 0.115}]
        set nets [lrepeat $nf [lindex $nets 0]]
    }
    for {set i 0} {$i < $nf} {incr i} {
        drop [gate_x $name $i] $pad $channel [lindex $nets $i]
    }
}

proc ring {name channel net} {
    global dev
    drop [expr {$dev($name,left) + 0.265}] $dev($name,cy) $channel $net
}

# Alternating strips of a finger group
proc alternate {nf even odd} {
    set nets {}
    for {set j 0} {$j <= $nf} {incr j} { lappend nets [expr {$j % 2 ? $odd : $even}] }
    return $nets
}

# Dummy: every terminal and the ring on vss
proc dummy {name gate_channel channel} {
    global dev
    wire_unit $name $gate_channel $channel [alternate $dev($name,nf) vss vss] vss
}

# Matched row: dummy, half the units, the replica, the other half, dummy. The
# replica and the dummies drop their strips through the bottom on m1, so only
# the units have gate contacts at both ends.
proc matched_row {unit replica replica_nf w l count top cover} {
    global x0 gap dummy_nf
    set left [expr {$count / 2}]
    set x [fet ${unit}_dummy_left nfet_01v8 $w $l $dummy_nf $x0 $top]
    set x [fet ${unit}_left nfet_01v8 $w $l $left [expr {$x + $gap}] $top $cover both]
    set x [fet $replica nfet_01v8 $w $l $replica_nf [expr {$x + $gap}] $top]
    set x [fet ${unit}_right nfet_01v8 $w $l [expr {$count - $left}] [expr {$x + $gap}] $top $cover both]
    return [fet ${unit}_dummy_right nfet_01v8 $w $l $dummy_nf [expr {$x + $gap}] $top]
}

# Matched row wiring: src and cas on m2 buses inside the diffusion, gates
# strapped to the channels above and below, ring to the one below. A gate pad
# stands 0.05 um from the strips beside it on m1, so src cannot leave through
# the bottom contact row.
proc wire_row {unit row upper lower gate_net} {
    global dev
    dummy ${unit}_dummy_left $upper $lower
    dummy ${unit}_dummy_right $upper $lower
    foreach name [list ${unit}_left ${unit}_right] {
        set nf $dev($name,nf)
        strips $name $row [alternate $nf src -] $dev($name,lower)
        strips $name $row [alternate $nf - cas] $dev($name,upper)
        gates $name $upper $gate_net top
        gates $name $lower $gate_net bottom
        ring $name $lower vss
    }
}

# One generated device: strips, gate and ring
proc wire_unit {name gate_channel channel nets gate_net {ring_net vss}} {
    strips $name $channel $nets
    gates $name $gate_channel $gate_net
    ring $name $channel $ring_net
}

# Cascode cell: cas strips up to the cas bus of its row, out strips down on m2
# to an m3 bus under the gate row, gate strap out past the right of the ring
proc cascode {name row channel} {
    global dev track
    set nf $dev($name,nf)
    set y  $track($name,out)
    strips $name $row [alternate $nf cas -] $dev($name,upper)
    for {set j 1} {$j < $nf} {incr j 2} {
        set x [strip_x $name $j]
        via 1 $x $dev($name,lower)
        rect m2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $dev($name,lower)
        via 2 $x $y
    }
    set end [expr {$dev($name,right) + 2.0}]
    rect m3 [expr {[strip_x $name 1] - 0.2}] [expr {$y - 0.3}] $end [expr {$y + 0.3}]
    via 3 [expr {$end - 0.4}] $y
    set pad $dev($name,bottom_pad)
    rect m1 [expr {[gate_x $name 0] - 0.23}] [expr {$pad - 0.115}] \
            [expr {$dev($name,right) + 0.9}] [expr {$pad + 0.115}]
    ring $name $channel vss
    return $end
}

# ============================================================================
# Cell and spacing
# ============================================================================
load lna_core -force
box 0 0 0 0
set gap         1.0
set well_gap    1.6
set trunk_nets  {vss vdd iref vbmt vbst srgate srdrain srtop pgate off leg0 leg1 leg2 leg3 rfin gst}
set x0          [expr {0.5 + [llength $trunk_nets] * 0.9 + 3.0}]

# ============================================================================
# Row 1: MT with MR at its centre, and the upper half of MC
# ============================================================================
# In MT and ST, src keeps m1 on the lower 60% of its strips for a low series
# resistance, and cas has m1 only at the top. Each leaves on an m2 bus across
# the row, so the two nets face each other mostly in li. MC is two cells of
# 40 fingers beside rows 1 and 2, each hanging below the cas bus of its row
# with its gate row at the bottom, and out leaves under each on m3.
set y [channel g1 0 {rfin iref vss vdd}]
set top [expr {$y - 0.6}]
set pair_cover {viadrn +60 viasrc -15}
set x [matched_row mt mr 1 $mt_w $mt_l $mt_count $top $pair_cover]
set track(r1,cas) $dev(mt_left,upper)
set track(r1,src) $dev(mt_left,lower)
set mc_x [expr {$x + 2 * $gap}]
set mc_cover {viadrn -30 viasrc +30}
fet mc_a nfet_g5v0d10v5 $mc_w $mc_l [expr {$mc_count / 2}] $mc_x [expr {$track(r1,cas) - 0.3}] $mc_cover bottom
set track(mc_a,out) [expr {$dev(mc_a,bottom) - 0.6}]
set bottom [expr {min($dev(mt_left,bottom), $track(mc_a,out) - 0.3)}]
set y [channel c12 [expr {$bottom - 0.6}] {rfin iref vss gst srgate}]

wire_row mt r1 g1 c12 rfin
wire_unit mr g1 c12 {iref vss} iref
set out_end [cascode mc_a r1 c12]

# ============================================================================
# Row 2: ST with SR at its centre, and the lower half of MC
# ============================================================================
set top [expr {$y - 0.6}]
set x [matched_row st sr 1 $st_w $st_l $st_count $top $pair_cover]
set track(r2,cas) $dev(st_left,upper)
set track(r2,src) $dev(st_left,lower)
fet mc_b nfet_g5v0d10v5 $mc_w $mc_l [expr {$mc_count / 2}] $mc_x [expr {$track(r2,cas) - 0.3}] $mc_cover bottom
set track(mc_b,out) [expr {$dev(mc_b,bottom) - 0.6}]
set bottom [expr {min($dev(st_left,bottom), $dev(sr,bottom), $track(mc_b,out) - 0.3)}]
set y [channel c24 [expr {$bottom - 0.6}] \
          {gst srdrain vss code3 code2 code1 code0 vdd srtop pgate off}]

wire_row st r2 c12 c24 gst
wire_unit sr c12 c24 {srdrain vss} srgate
cascode mc_b r2 c24

# MC gate riser to vdd
set feed_x [expr {$dev(mc_a,right) + 0.6}]
rect m1 [expr {$feed_x - 0.3}] [expr {$dev(mc_b,bottom_pad) - 0.115}] \
        [expr {$feed_x + 0.3}] [expr {$dev(mc_a,bottom_pad) + 0.115}]
drop $feed_x $dev(mc_a,bottom_pad) g1 vdd

# ============================================================================
# Row 3: code switches, SR loop, PMOS mirror and code-0 detect
# ============================================================================
set top [expr {$y - 0.6}]
set x $x0
foreach bit {0 1 2 3} {
    set x [fet sw$bit nfet_01v8 [expr {$switch_w * (1 << $bit)}] $short_l 1 $x $top]
    set x [expr {$x + $gap}]
}
set x [fet cr nfet_g5v0d10v5 $cr_w $cr_l 1 [expr {$x + $well_gap - $gap}] $top]
set x [fet fol nfet_01v8_lvt $fol_w $short_l 1 [expr {$x + $well_gap}] $top]
set x [fet mirror pfet_01v8_lvt $mir_w $mir_l 3 [expr {$x + $well_gap}] $top]
set x [fet nor_p pfet_01v8 $logic_pw $short_l 4 [expr {$x + $well_gap}] $top]
set x [expr {$x + $well_gap - $gap}]
set pulls {nor_n3 off code3 nor_n2 off code2 nor_n1 off code1 nor_n0 off code0 \
           pull_vbst vbst off pull_srtop srtop off pull_srgate srgate off}
foreach {name drain gate} $pulls {
    set x [fet $name nfet_01v8 $logic_nw $short_l 1 [expr {$x + $gap}] $top]
}
set y [channel c43 [expr {$dev(fol,bottom) - 0.6}] \
          {leg0 leg1 leg2 leg3 pgate srdrain srtop srgate vdd vbst off vss vbmt}]

foreach bit {0 1 2 3} {
    wire_unit sw$bit c24 c43 [list leg$bit pgate] code$bit
}
wire_unit cr c24 c43 {srdrain srtop} vdd
wire_unit fol c24 c43 {srgate vdd} srtop

# xpo, xpd1 and xpd2 in one diffusion
wire_unit mirror c24 c43 {srtop vdd pgate vdd} pgate vdd
wire_unit nor_p c24 c43 {vdd - - - off} {code3 code2 code1 code0} vdd
foreach {name drain gate} $pulls {
    wire_unit $name c24 c43 [list $drain vss] $gate
}

# ============================================================================
# Rows 4 and 5: code legs and follower sink
# ============================================================================
# Drain strips from the left. Single fingers sit at the row ends, and the
# finger pairs of leg3 and leg2 lie symmetric about each row centre.
set top [expr {$y - 0.6}]
fet legs_a nfet_01v8 $leg_w $leg_l 8 $x0 $top
set y [channel c45 [expr {$dev(legs_a,bottom) - 0.6}] {leg0 leg1 leg2 leg3 vss vbmt}]
wire_unit legs_a c43 c45 {leg0 vss leg3 vss leg2 vss leg3 vss leg1} vbmt

set top [expr {$y - 0.6}]
fet legs_b nfet_01v8 $leg_w $leg_l 8 $x0 $top
set y [channel c5 [expr {$dev(legs_b,bottom) - 0.6}] {leg1 leg2 leg3 vss srgate}]
wire_unit legs_b c45 c5 {leg1 vss leg3 vss leg2 vss leg3 vss srgate} vbmt

# ============================================================================
# Poly resistors
# ============================================================================
# Both stand in the free m1 between the trunks and the rows.
set top [expr {$track(c12,srgate) - 1.0}]
foreach {name length x high low low_channel} [list rf $rf_l [expr {$x0 - 3.2}] iref vbmt c43 \
                                                  rs $rs_l [expr {$x0 - 1.9}] srgate vbst c43] {
    place $name res_high_po_0p35 $x $top [list w 0.35 l $length guard 0]
    set cx $dev($name,cx)
    drop $cx [expr {$dev($name,top) - 1.0}] c12 $high
    set yb [expr {$dev($name,bottom) + 1.0}]
    rect m1 [expr {$cx - 0.115}] [expr {$yb - 0.115}] [expr {$cx + 0.815}] [expr {$yb + 0.115}]
    drop [expr {$cx + 0.7}] $yb $low_channel $low
}

# ============================================================================
# MIM capacitors
# ============================================================================
# cf lies over the bias rows, whose devices its vss bottom plate shields. cs
# and cc stand below MC, beside rows 3 to 5. Top plates leave on m4, and
# bottom plates reach a vss track through an m3 tab.
proc mim {name side x top} {
    set limit [expr {$side + 1}]
    place $name cap_mim_m3_1 $x $top [list w $side l $side wmax $limit lmax $limit]
}

proc plate_tab {name channel} {
    global dev track
    set y $track($channel,vss)
    set x $dev($name,left)
    rect m3 [expr {$x - 1.3}] [expr {$y - 0.3}] [expr {$x + 0.5}] [expr {$y + 0.3}]
    via 2 [expr {$x - 0.8}] $y
    reach $channel vss [expr {$x - 0.8}]
}

# cs starts below MC, so rows 3 to 5 and cf alone set the column.
set right 0
foreach name {pull_srgate legs_a} {
    set right [expr {max($right, $dev($name,right))}]
}
mim cf $cf_side $x0 $dev(fol,top)
set column [expr {max($right, $dev(cf,right)) + 3.5}]
mim cs $cs_side $column [expr {$track(mc_b,out) - 2.0}]
mim cc $cc_side $column [expr {$dev(cs,bottom) - 1.5}]

set stub(vbmt) [expr {$dev(cf,top) - 3.0}]
rect m4 0 [expr {$stub(vbmt) - 0.5}] [expr {$x0 + 2.0}] [expr {$stub(vbmt) + 0.5}]
plate_tab cf c43

set stub(vbst) [expr {($track(c24,gst) + $track(c24,off)) / 2.0}]
rect m4 0 [expr {$stub(vbst) - 0.5}] [expr {$column + 2.0}] [expr {$stub(vbst) + 0.5}]
plate_tab cs c24
rect m3 $dev(cc,left) $dev(cc,top) $dev(cc,right) $dev(cs,bottom)

# cc turns up between cf and the capacitor column to the srtop track.
set gap_x [expr {($dev(cf,right) + $column) / 2.0}]
set ty $track(c43,srtop)
set cc_y [expr {$dev(cc,top) - 3.0}]
rect m4 [expr {$gap_x - 0.5}] [expr {$cc_y - 0.5}] [expr {$column + 2.0}] [expr {$cc_y + 0.5}]
rect m4 [expr {$gap_x - 0.5}] [expr {min($ty, $cc_y) - 0.5}] [expr {$gap_x + 0.5}] [expr {max($ty, $cc_y) + 0.5}]
rect m3 [expr {$gap_x - 0.85}] [expr {$ty - 0.25}] [expr {$gap_x + 0.25}] [expr {$ty + 0.25}]
via 3 $gap_x $ty
via 2 [expr {$gap_x - 0.6}] $ty
reach c43 srtop [expr {$gap_x - 0.6}]

# ============================================================================
# Output lead
# ============================================================================
# The two out buses meet on m4 past the right of MC, and out leaves at the
# upper one, away from cas, src and the capacitors.
set edge [expr {max($dev(cs,right), $out_end)}]
rect m4 [expr {$out_end - 0.8}] [expr {$track(mc_b,out) - 0.3}] $out_end [expr {$track(mc_a,out) + 0.3}]
rect m4 [expr {$out_end - 0.8}] [expr {$track(mc_a,out) - 0.5}] $edge [expr {$track(mc_a,out) + 0.5}]

# ============================================================================
# Trunks and buses
# ============================================================================
# A net on more than one channel, or with a capacitor stub, gets an m3 trunk
# at the left edge. The RF nets src and cas instead cross beside SR, which
# keeps their buses short. The cas trunk stands over the first MT cas strip
# right of SR, clear of the src m1.
foreach key [lsort [array names span]] {
    lassign [split $key ,] channel net
    lappend uses($net) $channel
}
set trunk(src) [expr {$dev(sr,left) - 0.5}]
set trunk(cas) $dev(mt_right,right)
foreach name {mt_left mt_right} {
    for {set j 1} {$j < $dev($name,nf)} {incr j 2} {
        set x [strip_x $name $j]
        if {$x > $dev(sr,right) && $x < $trunk(cas)} { set trunk(cas) $x }
    }
}
set slot 0
foreach net [concat src cas $trunk_nets] {
    if {[llength $uses($net)] < 2 && ![info exists stub($net)]} { continue }
    if {![info exists trunk($net)]} {
        set trunk($net) [expr {0.5 + $slot * 0.9}]
        incr slot
    }
    set x $trunk($net)
    set ys {}
    foreach channel $uses($net) {
        lappend ys $track($channel,$net)
        reach $channel $net $x
        via 2 $x $track($channel,$net)
    }
    if {[info exists stub($net)]} {
        lappend ys $stub($net)
        via 3 $x $stub($net)
    }
    rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
            [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

foreach key [array names span] {
    lassign [split $key ,] channel net
    lassign $span($key) low high
    set y $track($channel,$net)
    rect m2 [expr {$low - 0.3}] [expr {$y - 0.2}] [expr {$high + 0.3}] [expr {$y + 0.2}]
}
paint_cuts

# ============================================================================
# Ports
# ============================================================================
foreach {net channel} {rfin g1 gst c12 src r1 out mc_a iref c12 vbmt c43 vbst c43 srgate c43 \
                       code3 c24 code2 c24 code1 c24 code0 c24 vdd c24 vss c24} {
    set y $track($channel,$net)
    if {$net eq "out"} {
        set x [expr {$edge - 0.4}]
        set layer metal4
    } else {
        set x [lindex $span($channel,$net) 0]
        set layer metal2
    }
    box [grid [expr {$x - 0.2}]]um [grid [expr {$y - 0.15}]]um [grid [expr {$x + 0.2}]]um [grid [expr {$y + 0.15}]]um
    label $net c $layer
    port make
}

# ============================================================================
# Output
# ============================================================================
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "lna_core: %.2f x %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
file mkdir build/gds
gds write build/gds/lna_core.gds
quit -noprompt
