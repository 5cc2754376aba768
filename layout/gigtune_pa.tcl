# gigtune_pa layout: the fixed class-D segment from the kit's device generators

# Sizes, against spice/gigtune_pa.spice
# LVS merges parallel fingers and compares total W but not ng, so each switch takes a finger count
# that tiles into rows of equal height for both switches.
#   kind   W (um)   L     rows  fingers a row
set switch {
    n      800.0         0.45  9     20
    p      2100.0        0.40  9     52
}
# gate coupling MIMs: tile side, nx, ny (the schematic's 22.875 um is off the 5 nm grid, so
# 22.88 um is drawn, +0.04 % area)
set mim {
    n      22.03   3  3
    p      22.88   4  4
}
# gate bias resistors (rppd): w, l
set bias_res {
    n      2.22    2.0
    p      4.25    2.0
}
# bias line selectors: device, W, L, fingers, gate, even stripes, odd stripes
set selectors {
    XSIFPU  sg13_hv_pmos  4.0    0.40  1   ENSB  VSTORE  INPF
    XSIFPE  sg13_hv_pmos  4.0    0.40  1   ENS   BP      INPF
    XSFPO   sg13_hv_pmos  8.0    0.40  2   ENS   VSTORE  PLF
    XSIFPD  sg13_hv_nmos  4.0    0.45  1   ENSB  BP      INPF
    XSFPA   sg13_lv_nmos  80.0   0.13  20  INPF  BP      PLF
    XSFNO   sg13_hv_nmos  8.0    0.45  2   ENSB  VSS     NLF
    XSIFND  sg13_hv_nmos  4.0    0.45  1   ENS   VSS     INNF
    XSIFNV  sg13_hv_nmos  4.0    0.45  1   ENSB  BN      INNF
    XSIFNU  sg13_hv_pmos  8.0    0.40  2   ENS   BN      INNF
    XSFNA   sg13_lv_pmos  100.0  0.13  25  INNF  BN      NLF
}

load gigtune_pa -force
drc off
box 0 0 0 0

# Helpers

# x is mirrored by side: +1 right half (OUT_N), -1 left half (OUT_P)
set side 1

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    global side
    set xa [snap [expr {$side * $x1}]]
    set xb [snap [expr {$side * $x2}]]
    box [expr {min($xa, $xb)}]um [snap $y1]um [expr {max($xa, $xb)}]um [snap $y2]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# via stack, Metal$lo to Metal$hi (6 and 7 are TopMetal1 and 2)
proc stack {lo hi x1 y1 x2 y2} {
    for {set level $lo} {$level < $hi} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

# Magic puts contact cuts flush with the contact area, so taps get diffusion and Metal1 around it
proc tap_strip {contact x1 y1 x2 y2} {
    set diffusion [dict get {hvpsc hvpsd hvnsc hvnsd psc psd nsc nsd} $contact]
    rect m1 $x1 $y1 $x2 $y2
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# one cell a parameter set, instances placed by origin
array set made {}
proc device {kind params} {
    global made
    set key "$kind $params"
    if {![info exists made($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::$kind scratch {*}[dict merge [sg13g2::${kind}_defaults] $params]
        select cell scratch
        set made($key) [instance list celldef]
        delete
    }
    return $made($key)
}

proc place {cell x y {flip 0}} {
    global side
    if {$side > 0} {
        set orient [expr {$flip ? "v" : ""}]
    } else {
        set orient [expr {$flip ? "180" : "h"}]
    }
    return [getcell $cell {*}$orient child 0 0 parent [snap [expr {$side * $x}]]um [snap $y]um]
}

# every transistor instance placed, for the finger folding of the extraction
set instances {}
proc record {kind gate a b l nf} { lappend ::instances "$kind $gate $a $b $l $nf" }

# Derived sizes

# generator finger pitch
proc pitch {length} {
    return [expr {$length + 0.38}]
}

foreach {kind total length rows fingers} $switch {
    # fingers on a 10 nm grid, since the generator centres each on the 5 nm grid
    set finger [expr {round($total / ($rows * $fingers) * 100.0) / 100.0}]
    set drawn [expr {$finger * $rows * $fingers}]
    if {abs($drawn / $total - 1.0) > 0.01} {
        error "$kind switch: drawn W $drawn um is more than 1 % off $total um"
    }
    set sw($kind,w) $finger
    set sw($kind,l) $length
    set sw($kind,rows) $rows
    set sw($kind,nf) $fingers
    set sw($kind,pitch) [pitch $length]
    puts "switch $kind: $rows x $fingers fingers of $finger um, W $drawn um"
}
if {$sw(n,rows) != $sw(p,rows)} {
    error "both switches need the same row count, so that their straps match"
}
set rows $sw(n,rows)

foreach {kind tile nx ny} $mim {
    set cap($kind,w) $tile
    set cap($kind,nx) $nx
    set cap($kind,ny) $ny
    set cap($kind,hx) [expr {($nx * ($tile + 1.2) + ($nx - 1) * 0.6) / 2.0}]
    set cap($kind,hy) [expr {$cap($kind,hx) + 0.3}]
}

# Floorplan
# Right half (OUT_N) from the centre line outwards, the left half (OUT_P) mirrored:
#   P gate MIM | P spine | P switch | N switch | N spine | N gate MIM
# Drive lines enter at the bottom, OUT leaves at the top, BN BP ENS ENSB on the left edge.

# Bus heights carry about 40 mA average a switch with margin, at the tech LEF's 0.4 mA a Via3 cut
# and 2 mA/um of Metal2 and Metal3 (32 cuts where the OUT strap lands on a drain bus).
set source_half 0.9
set drain_half 1.1
set source_gap 1.66
set drain_gap 1.15
set row_pitch [expr {ceil(($source_gap + max($sw(n,w), $sw(p,w)) + $drain_gap) * 20.0) / 20.0}]
set bus_y0 28.0
set strap_w 4.0
set mim_y0 3.0

# Source vias and Metal2 cover only the half of a finger towards the source bus, drain vias the
# half towards the drain bus, so the source and drain Metal2 never run side by side.
set via_cover 45
set stripe_from 0.5

# three straps and their TopMetal2 spaces must fit along a row
foreach kind {n p} {
    if {$sw($kind,nf) * $sw($kind,pitch) < 3.0 * $strap_w + 4.0} {
        error "$kind switch: a row of $sw($kind,nf) fingers is too short for its three straps"
    }
}

# Each gate spine keeps its distance from the rail strap at the array's edge.
set spine_gap 2.0

set x(pmim0) 1.5
set x(pmim1) [expr {$x(pmim0) + 2.0 * $cap(p,hx)}]
set x(pspine0) [expr {$x(pmim1) + 1.0}]
set x(pspine1) [expr {$x(pspine0) + 2.0}]
set x(p0) [expr {$x(pspine1) + $spine_gap}]
set x(pF) [expr {$x(p0) + $sw(p,nf) * $sw(p,pitch)}]
set x(n0) [expr {$x(pF) + $strap_w}]
set x(nF) [expr {$x(n0) + $sw(n,nf) * $sw(n,pitch)}]
set x(nspine0) [expr {$x(nF) + $spine_gap}]
set x(nspine1) [expr {$x(nspine0) + 2.0}]
set x(nmim0) [expr {$x(nspine1) + 1.0}]
set x(nmim1) [expr {$x(nmim0) + 2.0 * $cap(n,hx)}]
set x(edge) [expr {$x(nmim1) + 1.0}]

proc bus_y {j} {
    global bus_y0 row_pitch
    return [expr {$bus_y0 + $j * $row_pitch}]
}
set y(top_bus) [bus_y $rows]
# with an even row count the top bus is a source bus, and its rail straps need the TM2 space
if {$rows % 2} {
    set y(out0) [expr {$y(top_bus) + $drain_half + 1.6}]
} else {
    set y(out0) [expr {$y(top_bus) + $source_half + 2.0}]
}
set y(out1) [expr {$y(out0) + 6.0}]
set y(vss0) 0.5
set y(vss1) 7.5
set y(vstore0) 13.0
set y(vstore1) 23.0
set y(res) [expr {$y(top_bus) + $drain_half + 3.7}]

# Lines below the selector row (sources, drains), with widths. NLF, PLF, BN and BP run across
# the block in series with R_b, so they are 3 um of Metal3 and Metal4 to stay near 4 ohm.
set lines {VSS 0.8 VSTORE 0.8 NLF 3.0 PLF 3.0 BN 3.0 BP 3.0 INNF 0.8 INPF 0.8}
set track_nets {}
set level [expr {max($y(res) + 1.61, $mim_y0 + 2.0 * $cap(p,hy)) + 1.0}]
foreach {net width} $lines {
    lappend track_nets $net
    set low($net) $level
    set wide($net) $width
    set mid($net) [expr {$level + $width / 2.0}]
    set level [expr {$level + $width + 0.6}]
}
set y(sel) [expr {$level + 2.0 + 2.0}]
# gate lines above the row
set level [expr {$y(sel) + 5.0}]
foreach net {ENS ENSB INNF INPF} {
    set high($net) $level
    set level [expr {$level + 1.6}]
}
set y(edge) [expr {$level + 0.7}]

# Device cells
foreach {kind res_w res_l} $bias_res {
    set res($kind,cell) [device rppd [list w $res_w l $res_l bar 0 guard 0]]
}
foreach kind {n p} {
    set sw($kind,cell) [device sg13_hv_${kind}mos [list w $sw($kind,w) l $sw($kind,l) nf $sw($kind,nf) \
        topc 0 botc 1 viagate 0 conn_gates 1 viasrc -$via_cover viadrn +$via_cover]]
    set cap($kind,cell) [device cap_cmim [list w $cap($kind,w) l $cap($kind,w) nx $cap($kind,nx) ny $cap($kind,ny)]]
}

# Switch array
# Rows alternate in orientation, so a source bus with its tap strip serves two rows and so does a
# drain bus. Both switches get the same three straps (rail, OUT, rail) of Metal5 to TopMetal2 over
# the same height, so N and P see the same wiring resistance to OUT and to their rails. Metal4 is
# drawn only where a strap lands on its own buses, since a full Metal4 strap sat just above the
# other net's buses. The gate contacts and strap lie on the source side, so the gate couples to
# its rail rather than to OUT. The tap strip in every source bus keeps each finger within 6 um of
# a tie (LU.a, LU.b).
proc switch_array {kind x0 xF spine0 spine1 tap rail_y} {
    global sw rows strap_w y source_half drain_half source_gap stripe_from
    set w $sw($kind,w)
    set p $sw($kind,pitch)
    set xc [expr {($x0 + $xF) / 2.0}]
    set suffix [expr {$::side > 0 ? "N" : "P"}]
    set rail [expr {$kind eq "n" ? "VSS" : "VSTORE"}]

    for {set k 0} {$k < $rows} {incr k} {
        record sg13_hv_${kind}mos G[string toupper $kind]F$suffix OUT_$suffix $rail $sw($kind,l) $sw($kind,nf)
        if {$k % 2 == 0} {
            set ys [bus_y $k]
            set yd [bus_y [expr {$k + 1}]]
            set ya [expr {$ys + $source_gap + $w / 2.0}]
            place $sw($kind,cell) $xc [expr {$ya - 0.095}]
            set dir 1
        } else {
            set yd [bus_y $k]
            set ys [bus_y [expr {$k + 1}]]
            set ya [expr {$ys - $source_gap - $w / 2.0}]
            place $sw($kind,cell) $xc [expr {$ya + 0.095}] 1
            set dir -1
        }
        for {set i 0} {$i <= $sw($kind,nf)} {incr i} {
            set xi [expr {$x0 + $i * $p}]
            if {$i % 2 == 0} {
                rect m2 [expr {$xi - 0.1}] [expr {$ya - $dir * $stripe_from}] [expr {$xi + 0.1}] [expr {$ys + $dir * $source_half}]
            } else {
                rect m2 [expr {$xi - 0.1}] [expr {$ya + $dir * $stripe_from}] [expr {$xi + 0.1}] [expr {$yd - $dir * $drain_half}]
            }
        }

        # gate strap out to the spine
        set gy [expr {$ya - $dir * ($w / 2.0 + 0.22)}]
        rect m1 [expr {min($x0, $spine0)}] [expr {$gy - 0.08}] [expr {max($xF, $spine1)}] [expr {$gy + 0.08}]
        rect m1 $spine0 [expr {$gy - 0.25}] $spine1 [expr {$gy + 0.25}]
        stack 1 5 [expr {$spine0 + 0.05}] [expr {$gy - 0.25}] [expr {$spine1 - 0.05}] [expr {$gy + 0.25}]
    }

    # source and drain buses
    for {set j 0} {$j <= $rows} {incr j} {
        set yb [bus_y $j]
        if {$j % 2 == 0} {
            set half $source_half
            rect m2 [expr {$x0 - 0.1}] [expr {$yb - $half}] [expr {$xF + 0.1}] [expr {$yb + $half}]
            tap_strip $tap [expr {$x0 - 0.15}] [expr {$yb - 0.4}] [expr {$xF + 0.15}] [expr {$yb + 0.4}]
            rect via1 [expr {$x0 - 0.1}] [expr {$yb - 0.33}] [expr {$xF + 0.1}] [expr {$yb + 0.33}]
        } else {
            set half $drain_half
            rect m2 [expr {$x0 - 0.1}] [expr {$yb - $half}] [expr {$xF + 0.1}] [expr {$yb + $half}]
        }
        rect via2 $x0 [expr {$yb - $half + 0.1}] $xF [expr {$yb + $half - 0.1}]
    }

    # straps
    set last_s [expr {$rows - ($rows % 2)}]
    set last_d [expr {$rows - 1 + ($rows % 2)}]
    set ys0 [bus_y 0]
    set ys1 [bus_y $last_s]
    set yd0 [bus_y 1]
    set yd1 [bus_y $last_d]
    foreach {s0 role} [list $x0 rail [expr {$xc - $strap_w / 2.0}] out [expr {$xF - $strap_w}] rail] {
        set s1 [expr {$s0 + $strap_w}]
        if {$role eq "rail"} {
            set half $source_half
            set bot [expr {$ys0 - $half}]
            set top [expr {$ys1 + $half}]
            set upper0 $rail_y
            set upper1 $top
            set first 0
        } else {
            set half $drain_half
            set bot [expr {$yd0 - $half}]
            set top [expr {$yd1 + $half}]
            set upper0 $bot
            set upper1 $y(out1)
            set first 1
        }
        rect m5 $s0 $bot $s1 $top
        rect m6 $s0 $upper0 $s1 $upper1
        rect m7 $s0 $upper0 $s1 $upper1
        for {set j $first} {$j <= $rows} {incr j 2} {
            set yb [bus_y $j]
            rect m4 $s0 [expr {$yb - $half}] $s1 [expr {$yb + $half}]
            rect via3 [expr {$s0 + 0.1}] [expr {$yb - $half + 0.1}] [expr {$s1 - 0.1}] [expr {$yb + $half - 0.1}]
            rect via4 [expr {$s0 + 0.1}] [expr {$yb - $half + 0.1}] [expr {$s1 - 0.1}] [expr {$yb + $half - 0.1}]
        }
        rect via5 [expr {$s0 + 0.32}] [expr {$bot + 0.32}] [expr {$s1 - 0.32}] [expr {$top - 0.32}]
        rect via6 $s0 $upper0 $s1 $upper1
    }
}

# Gate MIM array
# Top plates join in the drive bar on the bottom edge. Bottom plates join through short Metal5
# bridges, since one plate wider than 30 um would need slits (Slt.c).
proc gate_mim {kind cx pin} {
    global cap mim_y0
    set w $cap($kind,w)
    set hx $cap($kind,hx)
    set hy $cap($kind,hy)
    set cy [expr {$mim_y0 + $hy}]
    place $cap($kind,cell) $cx $cy
    for {set g 0} {$g < $cap($kind,nx) - 1} {incr g} {
        set gap0 [expr {$cx - $hx + ($g + 1) * ($w + 1.2) + $g * 0.6}]
        for {set t 0} {$t < $cap($kind,ny)} {incr t} {
            set yt [expr {$cy - $hy + 0.9 + $w / 2.0 + $t * ($w + 1.8)}]
            rect m5 $gap0 [expr {$yt - 1.5}] [expr {$gap0 + 0.6}] [expr {$yt + 1.5}]
        }
    }
    # the bar keeps 1.64 um from the plates and meets each column's centre strip (TM1.b)
    pin $pin m6 [expr {$cx - $hx + 0.8}] 0.0 [expr {$cx + $hx - 0.8}] [expr {$mim_y0 - 0.6}]
    for {set g 0} {$g < $cap($kind,nx)} {incr g} {
        set xg [expr {$cx - $hx + 0.6 + $w / 2.0 + $g * ($w + 1.8)}]
        rect m6 [expr {$xg - 0.82}] [expr {$mim_y0 - 0.7}] [expr {$xg + 0.82}] [expr {$mim_y0 + 0.1}]
    }
}

# Gate bias resistor on top of its spine, at the MIM's corner
proc gate_resistor {kind xr spine0 spine1 net} {
    global res y low wide
    place $res($kind,cell) $xr $y(res)
    set yr $y(res)
    rect m2 $spine0 [expr {$yr - 2.2}] $spine1 [expr {$yr - 1.055}]
    stack 2 5 [expr {$spine0 + 0.1}] [expr {$yr - 2.1}] [expr {$spine1 - 0.1}] [expr {$yr - 1.6}]
    rect m2 [expr {$xr - 0.3}] [expr {$yr + 1.055}] [expr {$xr + 0.3}] [expr {$low($net) + $wide($net)}]
    rect via2 [expr {$xr - 0.3}] [expr {$low($net) + 0.1}] [expr {$xr + 0.3}] [expr {$low($net) + $wide($net) - 0.1}]
}

# Both halves
foreach side {1 -1} {
    set suffix [expr {$side > 0 ? "N" : "P"}]

    # switches
    switch_array p $x(p0) $x(pF) $x(pspine0) $x(pspine1) hvnsc $y(vstore0)
    rect nwell [expr {$x(p0) - 1.2}] [expr {[bus_y 0] - 1.2}] [expr {$x(pF) + 1.2}] [expr {$y(top_bus) + 1.2}]
    switch_array n $x(n0) $x(nF) $x(nspine0) $x(nspine1) hvpsc $y(vstore0)

    # Each MIM's bottom plate runs straight into the Metal5 spine of the gates it drives, so the
    # coupled gate nets stay short and off the other switch.
    gate_mim p [expr {$x(pmim0) + $cap(p,hx)}] DPF_$suffix
    gate_mim n [expr {$x(nmim0) + $cap(n,hx)}] DNF_$suffix
    set spine_bot [expr {[bus_y 0] - 1.0}]
    set spine_top [expr {$y(res) - 1.5}]
    rect m5 $x(pspine0) $spine_bot $x(pspine1) $spine_top
    rect m5 [expr {$x(pmim1) - 1.0}] $spine_bot $x(pspine0) $y(top_bus)
    rect m5 $x(nspine0) $spine_bot $x(nspine1) $spine_top
    rect m5 $x(nspine1) $spine_bot [expr {$x(nmim0) + 1.0}] [expr {$mim_y0 + 2.0 * $cap(n,hy) - 1.0}]

    gate_resistor p $x(pspine1) $x(pspine0) $x(pspine1) PLF
    gate_resistor n [expr {($x(nspine0) + $x(nspine1)) / 2.0}] $x(nspine0) $x(nspine1) NLF

    # VSS column to the bar
    rect m7 $x(n0) $y(vss0) $x(nF) $y(vstore1)

    # rail risers to the selector lines
    set last_s [bus_y [expr {$rows - ($rows % 2)}]]
    foreach {s0 net} [list $x(n0) VSS [expr {$x(pF) - $strap_w}] VSTORE] {
        set s1 [expr {$s0 + $strap_w}]
        rect m4 $s0 [expr {$last_s + $source_half}] $s1 [expr {$low($net) + $wide($net)}]
        rect via3 [expr {$s0 + 0.1}] [expr {$low($net) + 0.1}] [expr {$s1 - 0.1}] [expr {$low($net) + $wide($net) - 0.1}]
    }

    # The OUT strap leaves halfway between the two OUT straps, so the trunk adds the same length
    # to both switches, and the mirror gives OUT_P the same as OUT_N.
    set out_x [expr {($x(p0) + $x(pF) + $x(n0) + $x(nF)) / 4.0}]
    rect m7 $x(p0) $y(out0) $x(nF) $y(out1)
    rect m7 [expr {$out_x - 5.0}] $y(out1) [expr {$out_x + 5.0}] $y(edge)
    pin OUT_$suffix m7 [expr {$out_x - 5.0}] [expr {$y(edge) - 2.0}] [expr {$out_x + 5.0}] $y(edge)
}
set side 1

# VSTORE and VSS bars
rect m7 [expr {-$x(pF)}] $y(vstore0) $x(pF) $y(vstore1)
rect m7 [expr {-$x(edge)}] $y(vss0) $x(edge) $y(vss1)
pin VSTORE m7 -5.0 $y(vstore0) 5.0 $y(vstore1)
pin VSS m7 -5.0 $y(vss0) 5.0 $y(vss1)

# Bias line selectors
# One row on the centre line, so NLF and PLF reach both halves over the same length. Groups from
# left to right: VSTORE well, substrate, BN well.
array set reach {}
proc reach {net xval} {
    global reach
    if {![info exists reach($net)]} {
        set reach($net) [list $xval $xval]
    }
    lassign $reach($net) lo hi
    set reach($net) [list [expr {min($lo, $xval)}] [expr {max($hi, $xval)}]]
}

proc drop {net xval half} {
    global mid y
    rect m2 [expr {$xval - $half}] $mid($net) [expr {$xval + $half}] $y(sel)
    rect via2 [expr {$xval - 0.15}] [expr {$mid($net) - 0.15}] [expr {$xval + 0.15}] [expr {$mid($net) + 0.15}]
    reach $net $xval
}

proc rise {net xval y0} {
    global high
    rect m2 [expr {$xval - 0.15}] $y0 [expr {$xval + 0.15}] [expr {$high($net) + 0.55}]
    rect via2 [expr {$xval - 0.15}] [expr {$high($net) + 0.25}] [expr {$xval + 0.15}] [expr {$high($net) + 0.55}]
    reach high_$net $xval
}

proc tap {type net xval} {
    global y
    tap_strip $type [expr {$xval - 0.3}] [expr {$y(sel) - 2.0}] [expr {$xval + 0.3}] [expr {$y(sel) + 2.0}]
    rect via1 [expr {$xval - 0.15}] [expr {$y(sel) - 0.5}] [expr {$xval + 0.15}] [expr {$y(sel) + 0.5}]
    drop $net $xval 0.15
}

# INNF and INPF join their upper and lower lines in a gap between groups
proc jumper {net xval} {
    global mid high
    rect m2 [expr {$xval - 0.15}] [expr {$mid($net) - 0.15}] [expr {$xval + 0.15}] [expr {$high($net) + 0.55}]
    rect via2 [expr {$xval - 0.15}] [expr {$mid($net) - 0.15}] [expr {$xval + 0.15}] [expr {$mid($net) + 0.15}]
    rect via2 [expr {$xval - 0.15}] [expr {$high($net) + 0.25}] [expr {$xval + 0.15}] [expr {$high($net) + 0.55}]
    reach $net $xval
    reach high_$net $xval
}

set order {
    {tap hvnsc VSTORE} {dev XSIFPU} {dev XSIFPE} {dev XSFPO} {well} {jump INPF}
    {tap hvpsc VSS} {dev XSIFPD} {dev XSFPA} {dev XSFNO} {dev XSIFND} {dev XSIFNV} {tap hvpsc VSS}
    {jump INNF} {well} {dev XSIFNU} {dev XSFNA} {tap nsc BN} {well}
}
foreach {name kind width length nf gate even odd} $selectors {
    set sel($name) [list $kind $width $length $nf $gate $even $odd]
}

# a first pass measures the row, the second draws it centred
proc selector_row {shift} {
    global sel order y
    set cursor 0.0
    set well_from 0.0
    foreach item $order {
        switch [lindex $item 0] {
            tap {
                lassign $item what type net
                set xt [expr {$cursor + 0.3}]
                if {$shift ne ""} {
                    tap $type $net [expr {$xt + $shift}]
                }
                set cursor [expr {$cursor + 1.6}]
            }
            jump {
                set xj [expr {$cursor + 1.5}]
                if {$shift ne ""} {
                    jumper [lindex $item 1] [expr {$xj + $shift}]
                }
                set cursor [expr {$cursor + 3.0}]
                set well_from $cursor
            }
            well {
                if {$shift ne "" && $cursor > $well_from} {
                    rect nwell [expr {$well_from - 1.0 + $shift}] [expr {$y(sel) - 3.0}] \
                        [expr {$cursor - 0.5 + $shift}] [expr {$y(sel) + 3.0}]
                }
                set cursor [expr {$cursor + 0.5}]
                set well_from $cursor
            }
            dev {
                set name [lindex $item 1]
                lassign $sel($name) kind width length nf gate even odd
                set p [pitch $length]
                set half [expr {$nf * $p / 2.0}]
                set xc [expr {$cursor + $half + 0.15}]
                if {$shift ne ""} {
                    set xc [expr {$xc + $shift}]
                    set params [list w [expr {$width / $nf}] l $length nf $nf topc 1 botc 0 viagate 0]
                    if {$nf > 1} {
                        lappend params conn_gates 1
                    }
                    place [device $kind $params] $xc [expr {$y(sel) + 0.095}]
                    record $kind $gate $even $odd $length $nf
                    for {set i 0} {$i <= $nf} {incr i} {
                        set xi [expr {$xc - $half + $i * $p}]
                        drop [expr {$i % 2 == 0 ? $even : $odd}] $xi 0.1
                    }
                    set top [expr {$y(sel) + $width / $nf / 2.0}]
                    set xr [expr {$xc + $half}]
                    rect m1 [expr {$xc - $half - 0.05}] [expr {$top + 0.14}] [expr {$xr + 0.8}] [expr {$top + 0.30}]
                    rect m1 [expr {$xr + 0.5}] [expr {$top + 0.07}] [expr {$xr + 0.8}] [expr {$top + 0.37}]
                    rect via1 [expr {$xr + 0.5}] [expr {$top + 0.07}] [expr {$xr + 0.8}] [expr {$top + 0.37}]
                    rise $gate [expr {$xr + 0.65}] [expr {$top + 0.07}]
                }
                set cursor [expr {$cursor + 2.0 * $half + 0.3 + 0.8 + 1.5}]
            }
        }
    }
    return $cursor
}
set sel_width [selector_row ""]
selector_row [expr {-$sel_width / 2.0}]

# Lines
reach VSS [expr {-($x(n0) + $strap_w)}]
reach VSS [expr {$x(n0) + $strap_w}]
reach VSTORE [expr {-$x(pF)}]
reach VSTORE $x(pF)
set nlf_x [expr {($x(nspine0) + $x(nspine1)) / 2.0}]
reach NLF [expr {-$nlf_x - 0.3}]
reach NLF [expr {$nlf_x + 0.3}]
reach PLF [expr {-($x(pspine1) + 0.3)}]
reach PLF [expr {$x(pspine1) + 0.3}]
foreach net {BN BP} {
    reach $net [expr {0.3 - $x(edge)}]
    pin $net m3 [expr {-$x(edge)}] $low($net) [expr {2.0 - $x(edge)}] [expr {$low($net) + $wide($net)}]
}
foreach net {ENS ENSB} {
    reach high_$net [expr {0.3 - $x(edge)}]
    pin $net m3 [expr {-$x(edge)}] $high($net) [expr {2.0 - $x(edge)}] [expr {$high($net) + 0.8}]
}
foreach net $track_nets {
    lassign $reach($net) lo hi
    set x1 [expr {$lo - 0.3}]
    set x2 [expr {$hi + 0.3}]
    set y2 [expr {$low($net) + $wide($net)}]
    rect m3 $x1 $low($net) $x2 $y2
    if {$wide($net) > 1.0} {
        rect m4 $x1 $low($net) $x2 $y2
        rect via3 [expr {$x1 + 0.1}] [expr {$low($net) + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}
foreach net {ENS ENSB INNF INPF} {
    lassign $reach(high_$net) lo hi
    rect m3 [expr {$lo - 0.3}] $high($net) [expr {$hi + 0.3}] [expr {$high($net) + 0.8}]
}

# Output
select top cell
puts "gigtune_pa: [box values] um"
gds write $::env(GIGTUNE_GDS)
set listing [open $::env(GIGTUNE_INSTANCES) w]
puts $listing [join $instances "\n"]
close $listing
quit -noprompt
