# gigtune_bank: switched series-capacitance bank, drawn from the kit's generators

# sizes, read against spice/gigtune_bank.spice
set unit_side 9.66                            ;# the unit MIM of C_F and of every binary unit
set fixed_units 7                             ;# C_F in unit MIMs
# unit: {nmos w ng} {pmos w ng}, totals in um
set switch_size {
    0 {{114.3 25} {300.0 67}}
    1 {{228.6 51} {600.0 133}}
    2 {{457.1 102} {1200.0 267}}
}
set switch_length {n 0.45 p 0.40}
set contact_cover 40                          ;# percent of each switch finger contacted, for less drain metal on X_i
set max_fingers 134                           ;# fingers of the longest band row
# switch straps: average drain current a switch at ff, 2.5 V, code 111 (mA), scaled by width
# from the stage's 40 mA, and heights in um
set drain_current {0 6 1 12 2 23}
set strap_density 2.0                         ;# mA/um, Metal2 to Metal4
set drain_min 0.6
set source_height 0.9
set landing_height 2.3                        ;# drain trunk landing, two rows of TopVia1
set bus_opening 6.0                           ;# TopMetal2 supply buses over the drain trunks
set bus_spine 5.0
set cap_rows_lower {p2 p1 n0}                 ;# coupling MIM rows, from the gate channel outward
set cap_rows_upper {n2 n1 p0}
# unit: {N gate coupling side, tiles a side} {P gate ...}
set coupling_size {
    0 {{24.98 1} {17.29 2}}
    1 {{17.665 2} {24.455 2}}
    2 {{24.98 2} {23.055 3}}
}
# unit: {N gate rppd w l} {P gate rppd w l}
set bias_size {
    0 {{1.00 6.31} {1.00 3.29}}
    1 {{1.00 3.16} {1.21 2.00}}
    2 {{1.27 2.00} {2.43 2.00}}
}
set rhigh_size {0.5 16}
set mid_cap_side 20
# bias-line selectors, per unit: w of the one-finger hv devices, {w ng} of the lv pass devices
set selector_size {
    0 {ND 1.0 NU 1.2 NV 1.0 NA {30.0 8} NO 1.2 LP 1.0 LN 0.5 PU 1.0 PD 1.0 PE 1.0 PA {30.0 8} PO 1.2}
    1 {ND 1.2 NU 2.4 NV 1.2 NA {60.0 16} NO 2.4 LP 1.0 LN 0.5 PU 1.2 PD 1.2 PE 1.2 PA {60.0 15} PO 2.4}
    2 {ND 2.4 NU 4.8 NV 2.4 NA {120.0 30} NO 4.8 LP 2.0 LN 1.0 PU 2.4 PD 2.4 PE 2.4 PA {120.0 30} PO 4.8}
}

# floorplan, um
set pitch 11.5                                ;# unit MIM array pitch
set array_inner 64.0                          ;# array and band segments start this far from the centre line
set array_bottom 0.0

load gigtune_bank -force
snap internal
set sgn 1

# drawing helpers; a side is drawn in its own x (outward from the centre), mirrored by sgn
proc grid5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc um {v} { return "[format %.3f [grid5 $v]]um" }
# Magic puts cuts 5 nm inside a via area (none for a contact), so a cut area paints its
# metals over the whole region and its cuts over a region shrunk to the enclosure rules.
array set cut_rule {
    via1 {metal1 metal2 0.19 0.06} via2 {metal2 metal3 0.19 0.06} via3 {metal3 metal4 0.19 0.06}
    via4 {metal4 metal5 0.19 0.06} via5 {metal5 metal6 0.42 0.33} via6 {metal6 metal7 0.9 0}
    hvpsc {hvpsd metal1 0.16 0.07} hvnsc {hvnsd metal1 0.16 0.07} psc {psd metal1 0.16 0.07} nsc {nsd metal1 0.16 0.07}
}
proc paint_box {layer a y1 b y2} {
    box values [um $a] [um $y1] [um $b] [um $y2]
    paint $layer
}
proc shrink {lo hi size margin} {
    set w [expr {max($hi - $lo - 2 * $margin, min($hi - $lo, $size + 0.02))}]
    set c [expr {($lo + $hi) / 2.0}]
    return [list [expr {$c - $w / 2.0}] [expr {$c + $w / 2.0}]]
}
proc rect {layer x1 y1 x2 y2} {
    set a [expr {$::sgn * $x1}]
    set b [expr {$::sgn * $x2}]
    if {$a > $b} { lassign [list $b $a] a b }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    if {![info exists ::cut_rule($layer)]} {
        paint_box $layer $a $y1 $b $y2
        return
    }
    lassign $::cut_rule($layer) lower upper size margin
    paint_box $lower $a $y1 $b $y2
    paint_box $upper $a $y1 $b $y2
    lassign [shrink $a $b $size $margin] a b
    lassign [shrink $y1 $y2 $size $margin] y1 y2
    paint_box $layer $a $y1 $b $y2
}
proc vias {layers x1 y1 x2 y2} {
    foreach layer $layers { rect $layer $x1 $y1 $x2 $y2 }
}
proc mark {name layer x1 y1 x2 y2} {
    set a [expr {$::sgn * $x1}]
    set b [expr {$::sgn * $x2}]
    if {$a > $b} { lassign [list $b $a] a b }
    box values [um $a] [um $y1] [um $b] [um $y2]
    label $name c $layer
    select area label
    port make
    select clear
}
proc place {def x y {orient 0}} {
    box values 0 0 0 0
    getcell $def $orient child 0 0 parent [um [expr {$::sgn * $x}]] [um $y]
}
array set made {}
proc device {kind params} {
    set key "$kind $params"
    if {![info exists ::made($key)]} {
        set ::made($key) [magic::gencell_makecell sg13g2::$kind {*}[dict merge [sg13g2::${kind}_defaults] $params]]
    }
    return $::made($key)
}
proc mos {kind w l nf {cover 100}} {
    return [device $kind [list w $w l $l nf $nf conn_gates 1 botc 0 viagate 0 viasrc 0 viadrn 0 guard 0 diffcov $cover]]
}
proc finger {w ng} { return [grid5 [expr {double($w) / $ng}]] }

# every transistor instance placed, for the finger folding of the extraction
set instances {}
proc record {kind gate a b l nf} { lappend ::instances "$kind $gate $a $b $l $nf" }

# stacks from one metal up to another
set stack_layers {via1 via2 via3 via4 via5 via6}
proc stack {from to x1 y1 x2 y2} {
    vias [lrange $::stack_layers [expr {$from - 1}] [expr {$to - 2}]] $x1 $y1 $x2 $y2
}

# transistor geometry: columns at L + 0.38, active centred 0.095 below the cell origin
proc fet_frame {l nf fw x0 ylo} {
    set pitch [expr {$l + 0.38}]
    set xc [expr {$x0 + $nf * $pitch / 2.0}]
    set yc [expr {$ylo + $fw / 2.0 + 0.095}]
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} { lappend cols [expr {$xc + ($k - $nf / 2.0) * $pitch}] }
    return [list $xc $yc $cols [expr {$ylo + $fw}]]
}
proc tap_type {kind} {
    return [dict get {sg13_hv_nmos hvpsc sg13_hv_pmos hvnsc sg13_lv_nmos psc sg13_lv_pmos nsc} $kind]
}

# Drain straps are sized to the largest share of the switch current that one strap section
# carries to its trunk, at 2 mA/um on each of Metal2 to Metal4, so that X_i sees as little
# metal beside the source and gate straps as the current allows.
proc drain_height {left right trunks current} {
    set xs [lsort -real [lmap x $trunks { expr {$x - 1.5 >= $left && $x + 1.5 <= $right ? $x : [continue]} }]]
    if {![llength $xs]} { error "gigtune_bank: a band has no drain trunk" }
    set span [expr {$right - $left}]
    set share [expr {max([lindex $xs 0] - $left, $right - [lindex $xs end])}]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        set share [expr {max($share, ($b - $a) / 2.0)}]
    }
    set h [expr {$current * $share / $span / (3 * $::strap_density)}]
    return [expr {max($::drain_min, ceil($h * 20.0) / 20.0)}]
}

# band segment: a row of generator instances one finger pitch apart, narrow source strap and tap
# below, drain strap midway up to the gate strip
proc band {kind l counts fw x0 ylo gate_x trunks current} {
    set cols {}
    set drains {}
    foreach nf $counts {
        lassign [fet_frame $l $nf $fw $x0 $ylo] xc yc part yhi
        place [mos $kind $fw $l $nf $::contact_cover] $xc $yc
        set k 0
        foreach x $part {
            lappend cols $x
            lappend drains [expr {$k % 2 == 0}]
            incr k
        }
        set x0 [expr {[lindex $part end] + 2 * ($l + 0.38)}]
    }
    set left [expr {[lindex $cols 0] - 0.15}]
    set right [expr {[lindex $cols end] + 0.15}]
    set source [list [expr {$ylo + 0.07}] [expr {$ylo + 0.07 + $::source_height}]]
    # Contacts, and their metal1, cover only the middle of each finger, so that the drain
    # stripes face the source stripes over that length alone. The drain strap sits midway
    # between the source strap and the gate strip, or as high as the contacts reach.
    set centre [expr {$ylo + $fw / 2.0}]
    set reach [expr {$::contact_cover / 100.0 * ($fw - 0.14) / 2.0}]
    set h [drain_height $left $right $trunks $current]
    set mid [expr {min(([lindex $source 1] + $yhi + 0.3) / 2.0, $centre + $reach - $h / 2.0)}]
    set drain [list [expr {$mid - $h / 2.0}] [expr {$mid + $h / 2.0}]]
    if {[lindex $drain 0] < max($centre - $reach, [lindex $source 1] + 0.21)} {
        error "gigtune_bank: drain strap taller than the contacted part of its fingers"
    }
    foreach x $cols is_drain $drains {
        if {!$is_drain} {
            # source stripe down to its strap
            rect via1 [expr {$x - 0.15}] [lindex $source 0] [expr {$x + 0.15}] [lindex $source 1]
            rect metal1 [expr {$x - 0.15}] [lindex $source 1] [expr {$x + 0.15}] $centre
        } else {
            rect via1 [expr {$x - 0.15}] [lindex $drain 0] [expr {$x + 0.15}] [lindex $drain 1]
        }
    }
    rect metal2 $left [lindex $source 0] $right [lindex $source 1]
    rect metal2 $left [lindex $drain 0] $right [lindex $drain 1]
    vias {via2 via3} $left [lindex $drain 0] $right [lindex $drain 1]
    # tap tied to the source strap
    set tap_lo [expr {$ylo - 1.06}]
    rect [tap_type $kind] $left $tap_lo $right [expr {$ylo - 0.6}]
    rect via1 $left $tap_lo $right [expr {$ylo - 0.6}]
    rect metal2 $left $tap_lo $right [lindex $source 1]
    # gate strip, carried inward on metal3 to its spine
    rect metal1 $left [expr {$yhi + 0.14}] $right [expr {$yhi + 0.9}]
    vias {via1 via2} $left [expr {$yhi + 0.3}] $right [expr {$yhi + 0.9}]
    rect metal3 [expr {$gate_x - 0.4}] [expr {$yhi + 0.3}] $right [expr {$yhi + 0.9}]
    vias {via3} [expr {$gate_x - 0.4}] [expr {$yhi + 0.3}] [expr {$gate_x + 0.4}] [expr {$yhi + 0.9}]
    return [list $left $right $source $drain [expr {$yhi + 0.9}] $tap_lo]
}

# small transistor on tracks: drain and gate stubs up, source and bulk stubs down (metal3)
proc bus_fet {kind l nf fw x0 ylo nets} {
    lassign $nets drain gate source bulk
    lassign [fet_frame $l $nf $fw $x0 $ylo] xc yc cols yhi
    place [mos $kind $fw $l $nf] $xc $yc
    record $kind $gate $drain $source $l $nf
    set left [expr {[lindex $cols 0] - 0.15}]
    set right [expr {[lindex $cols end] + 0.15}]
    set mid [expr {$ylo + $fw / 2.0}]
    rect metal1 $left [expr {$yhi + 0.14}] $right [expr {$yhi + 0.6}]
    set k 0
    foreach x $cols {
        set a [expr {$x - 0.15}]
        set b [expr {$x + 0.15}]
        rect metal2 $a [expr {$mid - 0.33}] $b [expr {$mid + 0.15}]
        vias {via1 via2} $a [expr {$mid - 0.15}] $b [expr {$mid + 0.15}]
        if {$k % 2} {
            stub $source $a $b [expr {$mid + 0.15}] down
            rect metal2 $a [expr {$yhi + 0.14}] $b [expr {$yhi + 0.64}]
            vias {via1 via2} $a [expr {$yhi + 0.22}] $b [expr {$yhi + 0.52}]
            stub $gate $a $b [expr {$yhi + 0.22}] up
        } else {
            stub $drain $a $b [expr {$mid - 0.15}] up
        }
        incr k
    }
    rect [tap_type $kind] $left [expr {$ylo - 1.06}] $right [expr {$ylo - 0.6}]
    set a [expr {[lindex $cols 0] - 0.15}]
    set b [expr {$a + 0.3}]
    rect metal2 $a [expr {$ylo - 1.3}] $b [expr {$ylo - 0.76}]
    vias {via1 via2} $a [expr {$ylo - 0.98}] $b [expr {$ylo - 0.68}]
    stub $bulk $a $b [expr {$ylo - 0.68}] down
    return [list $left $right [expr {$yhi + 0.64}]]
}
# a stub runs from y to the track of its net; tracks are drawn once every stub is known
proc stub {net a b y dir} {
    set y2 [dict get $::track $net]
    if {$dir eq "up"} { set y2 [expr {$y2 + 0.5}] }
    rect metal3 $a $y $b $y2
    set t [dict get $::track $net]
    rect via3 $a $t $b [expr {$t + 0.5}]
    lappend ::track_x($net) [expr {$::sgn * $a}] [expr {$::sgn * $b}]
}
proc tracks {{extra {}}} {
    set saved $::sgn
    set ::sgn 1
    foreach net [dict keys $::track] {
        if {![info exists ::track_x($net)]} continue
        set xs [concat $::track_x($net) [dict get [dict merge [dict create $net {}] $extra] $net]]
        set t [dict get $::track $net]
        rect metal4 [tcl::mathfunc::min {*}$xs] $t [tcl::mathfunc::max {*}$xs] [expr {$t + 0.5}]
    }
    set ::sgn $saved
    array unset ::track_x
}

# MIM tiles: generator array, bottom plates bridged, top plates strapped on TopMetal2
proc mim_block {side tiles xc yc top_net} {
    set def [device cap_cmim [list w $side l $side nx $tiles ny $tiles]]
    place $def $xc $yc
    set step [expr {$side + 1.8}]
    set half [expr {$side / 2.0 + 0.6}]
    set span [expr {($tiles - 1) * $step / 2.0}]
    # straps 1.65 um inside the tiles: 5.1 um between straps, the TopMetal2 space beside a
    # line wider than 5 um over a run past 50 um (TM2.bR); TopVia2 0.4 um inside the strap
    set inset 1.65
    for {set i 0} {$i < $tiles} {incr i} {
        set x [expr {$xc - $span + $i * $step}]
        for {set j 0} {$j < $tiles} {incr j} {
            set y [expr {$yc - $span + $j * $step}]
            set r [expr {$side / 2.0 - $inset - 0.4}]
            rect via6 [expr {$x - $r}] [expr {$y - $r}] [expr {$x + $r}] [expr {$y + $r}]
            if {$i + 1 < $tiles} { rect metal5 [expr {$x + $half - 0.1}] [expr {$y - 1.5}] [expr {$x + $step - $half + 0.1}] [expr {$y + 1.5}] }
            if {$j + 1 < $tiles} { rect metal5 [expr {$x - 1.5}] [expr {$y + $half - 0.1}] [expr {$x + 1.5}] [expr {$y + $step - $half + 0.1}] }
        }
        rect metal7 [expr {$x - $side / 2.0 + $inset}] [expr {$yc - $span - $side / 2.0 + $inset}] [expr {$x + $side / 2.0 - $inset}] [expr {$yc + $span + $half}]
    }
    set top [expr {$yc + $span + $half}]
    rect metal7 [expr {$xc - $span - $side / 2.0 + $inset}] [expr {$top - 4}] [expr {$xc + $span + $side / 2.0 - $inset}] $top
    mark $top_net metal7 [expr {$xc - 1}] [expr {$top - 3}] [expr {$xc + 1}] [expr {$top - 1}]
    return [list [expr {$xc - $span - $half}] [expr {$yc - $span - $half}] [expr {$xc + $span + $half}] [expr {$yc + $span + $half}]]
}

# Unit MIM array. The fourteen cells of a side sit in two rows of seven, interleaved about
# the array's centre so that a linear gradient cancels in C_F and in every binary unit.
# Fourteen cells leave unit 0 and one C_F cell as a pair half a pitch either side of it.
# Rows top first, columns from the inner edge; F is C_F, digits are the binary units.
set core_map {
    {F 2 F F 1 2 F}
    {F 2 1 0 F 2 F}
}
foreach {kind count} [list F $fixed_units 0 1 1 2 2 4] {
    if {[llength [lsearch -all [concat {*}$core_map] $kind]] != $count} {
        error "gigtune_bank: the array map needs $count cells of $kind"
    }
}
set ax0 $array_inner
set ay0 $array_bottom
set ax1 [expr {$ax0 + 9 * $pitch}]
set ay1 [expr {$ay0 + 4 * $pitch}]
# bus rows below and above the array, metal3
set low_bus {X0 -6 X1 -9 X2 -12 PRI -16}
set high_bus {X0 5 X1 8 X2 11 PRI 15}
set channel {X0 12.0 X1 14.5 X2 17.0}
# band order from the array upward
set band_order {n0 n1 n2 p0 p1 p2}
# TopMetal1 trunks over the bands: drains at column boundaries, supplies at column centres
# Every band starts at the inner edge, so unit 2 takes column 3 to shorten its N strap's
# inner section, and unit 1 column 6 for its long P band.
set drain_trunks {0 {1} 1 {2 6} 2 {3 4 5 7}}
set ring_trunk 4

proc cell_x {c} { return [expr {$::ax0 + ($c + 0.5) * $::pitch}] }
proc cell_y {r} { return [expr {$::ay0 + ($r + 0.5) * $::pitch}] }

proc draw_array {} {
    set unit [device cap_cmim [list w $::unit_side l $::unit_side]]
    set half [expr {$::unit_side / 2.0 + 0.6}]
    set ring {}
    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < 9} {incr c} {
            place $unit [cell_x $c] [cell_y $r]
            if {$r == 0 || $r == 3 || $c == 0 || $c == 8} { lappend ring [list $r $c] }
        }
    }

    # The dummy ring gives every core cell the same neighbours at the etch edge. Each dummy
    # is shorted through TopMetal2 and the ring's bottom plates are joined and held at VSS,
    # so LVS drops them.
    foreach rc $ring {
        lassign $rc r c
        set x [cell_x $c]
        set y [cell_y $r]
        if {$r == 0 || $r == 3} {
            set dir [expr {$r == 0 ? -1 : 1}]
            set edge [expr {$r == 0 ? $::ay0 : $::ay1}]
            set p0 [expr {$edge + $dir * 0.52}]
            set p1 [expr {$edge + $dir * 2.72}]
            rect via6 [expr {$x - 1.3}] [expr {$y - 2}] [expr {$x + 1.3}] [expr {$y + 2}]
            rect metal7 [expr {$x - 1.3}] [expr {$y - 2}] [expr {$x + 1.3}] $p1
            rect metal5 [expr {$x - 1.3}] $y [expr {$x + 1.3}] $p1
            vias {via5 via6} [expr {$x - 1.3}] $p0 [expr {$x + 1.3}] $p1
        } else {
            set dir [expr {$c == 0 ? -1 : 1}]
            set edge [expr {$c == 0 ? $::ax0 : $::ax1}]
            # the top-plate strip holds the other slot
            set slot [expr {$c == 0 ? -1 : 1}]
            set s0 [expr {$y + $slot * 1.0}]
            set s1 [expr {$y + $slot * 3.6}]
            set p0 [expr {$edge + $dir * 0.52}]
            set p1 [expr {$edge + $dir * 2.72}]
            rect via6 [expr {$x - 2}] $s0 [expr {$x + 2}] $s1
            rect metal7 $p1 $s0 $x $s1
            rect metal5 $p1 $s0 $x $s1
            vias {via5 via6} $p0 $s0 $p1 $s1
        }
        if {($r == 0 || $r == 3) && $c < 8} {
            rect metal5 [expr {$x + $half - 0.1}] [expr {$y - 1.5}] [expr {$x + $::pitch - $half + 0.1}] [expr {$y + 1.5}]
        }
        if {($c == 0 || $c == 8) && $r < 3} {
            rect metal5 [expr {$x - 1.5}] [expr {$y + $half - 0.1}] [expr {$x + 1.5}] [expr {$y + $::pitch - $half + 0.1}]
        }
    }

    # core: top plates on TopMetal2 strips (C_F to OUT inward, units to PRI outward).
    # Bottom plates leave on one metal4 stub each, straight out under the dummy rows, so
    # every cell sees the same strap and the floating plates couple only to VSS there.
    foreach r {2 1} row $::core_map {
        set y [cell_y $r]
        set out_far 0
        set pri_near 1e9
        for {set c 1} {$c <= 7} {incr c} {
            set kind [lindex $row [expr {$c - 1}]]
            set x [cell_x $c]
            if {$kind eq "F"} {
                set net PRI
                rect via6 [expr {$x - 4}] [expr {$y + 1}] [expr {$x + 4}] [expr {$y + 3.6}]
                set out_far [expr {max($out_far, $x + 4)}]
            } else {
                set net X$kind
                rect via6 [expr {$x - 4}] [expr {$y - 3.6}] [expr {$x + 4}] [expr {$y - 1}]
                set pri_near [expr {min($pri_near, $x - 4)}]
            }
            rect via4 [expr {$x - 1}] [expr {$y - 2}] [expr {$x + 1}] [expr {$y + 2}]
            if {$r == 1} {
                set b [expr {$::ay0 + [dict get $::low_bus $net]}]
                rect metal4 [expr {$x - 1}] $b [expr {$x + 1}] [expr {$y + 2}]
            } else {
                set b [expr {$::ay1 + [dict get $::high_bus $net]}]
                rect metal4 [expr {$x - 1}] [expr {$y - 2}] [expr {$x + 1}] [expr {$b + 2}]
                set start [expr {[dict exists $::high_start $net] ? [dict get $::high_start $net] : 1e9}]
                dict set ::high_start $net [expr {min($start, $x - 1)}]
            }
            rect via3 [expr {$x - 1}] $b [expr {$x + 1}] [expr {$b + 2}]
        }
        rect metal7 [expr {$::ax0 - 10}] [expr {$y + 1}] $out_far [expr {$y + 3.6}]
        rect metal7 $pri_near [expr {$y - 3.6}] [expr {$::ax1 + 10}] [expr {$y - 1}]
    }
}

# one side: array, buses, resistors, switch bands, gate spines and coupling MIMs
proc draw_side {tag} {
    global ax0 ax1 ay0 ay1
    set ::high_start {}
    foreach {unit slots} $::drain_trunks {
        dict set ::high_start X$unit [expr {$ax0 + [lindex [lsort -integer $slots] 0] * $::pitch - 1.5}]
    }
    draw_array
    set rx [expr {$ax0 - 12 - [lindex $::rhigh_size 1] / 2.0 - 0.24}]
    set head [expr {[lindex $::rhigh_size 1] / 2.0 + 0.24}]
    set rdef [device rhigh [list w [lindex $::rhigh_size 0] l [lindex $::rhigh_size 1] bar 0 guard 0]]

    # buses below: each ends on its DC resistor to OUT, then runs out to the side channel
    foreach {net dy} $::low_bus {
        set y [expr {$ay0 + $dy}]
        set outer [expr {$net eq "PRI" ? $ax1 + 9.5 : $ax1 + [dict get $::channel $net] + 1.5}]
        rect metal3 [expr {$rx + $head - 0.4}] $y $outer [expr {$y + 2}]
        place $rdef $rx [expr {$y + 1}] 90
        foreach hx [list [expr {$rx + $head}] [expr {$rx - $head}]] {
            rect metal2 [expr {$hx - 0.4}] [expr {$y + 0.75}] [expr {$hx + 0.4}] [expr {$y + 1.25}]
            rect via2 [expr {$hx - 0.3}] [expr {$y + 0.8}] [expr {$hx + 0.3}] [expr {$y + 1.2}]
        }
    }
    # buses above start at their innermost stub or trunk
    foreach {net dy} $::high_bus {
        set y [expr {$ay1 + $dy}]
        set outer [expr {$net eq "PRI" ? $ax1 + 9.5 : $ax1 + [dict get $::channel $net] + 1.5}]
        rect metal3 [dict get $::high_start $net] $y $outer [expr {$y + 2}]
    }
    foreach {net dx} $::channel {
        set y0 [expr {$ay0 + [dict get $::low_bus $net]}]
        set y1 [expr {$ay1 + [dict get $::high_bus $net]}]
        rect metal4 [expr {$ax1 + $dx}] $y0 [expr {$ax1 + $dx + 1.5}] [expr {$y1 + 2}]
        vias {via3} [expr {$ax1 + $dx}] $y0 [expr {$ax1 + $dx + 1.5}] [expr {$y0 + 2}]
        vias {via3} [expr {$ax1 + $dx}] $y1 [expr {$ax1 + $dx + 1.5}] [expr {$y1 + 2}]
    }

    # PRI: bottom-plate buses up to the TopMetal2 bus on the outer side
    foreach y [list [expr {$ay0 + [dict get $::low_bus PRI]}] [expr {$ay1 + [dict get $::high_bus PRI]}]] {
        stack 3 7 [expr {$ax1 + 6}] $y [expr {$ax1 + 9}] [expr {$y + 2}]
    }
    set port_lo [expr {$ay0 - 24}]
    rect metal7 [expr {$ax1 + 5}] $port_lo [expr {$ax1 + 10}] [expr {$ay1 + [dict get $::high_bus PRI] + 2}]
    mark PRI_$tag metal7 [expr {$ax1 + 6}] [expr {$port_lo + 0.5}] [expr {$ax1 + 9}] [expr {$port_lo + 2.5}]

    # OUT: TopMetal2 bus on the inner side, down to the resistor line
    set ox [expr {$rx - $head}]
    rect metal7 [expr {$ax0 - 10}] $port_lo [expr {$ax0 - 5}] [expr {[cell_y 2] + 3.6}]
    rect metal3 [expr {$ox - 0.4}] [expr {$ay0 - 21.5}] [expr {$ox + 0.4}] [expr {$ay0 - 4}]
    stack 3 7 [expr {$ox - 1.1}] [expr {$ay0 - 23}] [expr {$ox + 1.1}] [expr {$ay0 - 20.8}]
    rect metal7 [expr {$ox - 1.1}] [expr {$ay0 - 23}] [expr {$ax0 - 5}] [expr {$ay0 - 20.8}]
    mark OUT_$tag metal7 [expr {$ax0 - 9}] [expr {$port_lo + 0.5}] [expr {$ax0 - 6}] [expr {$port_lo + 2.5}]

    # OUT to MID resistor, inward of the OUT line
    set my [expr {$ay0 - 17}]
    place $rdef [expr {$ox - $head}] $my 90
    foreach hx [list $ox [expr {$ox - 2 * $head}]] {
        rect metal2 [expr {$hx - 0.4}] [expr {$my - 0.25}] [expr {$hx + 0.4}] [expr {$my + 0.25}]
        rect via2 [expr {$hx - 0.3}] [expr {$my - 0.2}] [expr {$hx + 0.3}] [expr {$my + 0.2}]
    }
    rect metal3 [expr {$ox - 2 * $head - 0.4}] [expr {$my - 0.3}] [expr {$ox - 2 * $head + 0.4}] [expr {$my + 0.3}]
    rect metal3 [expr {$ox - 0.4}] [expr {$my - 0.3}] [expr {$ox + 0.4}] [expr {$my + 0.3}]

    # Switch bands right above the array's drain buses. Each unit's drains rise on their own
    # TopMetal1 trunks, sources on trunks at every column centre into TopMetal2 buses, and
    # every segment has its own tap row for the latch-up rules. Gates leave at the inner end.
    set y [expr {$ay1 + 19.5}]
    set gate_spine {}
    set spine_x {n0 60.5 p0 58.9 n1 57.3 p1 55.7 n2 54.1 p2 52.5}
    set bands {}
    foreach name $::band_order {
        set type [string index $name 0]
        set unit [string index $name 1]
        set size [lindex [dict get $::switch_size $unit] [expr {$type eq "n" ? 0 : 1}]]
        lassign $size w ng
        set kind [expr {$type eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
        set l [dict get $::switch_length $type]
        set fw [finger $w $ng]
        set gx [dict get $spine_x $name]
        # Each unit's switch is 2^unit generator instances of one size, so that every instance
        # carries the same gate resistance offset per finger (the kit counts it once an instance)
        # and the units switch alike. Rows take instances up to max_fingers.
        set copies [expr {1 << $unit}]
        set sizes {}
        for {set k 0} {$k < $copies} {incr k} {
            lappend sizes [expr {$ng / $copies + ($k < $ng % $copies ? 1 : 0)}]
        }
        set rows {}
        set row {}
        foreach size $sizes {
            if {[llength $row] && [tcl::mathop::+ {*}$row] + $size > $::max_fingers} {
                lappend rows $row
                set row {}
            }
            lappend row $size
        }
        lappend rows $row
        foreach counts $rows {
            set nf [tcl::mathop::+ {*}$counts]
            if {$type eq "p" && ![info exists well_lo]} {
                set y [expr {$y + 1.5}]
                set well_lo [expr {$y - 1.06 - 0.75}]
            }
            set ylo [expr {$y + 1.06}]
            set trunks [lmap c [dict get $::drain_trunks $unit] { expr {$ax0 + $c * $::pitch} }]
            set current [expr {[dict get $::drain_current $unit] * $nf / double($ng)}]
            set b [band $kind $l $counts $fw [expr {$ax0 + 0.35}] $ylo $gx $trunks $current]
            foreach count $counts {
                record $kind G[string toupper $type]$unit$tag X$unit$tag [expr {$type eq "n" ? "VSS" : "VSTORE"}] $l $count
            }
            lappend bands [list $name $unit $type {*}$b]
            lappend gate_spine $name [lindex $b 4]
            set y [expr {[lindex $b 4] + 0.6}]
        }
        if {$type eq "n"} { set n_top $y }
    }
    set band_top $y
    set band_lo [expr {$ay1 + 19.5}]
    # TopMetal2 supply buses over the nmos and the pmos bands, 5 um apart: both are wider
    # than 5 um and run side by side across the block (TM2.bR)
    set n_bus [list [expr {$band_lo + 0.5}] [expr {$n_top - 1.0}]]
    set p_bus [list [expr {[lindex $n_bus 1] + 5.0}] [expr {$band_top - 0.5}]]
    set well_right 0
    foreach b $bands {
        if {[lindex $b 2] eq "p"} { set well_right [expr {max($well_right, [lindex $b 4])}] }
    }
    rect nwell [expr {$ax0 - 0.6}] $well_lo [expr {$well_right + 1.45}] [expr {$band_top}]

    # TopMetal1 trunks: drains land on drain straps, supplies on source straps
    foreach {unit slots} $::drain_trunks {
        foreach c $slots {
            set x [expr {$ax0 + $c * $::pitch}]
            set top 0
            foreach b $bands {
                lassign $b name u type left right source drain
                if {$u != $unit || $left > $x - 1.5 || $right < $x + 1.5} continue
                # TopVia1 needs a taller pad than a narrow strap
                set mid [expr {([lindex $drain 0] + [lindex $drain 1]) / 2.0}]
                set h [expr {max([lindex $drain 1] - [lindex $drain 0], $::landing_height) / 2.0}]
                vias {via4 via5} [expr {$x - 1.5}] [expr {$mid - $h}] [expr {$x + 1.5}] [expr {$mid + $h}]
                set top [expr {max($top, [lindex $drain 1])}]
            }
            set bus [expr {$ay1 + [dict get $::high_bus X$unit]}]
            rect metal6 [expr {$x - 1.0}] $bus [expr {$x + 1.0}] $top
            stack 3 6 [expr {$x - 1.5}] $bus [expr {$x + 1.5}] [expr {$bus + 2}]
        }
    }
    for {set c 0} {$c < 9} {incr c} {
        set x [expr {$ax0 + ($c + 0.5) * $::pitch}]
        foreach type {n p} {
            set lo 1e9
            set hi -1e9
            foreach b $bands {
                lassign $b name u t left right source drain gate tap
                if {$t ne $type || $left > $x - 1.3 || $right < $x + 1.3} continue
                vias {via2 via3 via4 via5} [expr {$x - 1.3}] $tap [expr {$x + 1.3}] [lindex $source 1]
                set lo [expr {min($lo, $tap)}]
                set hi [expr {max($hi, [lindex $source 1])}]
            }
            if {$type eq "n" && $c == $::ring_trunk} { set lo [expr {$ay1 + 0.52}] }
            if {$lo < $hi} {
                rect metal6 [expr {$x - 1.3}] $lo [expr {$x + 1.3}] $hi
                lassign [expr {$type eq "n" ? $n_bus : $p_bus}] bus_lo bus_hi
                if {min($hi, $bus_hi) > max($lo, $bus_lo)} {
                    rect via6 [expr {$x - 1.3}] [expr {max($lo, $bus_lo)}] [expr {$x + 1.3}] [expr {min($hi, $bus_hi)}]
                }
            }
        }
    }
    set ::n_bus $n_bus
    set ::p_bus $p_bus

    # gate spines up to the coupling MIMs, with the gate bias resistors beside them
    # on the bias lines' own tracks
    set route_lo [expr {$band_top + 1.5}]
    set cap_lo [expr {$route_lo + 8.5}]
    set k 0
    foreach name {n0 p0 n1 p1 n2 p2} {
        set gx [dict get $spine_x $name]
        set ys {}
        foreach {n y} $gate_spine { if {$n eq $name} { lappend ys $y } }
        set line [expr {$route_lo + 1.2 * $k}]
        set unit [string index $name 1]
        set type [string index $name 0]
        lassign [lindex [dict get $::bias_size $unit] [expr {$type eq "n" ? 0 : 1}]] rw rl
        set ry [dict get $::bias_y [expr {$type eq "n" ? "NL$unit" : "PL$unit"}]]
        set rdef2 [device rppd [list w $rw l $rl bar 0 guard 0]]
        set rc 46.5
        set rh [expr {$rl / 2.0 + 0.24}]
        place $rdef2 $rc [expr {$ry + 0.25}] 90
        set hw [expr {$rw / 2.0 - 0.07}]
        # bias head on the line's track, gate head on metal5 out to the spine
        set bx [expr {$rc - $rh}]
        vias {via2 via3} [expr {$bx - 0.18}] [expr {$ry + 0.25 - $hw}] [expr {$bx + 0.18}] [expr {$ry + 0.25 + $hw}]
        rect metal4 [expr {$bx - 0.18}] $ry 40 [expr {$ry + 0.5}]
        set gh [expr {$rc + $rh}]
        stack 2 5 [expr {$gh - 0.18}] [expr {$ry + 0.25 - $hw}] [expr {$gh + 0.18}] [expr {$ry + 0.25 + $hw}]
        rect metal5 [expr {$gh - 0.18}] [expr {$ry - 0.1}] [expr {$gx + 0.4}] [expr {$ry + 0.6}]
        rect via4 [expr {$gx - 0.4}] [expr {$ry - 0.1}] [expr {$gx + 0.4}] [expr {$ry + 0.6}]
        lappend ys [expr {$ry - 0.1}]
        rect metal4 [expr {$gx - 0.4}] [tcl::mathfunc::min {*}$ys] [expr {$gx + 0.4}] [expr {$line + 0.6}]
        rect via3 [expr {$gx - 0.4}] $line [expr {$gx + 0.4}] [expr {$line + 0.6}]
        dict set ::gate_line $name [list $gx $line]
        incr k
    }

    # coupling MIMs in two rows packed outward from the gate channel; each gate rises on
    # metal4 into its own bottom plate, for the upper row through a gap of the lower row
    set rows [list $::cap_rows_lower 46.0 $::cap_rows_upper 42.0]
    set tall_a 0
    foreach name $::cap_rows_lower {
        lassign [cap_of $name] side tiles
        set tall_a [expr {max($tall_a, $tiles * ($side + 1.8) - 0.6)}]
    }
    set gaps [list [list -1e9 46.0]]
    set row 0
    foreach {names x} $rows {
        set y0 [expr {$row == 0 ? $cap_lo : $cap_lo + $tall_a + 3}]
        foreach name $names {
            lassign [cap_of $name] side tiles
            set step [expr {$side + 1.8}]
            set size [expr {$tiles * $step - 0.6}]
            set unit [string index $name 1]
            set port [expr {[string index $name 0] eq "n" ? "DN${unit}_$tag" : "DP${unit}_$tag"}]
            mim_block $side $tiles [expr {$x + $size / 2.0}] [expr {$y0 + $size / 2.0}] $port
            # riser under one of the block's bottom tiles, clear of the lower row's plates
            set rx2 ""
            for {set i 0} {$i < $tiles && $rx2 eq ""} {incr i} {
                set t0 [expr {$x + $i * $step + 0.5}]
                set t1 [expr {$x + $i * $step + $side + 1.2 - 1.5}]
                if {$row == 0} { set rx2 [expr {$t0 + 1.5}]; break }
                foreach gap $gaps {
                    lassign $gap g0 g1
                    set lo [expr {max($t0, $g0 + 0.5)}]
                    if {$lo <= min($t1, $g1 - 1.5)} { set rx2 $lo; break }
                }
            }
            if {$rx2 eq ""} { error "gigtune_bank: no riser path to $name" }
            lassign [dict get $::gate_line $name] gx line
            rect metal3 [expr {min($gx, $rx2) - 0.4}] $line [expr {max($gx, $rx2) + 0.5}] [expr {$line + 0.6}]
            rect metal4 $rx2 $line [expr {$rx2 + 1}] [expr {$y0 + 5}]
            rect via3 $rx2 $line [expr {$rx2 + 1}] [expr {$line + 0.6}]
            rect via4 $rx2 [expr {$y0 + 1}] [expr {$rx2 + 1}] [expr {$y0 + 5}]
            if {$row == 0} { lappend gaps [list [expr {$x + $size}] [expr {$x + $size + 3.6}]] }
            set x [expr {$x + $size + 3.6}]
        }
        incr row
    }
}
proc cap_of {name} {
    set unit [string index $name 1]
    lassign [lindex [dict get $::coupling_size $unit] [expr {[string index $name 0] eq "n" ? 0 : 1}]] side tiles
    return [list $side $tiles]
}

# shared bias-line selectors in the centre, one row a unit, on metal4 tracks
set sel_base [expr {$ay1 + 17.0}]
set signal_nets {NL ENS ENSB INN ENL INP PL}
set supply_nets {VSS BN VSTORE BP}
set bias_y {}
set all_tracks {}
foreach unit {0 1 2} {
    set yb [expr {$sel_base + 20.0 * $unit}]
    set k 0
    foreach net $supply_nets { dict set all_tracks $unit $net [expr {$yb + $k}]; incr k }
    set k 0
    foreach net $signal_nets {
        set name [expr {$net in {VSS BN VSTORE BP} ? $net : "$net$unit"}]
        dict set all_tracks $unit $name [expr {$yb + 12.0 + $k}]
        if {$net in {NL PL}} { dict set bias_y $name [expr {$yb + 12.0 + $k}] }
        incr k
    }
}

proc draw_selectors {} {
    set ::sgn 1
    foreach unit {0 1 2} {
        set ::track [dict get $::all_tracks $unit]
        set sizes [dict get $::selector_size $unit]
        set yb [expr {$::sel_base + 20.0 * $unit}]
        set ylo [expr {$yb + 5.5}]
        set i $unit
        # drain gate source bulk, grouped by well
        set groups [list \
            psub [list \
                [list sg13_hv_nmos [dict get $sizes ND] 1 [list INN$i ENS$i VSS VSS]] \
                [list sg13_hv_nmos [dict get $sizes NV] 1 [list INN$i ENSB$i BN VSS]] \
                [list sg13_hv_nmos [dict get $sizes NO] 1 [list NL$i ENSB$i VSS VSS]] \
                [list sg13_hv_nmos [dict get $sizes LN] 1 [list ENL$i ENS$i VSS VSS]] \
                [list sg13_hv_nmos [dict get $sizes PD] 1 [list INP$i ENL$i BP VSS]] \
                [list sg13_lv_nmos {*}[dict get $sizes PA] [list PL$i INP$i BP VSS]]] \
            BN [list \
                [list sg13_hv_pmos [dict get $sizes NU] 1 [list INN$i ENS$i BN BN]] \
                [list sg13_lv_pmos {*}[dict get $sizes NA] [list NL$i INN$i BN BN]]] \
            VSTORE [list \
                [list sg13_hv_pmos [dict get $sizes LP] 1 [list ENL$i ENS$i VSTORE VSTORE]] \
                [list sg13_hv_pmos [dict get $sizes PU] 1 [list INP$i ENL$i VSTORE VSTORE]] \
                [list sg13_hv_pmos [dict get $sizes PE] 1 [list INP$i ENS$i BP VSTORE]] \
                [list sg13_hv_pmos [dict get $sizes PO] 1 [list PL$i ENS$i VSTORE VSTORE]]]]
        set width 0
        foreach {well devs} $groups {
            foreach d $devs {
                lassign $d kind w ng
                set width [expr {$width + $ng * ([string match *lv* $kind] ? 0.51 : 0.83) + 1.6}]
            }
            set width [expr {$width + 4.0}]
        }
        set x [expr {-$width / 2.0}]
        foreach {well devs} $groups {
            set x0 $x
            set top $ylo
            foreach d $devs {
                lassign $d kind w ng nets
                set l [expr {[string match *lv* $kind] ? 0.13 : ([string match *nmos $kind] ? 0.45 : 0.40)}]
                set r [bus_fet $kind $l $ng [finger $w $ng] $x $ylo $nets]
                set x [expr {[lindex $r 1] + 1.3}]
                set top [expr {max($top, [lindex $r 2])}]
            }
            if {$well ne "psub"} {
                rect nwell [expr {$x0 - 0.8}] [expr {$ylo - 1.8}] [expr {$x - 0.5}] [expr {$top + 0.2}]
            }
            set x [expr {$x + 4.0}]
        }
        tracks [list NL$i {-42.7 42.7} PL$i {-42.7 42.7} ENS$i {-34 34} ENSB$i {-34 34} BN {-36 36} BP {-36 36} VSS {-36 36} VSTORE {-36 36}]
        foreach net [list ENS$i ENSB$i] {
            set t [dict get $::track $net]
            mark $net metal4 -33.5 $t -32.5 [expr {$t + 0.5}]
        }
        # supplies: BN and BP on metal5 spines, VSS and VSTORE from the TopMetal1 trunks
        foreach {net x} {BN -35.5 BP 35.5 VSS 7.3 VSTORE -7.3} {
            set t [dict get $::track $net]
            if {$net in {BN BP}} {
                rect via4 [expr {$x - 0.5}] $t [expr {$x + 0.5}] [expr {$t + 0.5}]
            } else {
                rect via4 [expr {$x - 1.3}] $t [expr {$x + 1.3}] [expr {$t + 0.5}]
                rect via5 [expr {$x - 1.3}] [expr {$t - 0.6}] [expr {$x + 1.3}] [expr {$t + 0.9}]
            }
        }
    }
    set lo [dict get $::all_tracks 0 BN]
    set hi [dict get $::all_tracks 2 BN]
    rect metal5 -36 $lo -35 [expr {$hi + 0.5}]
    mark BN metal5 -36 $lo -35 [expr {$lo + 0.5}]
    set lo [dict get $::all_tracks 0 BP]
    set hi [dict get $::all_tracks 2 BP]
    rect metal5 35 $lo 36 [expr {$hi + 0.5}]
    mark BP metal5 35 $lo 36 [expr {$lo + 0.5}]
}

# both sides, mirrored about the centre line, so P and N have equal straps to PRI and OUT
foreach {tag s} {P -1 N 1} {
    set sgn $s
    draw_side $tag
}
draw_selectors
set sgn 1

# Supply buses on TopMetal2 across the whole block, opened over every drain trunk and kept whole
# by a spine along one edge. The VSTORE spine runs along the top, which only unit 2 reaches.
set wide [expr {$ax1 + 12}]
set trunk_x [lsort -real [lmap c [concat {*}[dict values $drain_trunks]] { expr {$ax0 + $c * $pitch} }]]
proc supply_bus {lo hi spine_lo spine_hi} {
    foreach s {1 -1} {
        set ::sgn $s
        set x 0.0
        foreach t $::trunk_x {
            rect metal7 $x $lo [expr {$t - $::bus_opening / 2.0}] $hi
            set x [expr {$t + $::bus_opening / 2.0}]
        }
        rect metal7 $x $lo $::wide $hi
        rect metal7 0 $spine_lo $::wide $spine_hi
    }
    set ::sgn 1
}
lassign $n_bus lo hi
supply_bus $lo $hi $lo [expr {$lo + $bus_spine}]
mark VSS metal7 -1 [expr {$lo + 1}] 1 [expr {$lo + 3}]
lassign $p_bus lo hi
supply_bus $lo $hi [expr {$hi - $bus_spine}] $hi
mark VSTORE metal7 -1 [expr {$lo + 1}] 1 [expr {$lo + 3}]

# centre trunks: VSTORE down to the selectors, VSS down to the selectors and the MID capacitor
set sel_lo [dict get $all_tracks 0 VSS]
rect metal6 -8.6 [expr {$sel_lo - 0.3}] -6 [lindex $p_bus 1]
rect via6 -8.6 [lindex $p_bus 0] -6 [lindex $p_bus 1]
set mid_y [expr {$ay0 - 38}]
rect metal6 6 [expr {$mid_y + 11.5}] 8.6 [expr {max([lindex $n_bus 1], [dict get $all_tracks 2 VSS] + 0.9)}]
rect via6 6 [lindex $n_bus 0] 8.6 [lindex $n_bus 1]

# MID. The resistors on the primary and on the floating plates sit over one well held at
# MID, since the primary peaks near 4 V. The well's own tap makes Magic give every rhigh
# MID as its third terminal (guard 0, so the generator adds no ring of its own).
set my [expr {$ay0 - 17}]
set rhigh_head [expr {[lindex $rhigh_size 1] / 2.0 + 0.24}]
set rhigh_end [expr {$ax0 - 12 + 0.9}]
rect nwell -$rhigh_end [expr {$ay0 - 18.4}] $rhigh_end [expr {$ay0 - 3.6}]
rect nsc -6 [expr {$my - 0.23}] 6 [expr {$my + 0.23}]
vias {via1 via2} -6 [expr {$my - 0.23}] 6 [expr {$my + 0.23}]
set mx [expr {$ax0 - 12 - 4 * $rhigh_head + 0.4}]
rect metal3 -$mx [expr {$my - 0.3}] $mx [expr {$my + 0.3}]
rect metal3 -1.1 [expr {$my - 1.1}] 1.1 [expr {$my + 1.1}]
stack 3 7 -1.1 [expr {$my - 1.1}] 1.1 [expr {$my + 1.1}]
place [device cap_cmim [list w $mid_cap_side l $mid_cap_side]] 0 $mid_y
rect via6 -8 [expr {$mid_y - 8}] 8 [expr {$mid_y + 8}]
rect metal7 -8.8 [expr {$mid_y - 8.8}] 8.8 [expr {$mid_y + 8.8}]
rect metal7 -1.5 [expr {$mid_y + 8}] 1.5 [expr {$my + 1.1}]
rect metal5 6 [expr {$mid_y + 10}] 8.6 [expr {$mid_y + 13.5}]
rect via5 6 [expr {$mid_y + 11.5}] 8.6 [expr {$mid_y + 13.5}]

select top cell
puts "gigtune_bank: [box values]"
gds write $::env(GIGTUNE_GDS)
set listing [open $::env(GIGTUNE_INSTANCES) w]
puts $listing [join $instances "\n"]
close $listing
quit -noprompt
