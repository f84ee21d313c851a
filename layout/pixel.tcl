# PRIMITIVES
# Coordinates are in um, relative to the block origin (ox, oy); Magic's grid is 5 nm.
snap internal
set ox 0.0
set oy 0.0

proc um {v} { return [expr {round($v * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    global ox oy
    box values [um [expr {$x1 + $ox}]] [um [expr {$y1 + $oy}]] [um [expr {$x2 + $ox}]] [um [expr {$y2 + $oy}]]
    paint $layer
}

# labelled port on a drawn shape
proc pin {name layer x1 y1 x2 y2} {
    global ox oy
    rect $layer $x1 $y1 $x2 $y2
    box values [um [expr {$x1 + $ox}]] [um [expr {$y1 + $oy}]] [um [expr {$x2 + $ox}]] [um [expr {$y2 + $oy}]]
    label $name c $layer
    port make
}

proc name {text layer x y} {
    global ox oy
    box values [um [expr {$x + $ox}]] [um [expr {$y + $oy}]] [um [expr {$x + $ox}]] [um [expr {$y + $oy}]]
    label $text c $layer
}

# li to metal1 at (x, y), lower left corner
proc licon1 {x y} {
    rect li $x [expr {$y - 0.08}] [expr {$x + 0.17}] [expr {$y + 0.25}]
    rect mcon $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect m1 [expr {$x - 0.03}] [expr {$y - 0.06}] [expr {$x + 0.2}] [expr {$y + 0.23}]
}

# metal1 to metal2, 0.26 square
proc via12 {x y} {
    rect m1 $x [expr {$y - 0.03}] [expr {$x + 0.26}] [expr {$y + 0.29}]
    rect via1 $x $y [expr {$x + 0.26}] [expr {$y + 0.26}]
    rect m2 [expr {$x - 0.03}] $y [expr {$x + 0.29}] [expr {$y + 0.26}]
}

# metal2 to metal3, 0.28 square
proc via23 {x y} {
    rect m2 $x [expr {$y - 0.045}] [expr {$x + 0.28}] [expr {$y + 0.325}]
    rect via2 $x $y [expr {$x + 0.28}] [expr {$y + 0.28}]
    rect m3 [expr {$x - 0.025}] [expr {$y - 0.025}] [expr {$x + 0.305}] [expr {$y + 0.305}]
}

# metal3 to metal4, 0.32 square
proc via34 {x y} {
    rect m3 [expr {$x - 0.03}] [expr {$y - 0.03}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect via3 $x $y [expr {$x + 0.32}] [expr {$y + 0.32}]
    rect m4 [expr {$x - 0.03}] [expr {$y - 0.03}] [expr {$x + 0.35}] [expr {$y + 0.35}]
}

# MOS TRANSISTOR
# Fingers run along x from (x, y): source/drain columns 0.34 wide, gates l long, diffusion w high.
# Even columns are the source, odd columns the drain; each column carries li and a metal1 stripe
# from y - sext to y + w + dext. Gates join in a poly bar 0.25 above the diffusion ("top") or below
# it ("bottom"), with a li strip along the bar; gx1 and gx2 widen the bar's li to the left and right.
# Returns {x_end y_li_bottom y_li_top} of the gate strip.
proc mos {type x y w l nf {gate top} {sext 0} {dext 0} {gx1 0} {gx2 0}} {
    set c 0.34
    switch $type {
        nfet    { set diff ndiff; set cont ndc }
        nfetlvt { set diff ndiff; set cont ndc }
        pfet    { set diff pdiff; set cont pdc }
    }
    set xend [expr {$x + $nf * $l + ($nf + 1) * $c}]
    rect $diff $x $y $xend [expr {$y + $w}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xc [expr {$x + $i * ($l + $c)}]
        rect $cont [expr {$xc + 0.085}] [expr {$y + 0.06}] [expr {$xc + 0.255}] [expr {$y + $w - 0.06}]
        rect li [expr {$xc + 0.085}] [expr {$y - 0.02}] [expr {$xc + 0.255}] [expr {$y + $w + 0.02}]
        rect mcon [expr {$xc + 0.085}] [expr {$y + 0.06}] [expr {$xc + 0.255}] [expr {$y + $w - 0.06}]
        if {$i % 2 == 0} {
            rect m1 [expr {$xc + 0.04}] [expr {$y - $sext}] [expr {$xc + 0.30}] [expr {$y + $w}]
        } else {
            rect m1 [expr {$xc + 0.04}] $y [expr {$xc + 0.30}] [expr {$y + $w + $dext}]
        }
    }
    set g1 [expr {$x + $c}]
    set g2 [expr {$xend - $c}]
    for {set i 0} {$i < $nf} {incr i} {
        set xg [expr {$x + $c + $i * ($l + $c)}]
        rect $type $xg $y [expr {$xg + $l}] [expr {$y + $w}]
        if {$gate eq "top"} {
            rect poly $xg [expr {$y - 0.13}] [expr {$xg + $l}] $y
            rect poly $xg [expr {$y + $w}] [expr {$xg + $l}] [expr {$y + $w + 0.3}]
        } else {
            rect poly $xg [expr {$y - 0.3}] [expr {$xg + $l}] $y
            rect poly $xg [expr {$y + $w}] [expr {$xg + $l}] [expr {$y + $w + 0.13}]
        }
    }
    set b1 [expr {$g1 - 0.09 - $gx1}]
    set b2 [expr {$g2 + 0.09 + $gx2}]
    if {$b2 - $b1 < 0.33} { set b2 [expr {$b1 + 0.33}] }
    if {$gate eq "top"} {
        set yb [expr {$y + $w + 0.25}]
    } else {
        set yb [expr {$y - 0.52}]
    }
    rect poly $b1 $yb $b2 [expr {$yb + 0.27}]
    rect li $b1 [expr {$yb + 0.05}] $b2 [expr {$yb + 0.22}]
    rect pc [expr {$b1 + 0.08}] [expr {$yb + 0.05}] [expr {$b2 - 0.08}] [expr {$yb + 0.22}]
    return [list $xend [expr {$yb + 0.05}] [expr {$yb + 0.22}]]
}

# substrate or well tap strip: contact along x, li and metal1 over it
proc tap {kind x1 y x2} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    rect $d $x1 $y $x2 [expr {$y + 0.41}]
    rect $c [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y + 0.29}]
    rect li [expr {$x1 + 0.04}] [expr {$y + 0.12}] [expr {$x2 - 0.04}] [expr {$y + 0.29}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y + 0.29}]
    rect m1 [expr {$x1 + 0.06}] [expr {$y + 0.06}] [expr {$x2 - 0.06}] [expr {$y + 0.35}]
}

# PHOTORECEPTOR BAND
# pixel bottom, right of the photodiode keep-out (x and y 0.7 to 10.7)

# Transistor with its gates across y: diffusion x1..x2 (the width) from y0 up, 0.29 rows between
# the gates, poly overhanging by left and right. Returns the bottom of every row.
proc photoreceptor_vmos {type x1 x2 y0 lengths left right} {
    if {$type eq "nfet"} { set diff ndiff } else { set diff pdiff }
    set top [expr {$y0 + 0.29 * ([llength $lengths] + 1)}]
    foreach l $lengths { set top [expr {$top + $l}] }
    rect $diff $x1 $y0 $x2 $top
    set rows [list $y0]
    set y [expr {$y0 + 0.29}]
    foreach l $lengths {
        rect $type $x1 $y $x2 [expr {$y + $l}]
        rect poly [expr {$x1 - $left}] $y $x1 [expr {$y + $l}]
        rect poly $x2 $y [expr {$x2 + $right}] [expr {$y + $l}]
        set y [expr {$y + $l}]
        lappend rows $y
        set y [expr {$y + 0.29}]
    }
    return $rows
}

# diffusion contacts and li along a 0.29 row, from x1 to x2
proc photoreceptor_row {cont x1 x2 y} {
    rect $cont [expr {$x1 + 0.08}] [expr {$y + 0.06}] [expr {$x2 - 0.08}] [expr {$y + 0.23}]
    rect li $x1 [expr {$y + 0.06}] $x2 [expr {$y + 0.23}]
}

# mcon and metal1 over such a row
proc photoreceptor_rowm1 {x1 x2 y} {
    rect mcon [expr {$x1 + 0.08}] [expr {$y + 0.06}] [expr {$x2 - 0.08}] [expr {$y + 0.23}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y + 0.03}] [expr {$x2 - 0.02}] [expr {$y + 0.26}]
}

# p-tap strip along y, li only
proc photoreceptor_vtap {x y1 y2} {
    rect psd $x $y1 [expr {$x + 0.41}] $y2
    rect psc [expr {$x + 0.12}] [expr {$y1 + 0.12}] [expr {$x + 0.29}] [expr {$y2 - 0.12}]
    rect li [expr {$x + 0.12}] [expr {$y1 + 0.04}] [expr {$x + 0.29}] [expr {$y2 - 0.04}]
}

proc draw_photoreceptor {} {
    # The photodiode square x, y in 0.7..10.7 must stay empty of every layer.

    # MP3 AND MP1, WELL AT VPH
    # columns avg vph pd vph pd vph, one finger of W 8 a unit
    mos pfet 0.89 12.0 8 1 5 bottom
    rect nwell 0.71 11.82 8.11 20.86
    tap n 0.89 20.27 7.93
    foreach xc {2.23 4.91 7.59} {
        rect m1 [expr {$xc + 0.04}] 20.0 [expr {$xc + 0.30}] 20.33
    }
    foreach xc {3.57 6.25} {
        rect m1 [expr {$xc + 0.04}] 11.52 [expr {$xc + 0.30}] 12.0
    }
    rect m1 3.61 11.52 8.61 11.84
    licon1 1.5 11.53
    via12 1.45 11.74
    via12 0.93 12.74

    # CLAMP INPUT AND ITS COPY
    # rows boost, vss, vph; xmnb below, xmnc above, gates joined on the left
    photoreceptor_vmos nfet 8.48 10.48 10.9 {1 1} 0.41 0.13
    rect poly 8.07 11.19 8.34 13.48
    rect pc 8.12 11.6 8.29 11.77
    licon1 8.12 11.6
    photoreceptor_row ndc 8.48 10.48 10.9
    photoreceptor_row ndc 8.48 10.48 12.19
    photoreceptor_row ndc 8.48 10.48 13.48
    photoreceptor_rowm1 8.48 10.48 13.48
    rect li 10.48 10.96 10.72 11.13
    rect li 10.48 12.25 10.87 12.42
    rect m1 7.63 13.33 8.6 13.62
    via12 9.5 13.5

    # PD PAD
    via12 8.35 11.55
    rect m2 8.32 11.55 10.7 11.8
    rect m2 10.7 10.2 11.3 11.8

    # GATE CAPACITOR XMBC
    # The gate contact sits just above the photodiode's corner, because poly contacts
    # keep 0.235 from p diffusion and there is no room beside the diffusion.
    photoreceptor_vmos pfet 11.13 27.13 0.88 {10} 0.13 0.13
    rect poly 10.64 10.71 11.13 10.98
    rect pc 10.72 10.76 10.89 10.93
    rect li 10.72 10.68 10.89 11.47
    rect li 10.72 11.3 11.705 11.47
    photoreceptor_row pdc 11.13 27.13 0.88
    photoreceptor_rowm1 11.13 27.13 0.88
    # top row on li only, so that drops cross it on metal1
    photoreceptor_row pdc 11.9 27.13 11.17
    rect nwell 10.95 0.7 32.05 11.64
    via12 26.3 0.88

    # BOOSTER SOURCE XMBT, XMBS
    # vdd and boost at the top, nbs joined along the bottom row
    photoreceptor_vmos pfet 27.6 29.6 0.88 {12} 0.13 0.13
    photoreceptor_vmos pfet 29.87 31.87 0.88 {12} 0.13 0.13
    rect poly 29.6 1.17 29.87 13.17
    rect poly 31.87 1.17 32.3 13.17
    photoreceptor_row pdc 27.6 29.6 0.88
    photoreceptor_row pdc 29.87 31.87 0.88
    rect li 29.6 0.94 29.87 1.11
    photoreceptor_row pdc 27.6 29.6 13.17
    photoreceptor_rowm1 27.6 29.6 13.17
    photoreceptor_row pdc 29.87 31.87 13.17
    photoreceptor_rowm1 29.87 31.87 13.17
    rect nwell 27.42 0.7 32.05 13.64
    # gates contacted above the top rows, clear of the diffusion
    rect poly 31.97 13.17 32.3 13.95
    rect pc 32.05 13.7 32.22 13.87
    rect li 32.05 13.62 32.22 13.95
    rect mcon 32.05 13.7 32.22 13.87
    rect m1 32.0 2.84 32.26 13.93
    via12 32.0 2.87
    rect m1 31.45 3.84 31.71 13.43
    via12 31.45 3.87

    # WAKE-UP MIRROR XMBD, XMBM
    # rows boost vss bgate and bgate vss bgate, shared gate bar between them
    mos nfet 11.45 12.0 0.42 1 2 top 0 0 0.2
    mos nfet 11.45 13.19 0.42 1 2 bottom 0 0 0.2
    rect li 11.535 12.42 11.705 12.75
    rect li 11.535 11.3 11.705 12.0
    rect li 11.535 13.63 11.705 13.98
    rect li 14.215 13.63 14.385 13.98
    rect li 11.535 13.81 14.385 13.98
    rect m1 11.49 3.84 11.75 12.42
    rect m1 12.83 1.84 13.09 14.22
    rect m1 14.17 4.84 14.43 13.61
    via12 11.49 3.87
    via12 12.83 1.87
    via12 14.17 4.87
    photoreceptor_vtap 10.75 12.2 14.2
    rect mcon 10.87 13.99 11.04 14.16
    rect m1 10.81 13.93 13.09 14.22

    # STANDING LOAD XMPL
    mos pfet 14.99 11.73 2 4 1 top 0 0 0.6
    rect li 15.075 11.3 15.245 11.75
    rect m1 19.37 13.73 19.63 13.79
    via12 19.37 13.5
    licon1 14.66 14.03
    rect m1 14.6 2.84 14.86 14.26
    via12 14.6 2.87

    # BOOSTER OUTPUT XMBO AND DIODE XMBP
    # columns vdd vph vdd vph vdd bgate
    mos pfet 19.94 11.73 0.42 1 5 top 0 0 0 0.3
    foreach xc {19.94 22.62 25.30} {
        rect li [expr {$xc + 0.085}] 11.3 [expr {$xc + 0.255}] 11.75
    }
    foreach xc {21.28 23.96} {
        rect m1 [expr {$xc + 0.04}] 12.15 [expr {$xc + 0.30}] 12.95
    }
    rect m1 19.37 12.75 24.26 12.95
    rect m1 25.34 12.15 25.60 13.3
    rect li 26.725 12.15 26.895 12.5
    rect m1 26.68 4.84 26.94 12.15
    via12 26.68 4.87
    rect m1 19.98 0.91 20.24 11.73
    tap n 20.0 13.2 26.9
    rect m1 26.84 13.26 27.7 13.55
    rect nwell 14.81 11.5 27.5 13.91

    # ROUTES AND STUBS
    rect m2 26.27 0.88 33.0 1.18  ;# vdd
    rect m2 12.8 1.85 33.0 2.15   ;# vss
    rect m2 14.57 2.85 33.0 3.15  ;# vbpr
    rect m2 11.46 3.85 31.74 4.15 ;# boost
    rect m2 14.14 4.85 26.97 5.15 ;# bgate
    rect m2 1.42 11.97 33.0 12.27 ;# vg
    rect m2 9.47 13.5 19.66 13.8  ;# vph to the standing load and the booster output

    # AVG ON METAL3
    # The avg route runs on metal3 straight into its track, clear of the vg and vph routes on metal2.
    via23 0.92 12.76
    rect m3 0.895 12.735 [expr {[track_x avg] + 0.3}] 13.065

    # SOURCE-DRIVEN MIRROR MP2
    # Mp2 shares Mp1's well on vph, above the clamp. Four gates of W 8 across y, rows
    # vph vlog vph vlog vph from the bottom; vph joins Mp1's last column on the left, vlog
    # leaves on the right for the stack's track, and the gates meet in a poly bar further right.
    rect nwell 8.11 15.42 18.2 21.23
    set rows [photoreceptor_vmos pfet 9.0 17.0 15.6 {1 1 1 1} 0.13 0.9]
    foreach y $rows { photoreceptor_row pdc 9.0 17.0 $y }
    foreach y $rows { photoreceptor_rowm1 9.0 17.0 $y }
    foreach i {0 2 4} {
        set y [lindex $rows $i]
        rect m1 8.5 [expr {$y + 0.03}] 9.02 [expr {$y + 0.26}]
    }
    rect m1 8.5 15.63 8.76 21.02
    rect m1 7.63 15.63 8.76 15.86
    rect m1 7.63 18.21 8.76 18.44
    foreach i {1 3} {
        set y [lindex $rows $i]
        rect m1 16.98 [expr {$y + 0.03}] 17.46 [expr {$y + 0.26}]
    }
    rect m1 17.2 16.92 17.46 19.73
    via12 17.2 19.44
    rect m2 12.495 19.44 17.49 19.70
    rect m2 12.495 19.44 12.815 22.0
    rect poly 17.63 14.95 17.9 20.76
    rect pc 17.68 15.03 17.85 15.2
    licon1 17.68 15.03
    via12 17.63 14.99
    rect m2 17.60 14.99 33.0 15.29  ;# vga
    name boost m2 20.0 4.0
    name bgate m2 20.0 5.0
    name nbs li 29.73 1.02
}

# PREAMP BAND

# FINGER CHAIN, GATES ALONG X
# One diffusion strip w wide, run along y: column j is a source/drain strip 0.34 high at
# y + 1.34 j, gate i lies between columns i and i + 1. Gate i joins a poly head on its side
# ("left" or "right") with a li strip along it.
proc preamp_column {x y w} {
    rect ndc [expr {$x + 0.06}] [expr {$y + 0.085}] [expr {$x + $w - 0.06}] [expr {$y + 0.255}]
    rect li [expr {$x - 0.02}] [expr {$y + 0.085}] [expr {$x + $w + 0.02}] [expr {$y + 0.255}]
    rect mcon [expr {$x + 0.06}] [expr {$y + 0.085}] [expr {$x + $w - 0.06}] [expr {$y + 0.255}]
    rect m1 $x [expr {$y + 0.04}] [expr {$x + $w}] [expr {$y + 0.30}]
}

proc preamp_gate {type x y w l side} {
    rect $type $x $y [expr {$x + $w}] [expr {$y + $l}]
    if {$side eq "right"} {
        rect poly [expr {$x - 0.13}] $y $x [expr {$y + $l}]
        rect poly [expr {$x + $w}] $y [expr {$x + $w + 0.2}] [expr {$y + $l}]
        set h [expr {$x + $w + 0.15}]
    } else {
        rect poly [expr {$x + $w}] $y [expr {$x + $w + 0.13}] [expr {$y + $l}]
        rect poly [expr {$x - 0.2}] $y $x [expr {$y + $l}]
        set h [expr {$x - 0.42}]
    }
    rect poly $h [expr {$y - 0.09}] [expr {$h + 0.27}] [expr {$y + $l + 0.09}]
    rect li [expr {$h + 0.05}] [expr {$y - 0.09}] [expr {$h + 0.22}] [expr {$y + $l + 0.09}]
    rect pc [expr {$h + 0.05}] [expr {$y - 0.01}] [expr {$h + 0.22}] [expr {$y + $l + 0.01}]
}

# li from the column at yc to the head of the gate that starts at yg
proc preamp_strap {x w yc yg l side} {
    if {$side eq "right"} {
        set x1 [expr {$x + $w}]
        set x2 [expr {$x + $w + 0.37}]
        set h [expr {$x + $w + 0.20}]
    } else {
        set x1 [expr {$x - 0.37}]
        set x2 $x
        set h [expr {$x - 0.37}]
    }
    rect li $x1 [expr {$yc + 0.085}] $x2 [expr {$yc + 0.255}]
    if {$yc > $yg} {
        rect li $h [expr {$yg + $l}] [expr {$h + 0.17}] [expr {$yc + 0.255}]
    } else {
        rect li $h [expr {$yc + 0.085}] [expr {$h + 0.17}] $yg
    }
}

# tap strip along y, the counterpart of tap; the ring's sides keep their contacts clear of its ends
proc preamp_vtap {kind x y1 y2 {contact_inset 0.12} {li_inset 0.04}} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    rect $d $x $y1 [expr {$x + 0.41}] $y2
    rect $c [expr {$x + 0.12}] [expr {$y1 + $contact_inset}] [expr {$x + 0.29}] [expr {$y2 - $contact_inset}]
    rect li [expr {$x + 0.12}] [expr {$y1 + $li_inset}] [expr {$x + 0.29}] [expr {$y2 - $li_inset}]
    rect mcon [expr {$x + 0.12}] [expr {$y1 + $contact_inset}] [expr {$x + 0.29}] [expr {$y2 - $contact_inset}]
    rect m1 [expr {$x + 0.06}] [expr {$y1 + 0.06}] [expr {$x + 0.35}] [expr {$y2 - 0.06}]
}

# closed tap ring 0.41 wide with outer edge x1 y1 x2 y2
proc preamp_ring {kind x1 y1 x2 y2} {
    tap $kind $x1 $y1 $x2
    tap $kind $x1 [expr {$y2 - 0.41}] $x2
    foreach x [list $x1 [expr {$x2 - 0.41}]] {
        preamp_vtap $kind $x $y1 $y2 0.53 0.12
    }
}

proc draw_preamp {} {
    # TRANSIMPEDANCE STACK
    # xmn1, xmn2 and xmn3 share one diffusion as 4 fingers of W 12 each, in the order
    # n1 n2 n3 n3 n2 n1 n1 n2 n3 n3 n2 n1 from the bottom, so the columns read
    # vss vs1 vs2 vlog vs2 vs1 vss vs1 vs2 vlog vs2 vs1 vss. Every gate is tied to its
    # drain column through its own head, and the heads alternate right and left.
    set sx 1.845
    set sy 0.84
    set w 12.0
    set nets {vss vs1 vs2 vlog vs2 vs1 vss vs1 vs2 vlog vs2 vs1 vss}
    set rank {vss 0 vs1 1 vs2 2 vlog 3}
    set track {vs1 10.125 vs2 11.325 vlog 12.525}

    rect ndiff $sx $sy [expr {$sx + $w}] [expr {$sy + 16.42}]
    for {set j 0} {$j <= 12} {incr j} {
        preamp_column $sx [expr {$sy + 1.34 * $j}] $w
    }
    for {set i 0} {$i < 12} {incr i} {
        set yg [expr {$sy + 0.34 + 1.34 * $i}]
        set side [expr {$i % 2 == 0 ? "right" : "left"}]
        preamp_gate nfetlvt $sx $yg $w 1.0 $side
        set j $i
        if {[dict get $rank [lindex $nets [expr {$i + 1}]]] > [dict get $rank [lindex $nets $i]]} {
            set j [expr {$i + 1}]
        }
        preamp_strap $sx $w [expr {$sy + 1.34 * $j}] $yg 1.0 $side
    }

    # stack taps
    preamp_vtap p 0.825 $sy [expr {$sy + 16.42}]
    preamp_vtap p 14.455 $sy [expr {$sy + 16.42}]

    # stack wiring: vss columns reach both taps on metal1, the rest join on metal2 tracks
    set low {}
    set high {}
    for {set j 0} {$j <= 12} {incr j} {
        set net [lindex $nets $j]
        set yc [expr {$sy + 1.34 * $j}]
        if {$net eq "vss"} {
            rect m1 0.885 [expr {$yc + 0.04}] 14.805 [expr {$yc + 0.30}]
            continue
        }
        via12 [dict get $track $net] [expr {$yc + 0.04}]
        if {![dict exists $low $net]} { dict set low $net [expr {$yc + 0.04}] }
        dict set high $net [expr {$yc + 0.30}]
    }
    foreach net {vs1 vs2 vlog} {
        set x [dict get $track $net]
        rect m2 [expr {$x - 0.03}] [dict get $low $net] [expr {$x + 0.29}] [dict get $high $net]
    }
    name vs1 li [expr {$sx + 6.0}] [expr {$sy + 1.51}]
    name vs2 li [expr {$sx + 6.0}] [expr {$sy + 2.85}]
    name vlog li [expr {$sx + 6.0}] [expr {$sy + 4.19}]

    # FOLLOWER IN ISOLATED P-WELL
    # The n-well ring overlaps the deep n-well edge by 0.4 outside and 1.03 inside. The
    # deep n-well stays 3.9 from the band's top and bottom edges, and 4.55 from the n-well of Mp2.
    rect dnwell 15.42 3.90 31.90 11.38
    rect nwell 15.02 3.50 32.30 11.78
    rect pwell 16.45 4.93 30.87 10.35
    preamp_ring n 15.20 4.00 31.91 11.31

    # ten fingers of 4/1, sources and body on vbuf, drains up to the ring on vdd
    tap p 16.79 5.07 30.53
    mos nfetlvt 16.79 5.77 4.0 1.0 10 top 0.64 1.48 0.55 0
    licon1 16.49 10.07
    via12 16.46 10.04
    rect m2 12.495 10.04 16.75 10.30

    # SINK
    # two fingers of 2/4 above the ring, sources down to the vss bus
    mos nfet 22.45 12.3 2.0 4.0 2 top 0.45 0
    rect m1 14.515 11.85 32.16 12.15
    preamp_vtap p 31.74 12.3 14.3                 ;# the stack taps are over 15 um away (LU.2)
    rect m1 31.80 12.1 32.09 12.4
    licon1 30.85 14.60
    via12 30.85 14.57

    # vbuf from the sink drain down to the follower tap
    via12 26.83 13.1
    via12 26.83 5.13
    rect m2 26.80 5.13 27.12 13.36

    # vlog from Mp2, which sits in the photoreceptor band
    rect m2 12.495 -1.0 12.815 [expr {$sy + 4.20}]

    # PORT STUBS
    rect m2 30.82 14.55 33.0 14.85                ;# vbsf
    rect m2 26.80 13.08 33.0 13.38                ;# vbuf
    via12 31.9 11.87
    rect m2 31.87 11.85 33.0 12.15                ;# vss
    via12 31.6 10.98
    rect m2 31.57 10.96 33.0 11.26                ;# vdd
}

# DIFFAMP AND COMPARATOR BAND

# contacts stacked from li (or m1, m2, m3) up to m1 .. m4, centred on (x, y)
proc diffamp_up {x y from to} {
    set levels {li m1 m2 m3 m4}
    set a [lsearch $levels $from]
    set b [lsearch $levels $to]
    if {$a == 0} {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    if {$a <= 1 && $b >= 2} { via12 [expr {$x - 0.13}] [expr {$y - 0.13}] }
    if {$a <= 2 && $b >= 3} { via23 [expr {$x - 0.14}] [expr {$y - 0.14}] }
    if {$b >= 4} { via34 [expr {$x - 0.16}] [expr {$y - 0.16}] }
    if {$a == 0 && $b == 1} {
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    }
}

# unit MIM capacitor, w = l = 3.01, its top plate brought up to a metal4 plate
proc diffamp_mim {x y} {
    rect mimcap $x $y [expr {$x + 3.01}] [expr {$y + 3.01}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 2.81}] [expr {$y + 2.81}]
    rect m4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + 2.815}] [expr {$y + 2.815}]
}

# One-finger PMOS whose gate runs drop um below the diffusion to a poly pad, so that
# the rst and rstb contacts stay 2 um from the floating node. Returns the pad centre.
proc diffamp_farfet {x y w l drop} {
    set xg [expr {$x + 0.34}]
    set xd [expr {$xg + $l}]
    rect pdiff $x $y [expr {$xd + 0.34}] [expr {$y + $w}]
    foreach xc [list $x $xd] {
        rect pdc [expr {$xc + 0.085}] [expr {$y + 0.06}] [expr {$xc + 0.255}] [expr {$y + $w - 0.06}]
        rect li [expr {$xc + 0.085}] [expr {$y - 0.02}] [expr {$xc + 0.255}] [expr {$y + $w + 0.02}]
        rect mcon [expr {$xc + 0.085}] [expr {$y + 0.06}] [expr {$xc + 0.255}] [expr {$y + $w - 0.06}]
        rect m1 [expr {$xc + 0.04}] $y [expr {$xc + 0.30}] [expr {$y + $w}]
    }
    rect pfet $xg $y $xd [expr {$y + $w}]
    rect poly $xg [expr {$y + $w}] $xd [expr {$y + $w + 0.13}]
    rect poly $xg [expr {$y - $drop}] $xd $y
    set xm [expr {$xg + $l / 2.0}]
    set yp [expr {$y - $drop - 0.135}]
    rect poly [expr {$xm - 0.165}] [expr {$yp - 0.135}] [expr {$xm + 0.165}] [expr {$yp + 0.135}]
    return [list $xm $yp]
}

# poly contact with its li, centred on (x, y)
proc diffamp_pc {x y} {
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# inverter column: NMOS below, PMOS above, one poly bar between them
proc diffamp_inverter {x pw pl {gx1 0.3}} {
    mos nfet $x 1.6 0.42 0.15 1 top 0.64 0 $gx1
    mos pfet $x 2.79 $pw $pl 1 bottom 0 0 $gx1
    set xd [expr {$x + 0.34 + $pl}]
    rect m1 [expr {$x + 0.53}] 2.02 [expr {$xd + 0.30}] 2.79
    rect m1 [expr {$x + 0.04}] [expr {2.79 + $pw}] [expr {$x + 0.30}] 4.2
}

proc draw_diffamp {} {

    # MIM ARRAY
    # 5 x 3 units at one pitch, C2 in the centre, C1 around it, dummies at the ends of
    # the middle row. The pitch of 4.76 leaves C2 a metal3 island 0.41 wide (room for
    # its via2) that stays 1.34 from every C1 unit, as capm.11 asks.
    set pitch 4.76
    set ax 0.84
    set ay 5.24
    set c2x [expr {$ax + 2 * $pitch}]
    set c2y [expr {$ay + $pitch}]

    rect m3 0.7 5.1 23.03 [expr {$c2y - 1.61}]
    rect m3 0.7 [expr {$c2y + 4.62}] 23.03 17.91
    rect m3 0.7 [expr {$c2y - 1.61}] [expr {$c2x - 1.61}] [expr {$c2y + 4.62}]
    rect m3 [expr {$c2x + 4.62}] [expr {$c2y - 1.61}] 23.03 [expr {$c2y + 4.62}]
    rect m3 [expr {$c2x - 0.41}] [expr {$c2y - 0.41}] [expr {$c2x + 3.42}] [expr {$c2y + 3.42}]
    name vbuf m3 2.0 5.17
    name vdiff m3 [expr {$c2x + 1.5}] [expr {$c2y - 0.3}]

    for {set j 0} {$j < 3} {incr j} {
        for {set i 0} {$i < 5} {incr i} {
            diffamp_mim [expr {$ax + $i * $pitch}] [expr {$ay + $j * $pitch}]
        }
    }

    # top plates of C1 and C2, joined on metal4
    set w 0.3
    foreach j {0 2} {
        set yc [expr {$ay + $j * $pitch + 1.505}]
        rect m4 [expr {$ax + 2.8}] [expr {$yc - $w}] [expr {$ax + 4 * $pitch + 0.2}] [expr {$yc + $w}]
    }
    set yc [expr {$c2y + 1.505}]
    rect m4 [expr {$ax + $pitch + 2.8}] [expr {$yc - $w}] [expr {$ax + 3 * $pitch + 0.2}] [expr {$yc + $w}]
    foreach i {1 2 3} {
        set xc [expr {$ax + $i * $pitch + 1.505}]
        rect m4 [expr {$xc - $w}] [expr {$ay + 2.8}] [expr {$xc + $w}] [expr {$ay + 2 * $pitch + 0.2}]
    }
    name float m4 [expr {$c2x + 1.5}] [expr {$c2y + 1.5}]

    # dummies: top plate down to the vbuf sheet beside them
    set yd [expr {$c2y + 1.345}]
    rect m4 [expr {$ax + 2.8}] [expr {$yd - 0.145}] [expr {$ax + 4.075}] [expr {$yd + 0.455}]
    via34 [expr {$ax + 3.725}] $yd
    rect m4 [expr {$ax + 3 * $pitch + 3.695}] [expr {$yd - 0.145}] [expr {$ax + 4 * $pitch + 0.2}] [expr {$yd + 0.455}]
    via34 [expr {$ax + 3 * $pitch + 3.725}] $yd

    # C2 bottom plate down to metal2
    via23 10.5 9.615

    # PMOS ROW
    # dummy, offpa, onp, offpb, amp, offpc, dummy: matched 1.5/1.5 units with sources and
    # well on vdd. amp sits under C2's column, where the floating node comes down.
    for {set i 0} {$i < 7} {incr i} {
        set x [expr {0.9 + 2.45 * $i}]
        mos pfet $x 1.6 1.5 1.5 1 top 0.64 0
        set ux($i) $x
    }
    rect nwell 0.72 0.7 17.96 3.28
    tap n 0.9 0.9 17.78

    # dummy units: gate, source and drain on vdd
    foreach i {0 6} {
        set x $ux($i)
        rect li [expr {$x + 0.085}] 3.10 [expr {$x + 0.30}] 3.57
        rect m1 [expr {$x + 1.88}] 0.96 [expr {$x + 2.14}] 1.6
    }

    # comparator gates on vdiff
    rect li [expr {$ux(1) + 0.25}] 3.40 [expr {$ux(3) + 1.93}] 3.57
    foreach i {3 5} {
        diffamp_up [expr {$ux($i) + 1.08}] 3.485 li m2
    }
    rect m2 [expr {$ux(3) + 0.92}] 3.355 10.78 3.615
    rect m2 10.5 3.355 10.78 9.66
    rect m2 [expr {$ux(5) + 0.95}] 3.355 [expr {$ux(5) + 1.21}] 4.5
    name vdiff m2 10.64 6.0

    # ROW TRACKS
    # onx and offx run east over the row to the loads. vdiff runs above the row, 1.26 from
    # them: beside them it coupled 4.5 fF to the comparators' outputs, which their gain
    # turned into a Miller load that slowed every event by 2.3 us.
    set t1 1.76
    set t3 2.81
    set tv 4.2
    diffamp_up [expr {$ux(2) + 2.01}] $t1 m1 m2
    foreach i {1 3 5} { diffamp_up [expr {$ux($i) + 2.01}] $t3 m1 m2 }
    rect m2 [expr {$ux(2) + 1.85}] [expr {$t1 - 0.13}] 26.44 [expr {$t1 + 0.13}]
    rect m2 [expr {$ux(1) + 1.85}] [expr {$t3 - 0.13}] 29.04 [expr {$t3 + 0.13}]
    rect m2 10.5 $tv 24.63 [expr {$tv + 0.3}]
    rect m1 [expr {$ux(4) + 1.88}] 3.1 [expr {$ux(4) + 2.14}] 4.51
    via12 [expr {$ux(4) + 1.88}] 4.22
    name onx m2 14.0 $t1
    name offx m2 14.0 $t3

    # FLOATING NODE
    # amp gate: stacked vias straight up to the C1 unit above it
    set xa [expr {$ux(4) + 1.09}]
    diffamp_up $xa 3.485 li m4
    rect m3 [expr {$xa - 0.19}] 3.035 [expr {$xa + 0.19}] 3.675
    rect m4 [expr {$xa - 0.19}] 3.295 [expr {$xa + 0.19}] 5.44

    # RESET SWITCH
    # own n-well on vdiff; float touches only the switch source and the dummy
    set ys 3.15
    set pd [diffamp_farfet 19.41 $ys 0.42 0.15 2.1]
    set pm [diffamp_farfet 20.51 $ys 0.42 0.15 2.1]
    set ps [diffamp_farfet 21.61 $ys 0.84 0.15 2.1]
    rect nwell 19.23 2.97 22.62 4.43
    tap n 19.41 3.84 20.24
    rect m1 19.45 3.57 19.71 3.90
    name float m1 21.3 3.70

    # float strap and its drop to the C1 unit above
    rect m1 20.55 3.57 21.91 3.83
    set xf [lindex $pm 0]
    diffamp_up $xf 3.70 m1 m4
    rect m3 [expr {$xf - 0.19}] 3.25 [expr {$xf + 0.19}] 3.89
    rect m4 [expr {$xf - 0.19}] 3.51 [expr {$xf + 0.19}] 5.44

    # vdiff side of the switch up to the vdiff track, through the well tap
    rect m1 19.94 3.57 20.20 3.90
    via12 19.5 3.93
    rect m2 19.47 3.93 19.79 4.5
    rect m1 22.14 3.99 22.40 4.51
    via12 22.14 4.22

    # rstb pads of both dummies on one bar, rst pad of the switch apart
    set yp [lindex $pd 1]
    rect poly [expr {[lindex $pd 0] - 0.165}] [expr {$yp - 0.135}] [expr {[lindex $pm 0] + 0.165}] [expr {$yp + 0.135}]
    set xr [expr {([lindex $pd 0] + [lindex $pm 0]) / 2.0}]
    diffamp_pc $xr $yp
    diffamp_up $xr $yp li m3
    diffamp_pc [lindex $ps 0] $yp
    diffamp_up [lindex $ps 0] $yp li m2
    rect m1 [expr {[lindex $ps 0] - 0.165}] [expr {$yp - 0.145}] [expr {[lindex $ps 0] + 0.165}] [expr {$yp + 0.145}]
    rect m1 [expr {$xr - 0.165}] [expr {$yp - 0.145}] [expr {$xr + 0.165}] [expr {$yp + 0.145}]

    # RST, RSTB AND VDD LINES
    # along the bottom edge, 2 um below the switch diffusion
    rect m2 [expr {[lindex $ps 0] - 0.16}] 0.75 33.0 1.05
    rect m3 [expr {$xr - 0.165}] 0.75 31.025 1.05
    diffamp_up 17.43 1.105 m1 m3
    rect m3 17.265 0.94 17.595 1.74
    rect m3 17.265 1.44 26.0 1.74
    rect m3 25.7 1.44 26.0 4.415
    name vdd m3 22.0 1.59
    name rstb m3 25.0 0.9

    # COMPARATOR LOAD AND INVERTERS
    # xonn, then the ON pair, the OFF inverter and the rstb inverter, over one p-tap rail
    mos nfet 22.96 1.6 3 2 1 top 0.64 0
    diffamp_up 25.47 $t1 m1 m2
    tap p 22.96 0.9 32.13
    rect nwell 25.98 2.61 31.41 4.65
    tap n 26.16 4.06 31.23

    diffamp_inverter 26.2 0.42 0.35
    diffamp_inverter 27.5 1.0 0.35
    diffamp_inverter 28.8 0.42 0.15
    diffamp_inverter 30.2 0.42 0.35 0.6

    # inputs
    foreach x {26.2 28.8} {
        rect mcon [expr {$x - 0.005}] 2.32 [expr {$x + 0.165}] 2.49
        rect m1 [expr {$x - 0.07}] 2.20 [expr {$x + 0.23}] 2.52
        via12 [expr {$x - 0.05}] 2.23
    }
    rect m2 26.12 $t1 26.44 2.49
    rect m2 28.72 2.23 29.04 $t3
    rect mcon 27.495 2.32 27.665 2.49
    rect m1 27.43 2.20 27.73 2.52
    rect m1 27.19 2.25 27.43 2.50
    name onb m1 27.3 2.37

    # rstb inverter input: li down from its bar to the rst line
    rect li 29.85 1.42 30.02 2.49
    diffamp_up 29.935 1.55 li m2
    rect m2 29.775 0.75 30.095 1.68

    # rstb output down to its line
    diffamp_up 30.86 1.76 m1 m3
    rect m3 30.695 0.75 31.025 1.925

    # vdd to the well tap, from the riser and to the port
    diffamp_up 26.38 4.265 m1 m3
    rect m3 25.7 4.085 26.545 4.415
    diffamp_up 30.9 4.265 m1 m2

    # outputs
    diffamp_up 29.46 2.40 m1 m2
    diffamp_up 28.36 3.25 m1 m2
    name on m2 30.5 3.25
    name off m2 30.5 2.40

    # vbon
    diffamp_up 23.6 4.985 li m2
    rect m2 23.44 4.85 33.0 5.15

    # BIAS LOADS
    # drains on the left toward the row, sources on the right to the vss rails
    mos nfet 23.45 5.87 4 8 1 bottom 0 0.4
    tap p 23.45 10.14 32.13
    mos nfet 23.45 10.82 4 8 1 top 0 0
    rect m1 31.83 10.20 32.09 10.82
    rect m1 31.83 0.96 32.09 5.87
    name vss m1 31.96 3.5

    # vdiff from xload and offx from xoffn down to their tracks, 2.4 apart
    diffamp_up 23.62 6.2 m1 m2
    rect m2 23.46 6.07 24.63 6.33
    diffamp_up 24.465 6.2 m2 m3
    rect m3 24.30 4.1 24.63 6.365
    via23 24.325 4.21
    diffamp_up 23.62 11.2 m1 m2
    rect m2 23.46 11.07 27.33 11.33
    diffamp_up 27.165 11.2 m2 m3
    rect m3 27.0 2.645 27.33 11.365
    diffamp_up 27.165 $t3 m2 m3

    # gate contacts for vbdiff and vboff
    diffamp_up 31.0 5.485 li m2
    rect m2 30.84 5.355 31.16 6.02
    diffamp_up 31.0 15.205 li m2

    # PORT STUBS
    rect m2 31.80 1.50 33.0 1.80
    diffamp_up 31.96 1.65 m1 m2
    rect m2 29.30 2.25 33.0 2.55
    rect m2 28.20 3.10 33.0 3.40
    rect m2 30.74 4.12 33.0 4.42
    rect m2 30.84 5.72 33.0 6.02
    via23 22.4 13.75
    rect m2 22.4 13.75 33.0 14.05
    rect m2 30.84 15.06 33.0 15.36
}
# PIXEL
# The three bands stack from the photodiode up. Every port leaves its band on a metal2 stub at
# x = 33, and the channel on the right joins it to a vertical metal3 track. The bias lines and
# supplies run the whole height, so pixels abut into a column; rst, on and off belong to one
# pixel and run from their stubs to the top edge, and vbuf between its two bands.
# The switching lines sit at the far right, because rst beside avg coupled 5 fF into the
# array's mean and upset every pixel at low light. avg takes the first track, with an empty slot
# (gap) before vss and no moving net beside it. At 10 pA the array's mean settles on the line's
# own capacitance at about 160 pA, so every femtofarad a pixel slows the bias cell's start-up, and
# a neighbour that moves after power-up (vbuf rises half a volt) holds the mean off for longer.
set band_height {photoreceptor 22.0 preamp 18.1 diffamp 18.65}
set band_stubs {
    photoreceptor {vdd 0.88 vss 1.85 vbpr 2.85 vg 11.97 vga 14.99}
    preamp {vdd 10.96 vss 11.85 vbuf 13.08 vbsf 14.55}
    diffamp {rst 0.75 vss 1.5 off 2.25 on 3.1 vdd 4.12 vbon 4.85 vbdiff 5.72 vbuf 13.75 vboff 15.06}
}
set tracks {avg gap vss vg vga vbpr vbsf vbdiff vbon vboff vbuf vdd rst on off}
set global_tracks {vg vga vbpr vbsf vbdiff vbon vboff avg vss vdd}
set output_tracks {rst on off}
set channel_x 33.6
set track_pitch 0.65

proc track_x {net} {
    global tracks channel_x track_pitch
    return [expr {$channel_x + $track_pitch * [lsearch $tracks $net]}]
}

proc draw_pixel {} {
    global ox oy band_height band_stubs global_tracks output_tracks
    set y 0.0
    set reach {}
    foreach band {photoreceptor preamp diffamp} {
        set ox 0.0
        set oy $y
        draw_$band
        set ox 0.0
        set oy 0.0
        foreach {net ys} [dict get $band_stubs $band] {
            set yabs [expr {$y + $ys}]
            set xt [track_x $net]
            rect m2 33.0 $yabs [expr {$xt + 0.3}] [expr {$yabs + 0.3}]
            via23 [expr {$xt + 0.01}] [expr {$yabs + 0.01}]
            set span [list $yabs [expr {$yabs + 0.3}]]
            if {[dict exists $reach $net]} {
                lassign [dict get $reach $net] low high
                set span [list [expr {min($low, $yabs)}] [expr {max($high, $yabs + 0.3)}]]
            }
            dict set reach $net $span
        }
        set y [expr {$y + [dict get $band_height $band]}]
    }

    # TRACKS
    foreach net $global_tracks {
        set xt [track_x $net]
        rect m3 $xt 0.0 [expr {$xt + 0.3}] $y
    }
    foreach {net span} $reach {
        if {[lsearch $global_tracks $net] >= 0} continue
        lassign $span low high
        if {[lsearch $output_tracks $net] >= 0} { set high $y }
        set xt [track_x $net]
        rect m3 $xt [expr {$low - 0.03}] [expr {$xt + 0.3}] $high
    }
    return $y
}

proc pixel_pins {height} {
    global global_tracks output_tracks
    foreach net [concat $global_tracks $output_tracks] {
        set xt [track_x $net]
        pin $net m3 $xt [expr {$height - 1.0}] [expr {$xt + 0.3}] $height
    }
}

# PIXEL AND ITS PROBE VARIANT
# The probe variant opens both loops. The metal1 bar from Mp1's drains is cut before the clamp
# gates, which keep the photodiode pad as sense. The amplifier's and its load's drains (amp)
# leave the vdiff track and join on a metal3 lane of their own over the row's output tracks.
proc cut {layer x1 y1 x2 y2 args} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
    foreach restore $args { paint $restore }
}

load pixel -force
set height [draw_pixel]
pixel_pins $height
pin pd m2 10.7 10.2 11.3 11.8
save pixel
gds write pixel
puts [format "pixel pitch %.2f um wide, %.2f um high" [expr {[track_x off] + 0.3 + 0.7}] $height]

load pixel_probe -force
draw_pixel
pixel_pins $height
cut m1 7.85 11.5 8.05 11.86
pin pd m1 4.0 11.52 4.4 11.84
pin sense m2 10.7 10.2 11.3 11.8

set ox 0.0
set oy [expr {[dict get $band_height photoreceptor] + [dict get $band_height preamp]}]
cut via1 12.58 [expr {$oy + 4.22}] 12.84 [expr {$oy + 4.48}] m1 m2
cut via2 24.325 [expr {$oy + 4.21}] 24.605 [expr {$oy + 4.49}] m2 m3
via12 12.58 2.12
via23 12.57 2.11
rect m3 12.545 2.1 24.63 2.4
rect m3 24.30 2.1 24.63 4.1
pin amp m3 16.0 2.1 16.4 2.4
pin vdiff m2 16.0 4.2 16.4 4.5
set oy 0.0
save pixel_probe

puts "layout done"
quit -noprompt
