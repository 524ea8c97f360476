# Charge-division network layout

# Lengths are in um. Devices stand in three rows under the capacitor array: the main switches
# (row m) and the ten gate boosters (rows k1 and k2, one column of two boosters each). Source and
# drain stubs rise on metal2 to metal3 tracks above their row, gate stubs fall to tracks below it,
# capacitor exits come down on metal4, and a net that has tracks in more than one channel is joined
# by a metal4 riser.

set out [expr {[info exists ::env(CDN_OUT)] ? $::env(CDN_OUT) : "build/layout/cdn.gds"}]
load cdn -force

set pitch 1.6
set track_pitch 0.7
set ax0 4.5

proc on_grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

# ---- devices ---------------------------------------------------------------------------------

# Draw a MOS with its diffusion's bottom at y0, source left, drain right, gate contact below;
# record its terminals: source and drain rise, the gate falls.
proc mos {row type cx y0 w l src gate drn} {
    global terms
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$type eq "n" ? "ndc" : "pdc"}]
    set y1 [expr {$y0 + $w}]
    set h [expr {$l / 2.0}]
    rect $diff [expr {$cx - $h - 0.29}] $y0 [expr {$cx + $h + 0.29}] $y1
    rect poly [expr {$cx - $h}] [expr {$y0 - 0.11}] [expr {$cx + $h}] [expr {$y1 + 0.13}]
    # Set the gate contact 0.25 um below the diffusion: a pfet's needs 0.235 um to its p+ implant
    set g [expr {$y0 - 0.25}]
    rect poly [expr {$cx - 0.165}] [expr {$g - 0.25}] [expr {$cx + 0.165}] [expr {$y0 - 0.11}]
    rect pc [expr {$cx - 0.085}] [expr {$g - 0.17}] [expr {$cx + 0.085}] $g
    rect locali [expr {$cx - 0.165}] [expr {$g - 0.17}] [expr {$cx + 0.165}] $g
    rect mcon [expr {$cx - 0.085}] [expr {$g - 0.17}] [expr {$cx + 0.085}] $g
    rect metal1 [expr {$cx - 0.145}] [expr {$g - 0.33}] [expr {$cx + 0.145}] [expr {$g + 0.03}]
    rect metal2 [expr {$cx - 0.13}] [expr {$g - 0.33}] [expr {$cx + 0.13}] [expr {$g - 0.01}]
    rect via1 [expr {$cx - 0.13}] [expr {$g - 0.3}] [expr {$cx + 0.13}] [expr {$g - 0.04}]
    lappend terms [list $gate $cx down $row [expr {$g - 0.33}]]
    foreach sx [list [expr {$cx - $h - 0.145}] [expr {$cx + $h + 0.145}]] net [list $src $drn] {
        rect $cont [expr {$sx - 0.085}] [expr {$y0 + 0.06}] [expr {$sx + 0.085}] [expr {$y1 - 0.06}]
        rect locali [expr {$sx - 0.085}] [expr {$y0 - 0.02}] [expr {$sx + 0.085}] [expr {$y1 + 0.02}]
        rect mcon [expr {$sx - 0.085}] [expr {$y0 + 0.06}] [expr {$sx + 0.085}] [expr {$y1 - 0.06}]
        rect metal1 [expr {$sx - 0.115}] $y0 [expr {$sx + 0.115}] $y1
        rect metal1 [expr {$sx - 0.13}] [expr {$y1 - 0.1}] [expr {$sx + 0.13}] [expr {$y1 + 0.35}]
        rect via1 [expr {$sx - 0.13}] [expr {$y1 + 0.06}] [expr {$sx + 0.13}] [expr {$y1 + 0.32}]
        lappend terms [list $net $sx up $row [expr {$y1 + 0.03}]]
    }
}

# Draw a substrate or well tap, 1 um tall, whose stub rises
proc tap {row type cx y0 net} {
    global terms
    set diff [expr {$type eq "p" ? "psd" : "nsd"}]
    set cont [expr {$type eq "p" ? "psc" : "nsc"}]
    set y1 [expr {$y0 + 1.0}]
    rect $diff [expr {$cx - 0.2}] $y0 [expr {$cx + 0.2}] $y1
    rect $cont [expr {$cx - 0.085}] [expr {$y0 + 0.12}] [expr {$cx + 0.085}] [expr {$y1 - 0.12}]
    rect locali [expr {$cx - 0.085}] [expr {$y0 + 0.04}] [expr {$cx + 0.085}] [expr {$y1 - 0.04}]
    rect mcon [expr {$cx - 0.085}] [expr {$y0 + 0.12}] [expr {$cx + 0.085}] [expr {$y1 - 0.12}]
    rect metal1 [expr {$cx - 0.13}] [expr {$y0 + 0.06}] [expr {$cx + 0.13}] [expr {$y1 + 0.35}]
    rect via1 [expr {$cx - 0.13}] [expr {$y1 + 0.06}] [expr {$cx + 0.13}] [expr {$y1 + 0.32}]
    lappend terms [list $net $cx up $row [expr {$y1 + 0.03}]]
}

# Place a kit MIM capacitor with its lower-left corner at (x, y); turned, its bottom-plate strip
# lies along the top edge
proc mim {name w x y {turned 0}} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    if {$turned} {
        select cell $name
        clockwise 270
        move to [on_grid $x]um [on_grid $y]um
        select clear
    }
}

# ---- rows ------------------------------------------------------------------------------------

# Lay out a row from a list of items, each {kind args}, left to right from x; return the end x.
# Each run of pfets and n-taps gets its own n-well.
proc row_items {row x y0 items} {
    global pitch
    set island {}
    foreach item $items {
        lassign $item kind a b c d e f
        switch $kind {
            n { mos $row n $x $y0 $a $b $c $d $e }
            p { mos $row p $x $y0 $a $b $c $d $e; lappend island $x $a }
            ptap { tap $row p $x $y0 $a }
            ntap { tap $row n $x $y0 $a; lappend island $x 1.0 }
            gap { set x [expr {$x + $a}]; continue }
        }
        if {$kind ni {p ntap}} { close_island island $y0 }
        set x [expr {$x + $pitch}]
    }
    close_island island $y0
    return $x
}

# Record the n-well over a run of pfets and n-taps, given as x and width pairs
proc close_island {name y0} {
    upvar $name island
    global nwells
    if {![llength $island]} { return }
    set xs {}; set top 0
    foreach {ix iw} $island { lappend xs $ix; if {$iw > $top} { set top $iw } }
    set xs [lsort -real $xs]
    lappend nwells [list [expr {[lindex $xs 0] - 0.8}] [expr {$y0 - 0.6}] \
        [expr {[lindex $xs end] + 0.8}] [expr {$y0 + $top + 0.5}]]
    set island {}
}

# Booster: a cdn_boost cell with its own nets prefixed; its pfets stand in their own n-well (bt)
proc booster {row x y0 name ref g on on_b} {
    set bt $name.bt; set bb $name.bb; set x_ $name.x; set ng $name.ng
    set items [list \
        [list ptap vss] \
        [list n 0.84 0.15 vss $on_b $bb] \
        [list n 0.84 0.15 vss $on_b $ng] \
        [list n 0.84 0.15 $ng vdda $g] \
        [list n 2.0 0.15 $ref $g $bb] \
        [list n 0.42 0.15 $bb $on $x_] \
        [list n 0.42 0.15 $bb $g $x_] \
        [list ptap vss] \
        [list gap 1.2] \
        [list p 0.42 0.18 vdda $on $x_] \
        [list p 2.5 0.18 $bt $x_ $g] \
        [list p 0.84 0.18 $bt $g vdda] \
        [list ntap $bt]]
    return [row_items $row $x $y0 $items]
}

# ---- floor plan ------------------------------------------------------------------------------

# Boosters by column: row k1 (upper), row k2 (lower), cap size
set columns {
    {{binp vinp gin_p trk trk_b 8.5} {brp vcm grs_p c2r c2r_b 7.4}}
    {{bhdp outp ghd_p hold hold_b 8.5} {bshp vcm gshp sh sh_b 11}}
    {{bas vcm gas as as_b 10.4} {bax vcm gax ax ax_b 10.4}}
    {{bhdn outn ghd_n hold hold_b 8.5} {bshn vcm gshn sh sh_b 6.8}}
    {{binn vinn gin_n trk trk_b 8.5} {brn vcm grs_n c2r c2r_b 6.4}}
}
set column_width 27.6

# Main switches of one side, from the outer edge to the middle; the n side is drawn mirrored. The
# C1 bottom node's devices stand together on the outer side of the share switch and the C2 bottom
# node's on the inner side, each group with its own reference switch, so that neither node's
# track runs past the other's stubs. Each C1 bottom node carries the junctions that its C2 node
# carries, in the same widths. The top switches stand at the middle, where the two sides' top
# nodes meet their vsum track alike. The gap after the hold switch moves the input and hold switches out from under
# C1's exits: C1 floats while the output steps in each accumulation, so its bottom node must keep
# away from CA's bottom and the output (1.3 fF without the gap, 0.9 fF with it).
proc main_row {s} {
    set o [dict get {p n n p} $s]
    if {$s eq "p"} {
        set tap {ntap vdda}
        set reference_c1 {p 1 0.18 vrefp trk_b c1bp}
        set reference_c2 {p 1 0.18 c2bp vdda vrefp}
    } else {
        set tap {ptap vss}
        set reference_c1 {n 0.5 0.15 vrefn trk c1bn}
        set reference_c2 {n 0.5 0.15 c2bn vss vrefn}
    }
    return [list \
        {ptap vss} \
        [list n 2 0.15 vsum rst sum$s] \
        [list n 4 0.15 vin$s gin_$s a$s] \
        [list n 4 0.15 out$s ghd_$s a$s] \
        {ptap vss} \
        {gap 4.0} \
        [list n 2 0.15 c2t$s as sum$s] \
        [list n 2 0.15 c2t$s ax sum$o] \
        {ptap vss} \
        {gap 0.8} \
        $tap \
        $reference_c1 \
        {gap 0.8} \
        {ptap vss} \
        [list n 2 0.15 vcm vss c1b$s] \
        [list n 2 0.15 vcm vss c1b$s] \
        [list n 2 0.15 vcm vss c1b$s] \
        [list n 0.84 0.15 c1b$s gsh$s c2b$s] \
        [list n 2 0.15 c2b$s gas vcm] \
        [list n 2 0.15 c2b$s gax vcm] \
        [list n 2 0.15 c2b$s grs_$s vcm] \
        [list n 1.5 0.15 c2t$s c2r vsum] \
        {ptap vss} \
        {gap 0.8} \
        $reference_c2 \
        $tap \
        [list n 1 0.15 c2t$s top vsum] \
        [list n 1 0.15 c1t$s tc1 vsum]]
}

# Mirror a device list about the middle: reverse it and swap each device's source and drain
proc mirrored {items} {
    set result {}
    foreach item [lreverse $items] {
        lassign $item kind a b c d e
        if {$kind in {n p}} { set item [list $kind $a $b $e $d $c] }
        lappend result $item
    }
    return $result
}

# Channel of each terminal, and the channels from the bottom up
proc channel_of {row side} {
    return [dict get {m,up a m,down b1 k1,up b2 k1,down c1 k2,up c2 k2,down d} $row,$side]
}
set channel_order {d c2 c1 b2 b1 a}

# Track key: booster nets share a track by role within a channel, ports keep their own
proc track_key {net row} {
    if {[regexp {^b\w+\.(\w+)$} $net -> role]} { return $role.$row }
    return $net
}

# Track of a net in a channel. Channel d holds the capacitors of both booster rows, so a booster's
# net there takes its own row's track.
proc track_of {channel net} {
    global booster_row
    if {$channel in {a b1}} { return $net }
    if {$channel in {b2 c1}} { return [track_key $net k1] }
    if {$channel eq "d" && [regexp {^(b\w+)\.} $net -> owner]} {
        return [track_key $net [dict get $booster_row $owner]]
    }
    return [track_key $net k2]
}

# Width that a row of items takes
proc row_length {items} {
    global pitch
    set length 0.0
    foreach item $items {
        set length [expr {$length + ([lindex $item 0] eq "gap" ? [lindex $item 1] : $pitch)}]
    }
    return $length
}

# ---- rows at given heights -------------------------------------------------------------------

# Draw the three rows and record terminals, booster capacitors and n-wells
proc draw_rows {y_k2 y_k1 y_m} {
    global terms columns column_width ax0 caps nwells columns_of booster_row pitch middle
    set terms {}; set caps {}; set nwells {}
    set columns_of [dict create]; set booster_row [dict create]
    foreach column $columns index {0 1 2 3 4} {
        set cx0 [expr {$ax0 + $index * $column_width}]
        set capx 1.0
        foreach spec $column row {k1 k2} y0 [list $y_k1 $y_k2] {
            lassign $spec name ref g on on_b cw
            booster $row [expr {$cx0 + 1.0}] $y0 b$name $ref $g $on $on_b
            dict set columns_of b$name [list $cx0 [expr {$cx0 + $column_width}]]
            dict set booster_row b$name $row
            lappend caps [list b$name $row $cw [expr {$cx0 + $capx}]]
            set capx [expr {$capx + $cw + 3.0}]
        }
    }
    set left [expr {$middle - 1.5 - [row_length [main_row p]] + $pitch}]
    row_items m $left $y_m [main_row p]
    row_items m [expr {$middle + 1.5}] $y_m [mirrored [main_row n]]
}

# ---- channels --------------------------------------------------------------------------------

set middle [expr {$ax0 + 69.0}]
set array_nets {{sump ap} {c1tp c1bp} {c2tp c2bp} {c2tn c2bn} {c1tn c1bn} {sumn an}}
set ports {vinp vinn vrefp vrefn vcm vsum sump sumn outp outn rst rst_b trk trk_b sh sh_b tc1 tc1_b
    top top_b c2r c2r_b as as_b ax ax_b hold hold_b vdda vss}
set unused_ports {rst_b tc1_b top_b}

# Collect the rows' terminals in a scratch cell
load cdn_scratch -force
draw_rows 0 0 0

# List every channel's track keys: terminals, capacitor exits and the unused ports
foreach channel $channel_order { set keys($channel) {} }
foreach term $terms {
    lassign $term net x side row
    lappend keys([channel_of $row $side]) [track_key $net $row]
}
foreach pair $array_nets { lappend keys(a) {*}$pair }
lappend keys(a) vss
foreach cap $caps {
    lassign $cap name row
    lappend keys(d) [track_key $name.bt $row] [track_key $name.bb $row]
}
lappend keys(b1) {*}$unused_ports
lappend keys(a) shield.1 shield.2 shield.3

# Order the tracks from the bottom up. C1 floats while C2 is emptied and reset, and any coupling
# from C1's bottom node to a node that has moved by the next division changes C1's charge: about
# 0.15% of the division for each fF to C2's bottom node. So the C1 bottom tracks lie lowest in
# channel a, where their stubs are short, between vss shields. A third shield keeps the C2 top
# tracks off the summing nodes: C2's top rises by vcm - vsum at the first c2r after track, and
# charge coupled into one summing node more than the other is an offset of the whole conversion.
set preferred [dict create \
    a {c1bp shield.1 c1bn shield.2 c2bp c2bn vdda vrefp vcm vrefn c1tp c2tp c2tn c1tn shield.3 sump sumn ap an outn outp vinn vinp vsum vss} \
    c2 {vss vdda vcm gax gshn gshp bb.k2 bt.k2 ng.k2 x.k2 grs_n grs_p}]
foreach channel $channel_order {
    set unique [lsort -unique $keys($channel)]
    set ordered {}
    if {[dict exists $preferred $channel]} {
        foreach key [dict get $preferred $channel] { if {$key in $unique} { lappend ordered $key } }
    }
    foreach key $unique { if {$key ni $ordered} { lappend ordered $key } }
    set keys($channel) $ordered
}

# Stack channels and rows from the bottom: booster capacitors, d, k2, c2, c1, k1, b2, b1, m, a
proc stack {channel y} {
    global keys track_y track_pitch
    foreach key $keys($channel) {
        set track_y($channel,$key) $y
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y - $track_pitch}]
}
set cap_y 0.5
set cap_largest 0.0
foreach column $columns { foreach spec $column { set cap_largest [expr {max($cap_largest, [lindex $spec end])}] } }
set top [stack d [expr {$cap_y + $cap_largest + 1.93}]]
set y_k2 [expr {$top + 1.4}]
set top [stack c2 [expr {$y_k2 + 1.5 + 0.35 + 0.9}]]
set top [stack c1 [expr {$top + 1.4}]]
set y_k1 [expr {$top + 1.4}]
set top [stack b2 [expr {$y_k1 + 1.5 + 0.35 + 0.9}]]
set top [stack b1 [expr {$top + 1.4}]]
set y_m [expr {$top + 1.4}]
set top [stack a [expr {$y_m + 4.0 + 0.35 + 0.9}]]
set ay0 [expr {$top + 2.6}]
foreach channel $channel_order {
    set first [lindex $keys($channel) 0]; set last [lindex $keys($channel) end]
    set span($channel) [list [expr {$track_y($channel,$first) - 0.5}] [expr {$track_y($channel,$last) + 0.5}]]
}

# ---- the cell --------------------------------------------------------------------------------

load cdn -force
select top cell
draw_rows $y_k2 $y_k1 $y_m
foreach well $nwells { rect nwell {*}$well }

# Points to join in each channel, by net; metal4 already drawn, for the risers to avoid
set points [dict create]
set metal4 {}
proc join_at {channel net x} {
    global points
    dict lappend points $channel,$net $x
}
foreach term $terms {
    lassign $term net x side row
    join_at [channel_of $row $side] $net $x
}

# Draw a stub on metal2 from a device to its track, with the via onto metal3
proc stub {x y_from y_track} {
    if {$y_track > $y_from} {
        rect metal2 [expr {$x - 0.13}] $y_from [expr {$x + 0.13}] [expr {$y_track + 0.185}]
    } else {
        rect metal2 [expr {$x - 0.13}] [expr {$y_track - 0.185}] [expr {$x + 0.13}] $y_from
    }
    rect metal2 [expr {$x - 0.14}] [expr {$y_track - 0.185}] [expr {$x + 0.14}] [expr {$y_track + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y_track - 0.14}] [expr {$x + 0.14}] [expr {$y_track + 0.14}]
}

# Draw a vertical metal4 wire with a via down to metal3 at each listed height
proc drop {x y0 y1 vias} {
    global metal4
    # Snap the centre first: a via3 rounded below 0.32 um gets no cut in the GDS
    set x [on_grid $x]
    rect metal4 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    lappend metal4 [list [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1]
    foreach y $vias {
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
}

foreach term $terms {
    lassign $term net x side row y_from
    set channel [channel_of $row $side]
    stub $x $y_from $track_y($channel,[track_key $net $row])
}

# ---- capacitor array -------------------------------------------------------------------------

# Eight columns by three rows of 15.8 um units, turned so that each bottom-plate strip lies along
# the top edge; the middle row holds CAp C1p C2p C2n C1n CAn, and the ring is shorted dummies
set unit 15.8
set cell_w 16.2
set cell_h 17.66
set row_gap 1.2
# Columns stand 2.4 um apart so that three metal4 lanes pass between the bottom-plate strips
set column_gap 2.4
set array_x0 [expr {$middle - (8 * $cell_w + 7 * $column_gap) / 2.0}]
proc column_x {c} { global array_x0 cell_w column_gap; return [expr {$array_x0 + $c * ($cell_w + $column_gap)}] }
proc row_y {r} { global ay0 cell_h row_gap; return [expr {$ay0 + $r * ($cell_h + $row_gap)}] }

set count 0
for {set r 0} {$r < 3} {incr r} {
    for {set c 0} {$c < 8} {incr c} {
        mim cu[incr count] $unit [column_x $c] [row_y $r] 1
    }
}

# Short each dummy's plates together: its top plate to its bottom-plate strip
proc dummy_short {c r} {
    set x0 [column_x $c]; set y0 [row_y $r]
    rect metal4 [expr {$x0 + 7.0}] [expr {$y0 + 15.5}] [expr {$x0 + 9.2}] [expr {$y0 + 17.3}]
}
for {set c 0} {$c < 8} {incr c} { dummy_short $c 0; dummy_short $c 2 }
dummy_short 0 1
dummy_short 7 1

# Join the dummies' bottom plates: across the top row, down the sides, across the middle gap of
# the bottom row (the other bottom gaps carry the exits)
for {set c 0} {$c < 7} {incr c} {
    set x [expr {[column_x $c] + $cell_w}]
    rect metal3 $x [expr {[row_y 2] + 8.0}] [expr {$x + $column_gap}] [expr {[row_y 2] + 9.0}]
}
foreach c {0 7} {
    foreach r {0 1} {
        set y [expr {[row_y $r] + $cell_h}]
        rect metal3 [expr {[column_x $c] + 7.6}] $y [expr {[column_x $c] + 8.6}] [expr {$y + $row_gap}]
    }
}
rect metal3 [expr {[column_x 3] + $cell_w}] [expr {[row_y 0] + 8.0}] [column_x 4] [expr {[row_y 0] + 9.0}]

# Take each bottom dummy to vss from the middle of its top plate
for {set c 0} {$c < 8} {incr c} {
    set x [expr {[column_x $c] + $cell_w / 2.0}]
    set ty $track_y(a,vss)
    drop $x [expr {$ty - 0.2}] [expr {[row_y 0] + 1.0}] [list $ty]
    join_at a vss $x
}

# Exits of a unit, both on metal4 and down the gap on the unit's outer side: the bottom plate from
# its strip along the top edge to the gap's far lane, the top plate from its lower corner to the
# near lane. A vss lane shields them from the neighbouring unit's plates, whose charge moves while
# C1 floats. The n side mirrors the p side, and every unit has the same exits, so C1 and C2 see the
# same wiring. Metal3 keeps out of the gaps: it must stand 1.34 um from another unit's plate.
proc exit_rect {layer side xc x0 y0 x1 y1} {
    if {$side eq "n"} { set t [expr {2 * $xc - $x0}]; set x0 [expr {2 * $xc - $x1}]; set x1 $t }
    rect $layer $x0 $y0 $x1 $y1
}
proc exit_x {side xc x} { return [expr {$side eq "p" ? $x : 2 * $xc - $x}] }
foreach pair $array_nets c {1 2 3 4 5 6} {
    lassign $pair top_net bottom_net
    set side [expr {$c < 4 ? "p" : "n"}]
    set x0 [column_x $c]; set y0 [row_y 1]; set xc [expr {$x0 + $cell_w / 2.0}]
    set shield [expr {$x0 - $column_gap + 0.46}]
    set far [expr {$x0 - $column_gap + 1.16}]
    set near [expr {$x0 - 0.46}]

    # shield: from the unit's top edge down to the vss track
    set xs [exit_x $side $xc $shield]
    set ty $track_y(a,vss)
    drop $xs [expr {$ty - 0.2}] [expr {$y0 + 17.64}] [list $ty]
    join_at a vss $xs

    # bottom plate: strip to the far lane
    exit_rect metal4 $side $xc [expr {$far - 0.2}] [expr {$y0 + 17.16}] [expr {$x0 + 1.0}] [expr {$y0 + 17.64}]
    set xb [exit_x $side $xc $far]
    set ty $track_y(a,$bottom_net)
    drop $xb [expr {$ty - 0.2}] [expr {$y0 + 17.64}] [list $ty]
    join_at a $bottom_net $xb

    # Keep other nets' risers 3 um from a C1 bottom drop, which floats between divisions
    if {[string match c1b* $bottom_net]} {
        lappend metal4 [list [expr {$xb - 3.0}] [expr {$ty - 0.2}] [expr {$xb + 3.0}] [expr {$y0 + 17.64}]]
    }

    # top plate: lower corner to the near lane
    exit_rect metal4 $side $xc [expr {$near - 0.2}] [expr {$y0 + 0.1}] [expr {$x0 + 1.2}] [expr {$y0 + 1.2}]
    set xt [exit_x $side $xc $near]
    set ty $track_y(a,$top_net)
    drop $xt [expr {$ty - 0.2}] [expr {$y0 + 1.2}] [list $ty]
    join_at a $top_net $xt
}

# Trim plate: while C1 floats between divisions, its bottom node loses charge through its 1.2 fF to
# C2's bottom node, which swings by the division's voltage, and the ratio falls by about 0.1%. The
# n side's C1 bottom node is drawn 2.4 fF larger than its C2 node, which makes up for that there;
# a metal2 plate on vss under C1p gives the p side a like surplus.
set trim {p {6.0 6.0}}
foreach {side c} {p 2} {
    lassign [dict get $trim $side] w h
    set x0 [column_x $c]; set y0 [row_y 1]; set xc [expr {$x0 + $cell_w / 2.0}]
    set lead [expr {$x0 - $column_gap / 2.0}]
    set ty $track_y(a,vss)
    exit_rect metal2 $side $xc [expr {$x0 + 0.6}] [expr {$y0 + 0.6}] [expr {$x0 + 0.6 + $w}] [expr {$y0 + 0.6 + $h}]
    exit_rect metal2 $side $xc [expr {$lead - 0.15}] [expr {$y0 + 0.6}] [expr {$x0 + 1.6}] [expr {$y0 + 0.9}]
    exit_rect metal2 $side $xc [expr {$lead - 0.15}] [expr {$ty - 0.14}] [expr {$lead + 0.15}] [expr {$y0 + 0.9}]
    set xl [on_grid [exit_x $side $xc $lead]]
    rect metal2 [expr {$xl - 0.2}] [expr {$ty - 0.2}] [expr {$xl + 0.2}] [expr {$ty + 0.2}]
    rect via2 [expr {$xl - 0.14}] [expr {$ty - 0.14}] [expr {$xl + 0.14}] [expr {$ty + 0.14}]
    join_at a vss $xl
}

# ---- booster capacitors ----------------------------------------------------------------------

# Each booster's Cb stands under its column; its plates rise on metal4 to the d tracks
foreach cap $caps {
    lassign $cap name row cw x0
    mim $name.cb $cw $x0 $cap_y
    set ox [expr {$x0 + $cw / 2.0 + 0.93}]; set oy [expr {$cap_y + $cw / 2.0 + 0.2}]
    set xt [expr {$ox - 0.2}]
    set ty $track_y(d,[track_key $name.bt $row])
    drop $xt [expr {$oy + $cw / 2.0 - 0.6}] [expr {$ty + 0.2}] [list $ty]
    join_at d $name.bt $xt
    set xb [expr {$ox + $cw / 2.0 + 0.67}]
    set ty $track_y(d,[track_key $name.bb $row])
    drop $xb [expr {$oy + $cw / 2.0}] [expr {$ty + 0.2}] [list $ty]
    join_at d $name.bb $xb
}

# ---- risers ----------------------------------------------------------------------------------

# Find the free x nearest to x for a metal4 riser over y0..y1, within lo..hi
proc free_x {x y0 y1 lo hi} {
    global metal4
    for {set step 0} {$step < 400} {incr step} {
        foreach sign {1 -1} {
            set candidate [expr {$x + $sign * $step * 0.35}]
            if {$candidate < $lo || $candidate > $hi} { continue }
            set clear 1
            foreach shape $metal4 {
                lassign $shape sx0 sy0 sx1 sy1
                if {$candidate + 0.52 > $sx0 && $candidate - 0.52 < $sx1 && $y1 + 0.3 > $sy0 && $y0 - 0.3 < $sy1} {
                    set clear 0; break
                }
            }
            if {$clear} { return $candidate }
        }
    }
    error "no room for a riser near $x"
}

# Join each net that has tracks in more than one channel
set nets {}
dict for {key xs} $points { lappend nets [lindex [split $key ,] 1] }
foreach net [lsort -unique $nets] {
    set heights {}; set xs {}; set found {}
    foreach channel $channel_order {
        if {[dict exists $points $channel,$net]} {
            set key [track_of $channel $net]
            lappend heights $track_y($channel,$key)
            lappend found $channel
            lappend xs {*}[dict get $points $channel,$net]
        }
    }
    if {[llength $found] < 2} { continue }
    set mean [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set lo 0.5; set hi [expr {$ax0 + 138.0}]
    if {[regexp {^(b\w+)\.} $net -> owner]} { lassign [dict get $columns_of $owner] lo hi; set lo [expr {$lo + 0.5}]; set hi [expr {$hi - 0.5}] }
    set y0 [expr {[tcl::mathfunc::min {*}$heights] - 0.2}]
    set y1 [expr {[tcl::mathfunc::max {*}$heights] + 0.2}]
    set x [free_x $mean $y0 $y1 $lo $hi]
    drop $x $y0 $y1 $heights
    foreach channel $found { join_at $channel $net $x }
}

# ---- tracks and ports ------------------------------------------------------------------------

# Each net's track runs between its outermost points; a port's track in its highest channel runs
# on to the left edge, where it is labelled
set edge 0.3
foreach port $ports { set port_channel($port) "" }
foreach channel $channel_order {
    foreach port $ports {
        if {[dict exists $points $channel,$port] || ($channel eq "b1" && $port in $unused_ports)} {
            set port_channel($port) $channel
        }
    }
}
foreach port $unused_ports { join_at b1 $port 3.0 }
set extent [dict create]
dict for {key xs} $points {
    lassign [split $key ,] channel net
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {$net in $ports && $port_channel($net) eq $channel} { set x0 $edge }
    dict set extent $key [list $x0 $x1]
}

# Run the shields across the channel, and join them to vss by a strap at its right end
set shields {shield.1 shield.2 shield.3}
set right 0.0
dict for {key range} $extent {
    if {[string match a,* $key]} { set right [expr {max($right, [lindex $range 1])}] }
}
set right [expr {$right + 0.6}]
foreach shield $shields { dict set extent a,$shield [list $edge [expr {$right + 0.3}]] }
dict set extent a,vss [list [lindex [dict get $extent a,vss] 0] [expr {$right + 0.3}]]
set heights [list $track_y(a,vss)]
foreach shield $shields { lappend heights $track_y(a,$shield) }
drop $right [expr {[tcl::mathfunc::min {*}$heights] - 0.2}] [expr {[tcl::mathfunc::max {*}$heights] + 0.2}] $heights

# Give the C1 and C2 top tracks of a side the same length in every channel. The bottom tracks
# keep their own spans: stretched, each would pass under the other's stubs.
foreach {one other} {c1tp c2tp c1tn c2tn} {
    foreach channel $channel_order {
        if {![dict exists $extent $channel,$one] || ![dict exists $extent $channel,$other]} { continue }
        lassign [dict get $extent $channel,$one] a0 a1
        lassign [dict get $extent $channel,$other] b0 b1
        set both [list [expr {min($a0, $b0)}] [expr {max($a1, $b1)}]]
        dict set extent $channel,$one $both
        dict set extent $channel,$other $both
    }
}

# Give the two c2r gate lines the same length in every channel, the shorter one stretched on its
# outer end: the charge that each c2r switch leaves on C2 follows its gate's lift, so the two
# lines must carry the same load.
foreach channel $channel_order {
    if {![dict exists $extent $channel,grs_p] || ![dict exists $extent $channel,grs_n]} { continue }
    lassign [dict get $extent $channel,grs_p] p0 p1
    lassign [dict get $extent $channel,grs_n] n0 n1
    set extra [expr {($p1 - $p0) - ($n1 - $n0)}]
    if {$extra > 0} {
        dict set extent $channel,grs_n [list $n0 [expr {$n1 + $extra}]]
    } else {
        dict set extent $channel,grs_p [list [expr {$p0 + $extra}] $p1]
    }
}

set used [dict create]
dict for {key range} $extent {
    lassign [split $key ,] channel net
    lassign $range x0 x1
    set track [track_of $channel $net]
    set y $track_y($channel,$track)
    foreach other [expr {[dict exists $used $channel,$track] ? [dict get $used $channel,$track] : {}}] {
        lassign $other o0 o1 onet
        if {$x0 < $o1 + 0.3 && $x1 > $o0 - 0.3} { error "tracks of $net and $onet overlap in $channel" }
    }
    dict lappend used $channel,$track [list $x0 $x1 $net]
    rect metal3 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    if {$net in $ports && $port_channel($net) eq $channel} {
        box values [on_grid $x0]um [on_grid [expr {$y - 0.2}]]um [on_grid [expr {$x0 + 1.0}]]um [on_grid [expr {$y + 0.2}]]um
        label $net c metal3
        port make
    }
}

# ---- write -----------------------------------------------------------------------------------

select top cell
puts "cdn: [llength $terms] terminals, [dict size $extent] track segments"
puts "cdn: bounding box [box values] (internal units of 5 nm)"
file mkdir [file dirname $out]
gds write $out
puts "cdn: wrote $out"
quit -noprompt
