# ----------------------------------------------------------------------------
# preamp_ota_part.tcl    drawing of the preamplifier OTA (cell preamp_ota)
# ----------------------------------------------------------------------------
# Magic Tcl procs, run inside a Magic session on the sky130A tech. The kit's
# device generators draw the plain devices; wires, wells, taps and the long
# NMOS unit (two W/L 2/20 in series on one strip, middle uncontacted) are
# painted here by hand. draw_preamp_ota creates the cell preamp_ota and
# saves nothing. All numbers are in um.
# ----------------------------------------------------------------------------

# Every block is drawn in its own coordinates; ota_ox, ota_oy place it.
set ota_ox 0.0
set ota_oy 0.0

# paint one rectangle, corners in any order
proc ota_r {layer x1 y1 x2 y2} {
    global ota_ox ota_oy
    set xa [expr {min($x1,$x2)+$ota_ox}]; set xb [expr {max($x1,$x2)+$ota_ox}]
    set ya [expr {min($y1,$y2)+$ota_oy}]; set yb [expr {max($y1,$y2)+$ota_oy}]
    box [format %.3fum $xa] [format %.3fum $ya] [format %.3fum $xb] [format %.3fum $yb]
    paint $layer
}

# rectangle given by centre and size
proc ota_rc {layer x y w h} {
    ota_r $layer [expr {$x-$w/2.0}] [expr {$y-$h/2.0}] [expr {$x+$w/2.0}] [expr {$y+$h/2.0}]
}

# vias centred on (x, y), with landing pads wide enough on both metals
proc ota_mcon {x y} { ota_rc li $x $y 0.33 0.33; ota_rc m1 $x $y 0.33 0.33; ota_rc mcon $x $y 0.17 0.17 }
proc ota_v1 {x y}   { ota_rc m1 $x $y 0.40 0.40; ota_rc m2 $x $y 0.40 0.40; ota_rc via1 $x $y 0.26 0.26 }
proc ota_v2 {x y}   { ota_rc m2 $x $y 0.42 0.42; ota_rc m3 $x $y 0.42 0.42; ota_rc via2 $x $y 0.28 0.28 }
proc ota_v3 {x y}   { ota_rc m3 $x $y 0.46 0.46; ota_rc m4 $x $y 0.46 0.46; ota_rc via3 $x $y 0.32 0.32 }
proc ota_v12 {x y}  { ota_v1 $x $y; ota_v2 $x $y }

# horizontal and vertical wires: layer, fixed coordinate, from, to, width
proc ota_h {layer y x1 x2 w} { ota_r $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}] }
proc ota_v {layer x y1 y2 w} { ota_r $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2 }

# one device from the kit's generator, its centre at (x, y); a generated
# cell is made once per set of parameters and then only placed
proc ota_dev {inst dev x y args} {
    global ota_devcells ota_ox ota_oy
    set x [expr {$x+$ota_ox}]; set y [expr {$y+$ota_oy}]
    set key "$dev $args"
    if {![info exists ota_devcells($key)]} {
        set ota_devcells($key) [magic::gencell_makecell sky130::$dev {*}$args]
    }
    box 0 0 0 0
    set i [getcell $ota_devcells($key) child 0 0 parent [format %.3fum $x] [format %.3fum $y]]
    select cell $i
    identify $inst
    select clear
}

# tap ring around the box (x1 y1)-(x2 y2): tap diffusion 0.41 wide, contacts
# on all four sides (stopped short of the corners), local interconnect and
# metal 1 all round. kind p: psd/psc on the substrate; kind n: nsd/nsc in an
# n-well that the caller paints.
proc ota_ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set td psd; set tc psc} else {set td nsd; set tc nsc}
    set t 0.41
    set X1 [expr {$x1-$t}]; set Y1 [expr {$y1-$t}]
    set X2 [expr {$x2+$t}]; set Y2 [expr {$y2+$t}]
    foreach lay [list $td li m1] {
        ota_r $lay $X1 $Y1 $X2 $y1
        ota_r $lay $X1 $y2 $X2 $Y2
        ota_r $lay $X1 $Y1 $x1 $Y2
        ota_r $lay $x2 $Y1 $X2 $Y2
    }
    set h [expr {$t/2.0}]
    # contacts and mcons along each side, 0.6 short of the corners
    set c 0.6
    foreach {xa ya xb yb} [list \
            [expr {$X1+$c}] [expr {$Y1+0.12}] [expr {$X2-$c}] [expr {$Y1+0.29}] \
            [expr {$X1+$c}] [expr {$Y2-0.29}] [expr {$X2-$c}] [expr {$Y2-0.12}] \
            [expr {$X1+0.12}] [expr {$Y1+$c}] [expr {$X1+0.29}] [expr {$Y2-$c}] \
            [expr {$X2-0.29}] [expr {$Y1+$c}] [expr {$X2-0.12}] [expr {$Y2-$c}]] {
        ota_r $tc $xa $ya $xb $yb
        ota_r mcon $xa $ya $xb $yb
    }
}

# ----------------------------------------------------------------------------
# Long NMOS unit (subcircuit preamp_nlong), painted by hand: one vertical
# ndiff strip W = 2, two gates of L = 20 with an uncontacted 0.21 um middle
# diffusion, contacted ends (source at the bottom, drain at the top), and a
# poly bridge on one side that joins both gates, with a long poly contact and
# a local-interconnect strip for the gate wire.
# xc: strip centre, y0: bottom of the strip; side +1 or -1: bridge side.
# dummy 1: the middle is 0.34 um and contacted, so that with every terminal
# on VSS both halves are shorted devices that LVS drops. (One gate over the
# whole strip would be L = 40.2 um, beyond the kit's nfet_01v8 model bins.)
# Geometry (relative to y0), active unit:
#   source contact 0.06..0.23, gate 1 0.29..20.29, middle 20.29..20.50,
#   gate 2 20.50..40.50, drain contact 40.56..40.73, top 40.79
#   gate li strip x = xc + side*(1.19..1.36), y 1.0..39.79
# dummy: middle 20.29..20.63 (contact 20.375..20.545), gate 2 20.63..40.63,
#   drain contact 40.69..40.86, top 40.92
# ----------------------------------------------------------------------------
proc ota_nlong {xc y0 side {dummy 0}} {
    set y [expr {double($y0)}]
    set m [expr {$dummy ? 0.34 : 0.21}]
    set g2 [expr {20.29+$m}]
    set tp [expr {$g2+20.0}]
    ota_r ndiff [expr {$xc-1.0}] $y [expr {$xc+1.0}] [expr {$y+$tp+0.29}]
    # end contacts with their li and m1
    foreach yc [list [expr {$y+0.145}] [expr {$y+$tp+0.145}]] {
        ota_rc ndc $xc $yc 1.88 0.17
        ota_rc li  $xc $yc 2.04 0.17
        ota_rc mcon $xc $yc 1.60 0.17
        ota_rc m1  $xc $yc 1.72 0.23
    }
    # gates: poly over the strip with 0.13 end caps, bridge beside the strip
    # 0.075 clear of the middle diffusion
    set xo [expr {$xc - $side*1.13}]
    set xb [expr {$xc + $side*1.44}]
    ota_r poly $xo [expr {$y+0.29}] $xb [expr {$y+20.29}]
    ota_r poly $xo [expr {$y+$g2}] $xb [expr {$y+$tp}]
    ota_r poly [expr {$xc+$side*1.075}] [expr {$y+0.29}] $xb [expr {$y+$tp}]
    ota_r nfet [expr {$xc-1.0}] [expr {$y+0.29}] [expr {$xc+1.0}] [expr {$y+20.29}]
    ota_r nfet [expr {$xc-1.0}] [expr {$y+$g2}] [expr {$xc+1.0}] [expr {$y+$tp}]
    if {$dummy} {
        # middle contact; its li runs out over the bridge on the bridge side
        ota_r ndc [expr {$xc-0.94}] [expr {$y+20.375}] [expr {$xc+0.94}] [expr {$y+20.545}]
        ota_r li  [expr {$xc-$side*1.02}] [expr {$y+20.375}] [expr {$xc+$side*1.36}] [expr {$y+20.545}]
    }
    # poly contact strip on the bridge and its li
    ota_r pc [expr {$xc+$side*1.19}] [expr {$y+1.0}] [expr {$xc+$side*1.36}] [expr {$y+$tp-0.71}]
    ota_r li [expr {$xc+$side*1.19}] [expr {$y+0.92}] [expr {$xc+$side*1.36}] [expr {$y+$tp-0.63}]
}

# ----------------------------------------------------------------------------
# NMOS group, in a p-tap ring on VSS. Own coordinates: x = 0 is the axis of
# the a/b symmetry (a side left), y = 0 the bottom of the long-unit strips.
#
#  row A  24 long units, pitch 3.5 um, bridges on the right, dummies at
#         both ends: D Ba Bb Ba Bb Ma Mb Ba Bb Ba R S S R Bb Ba Bb Ma Mb Ba
#         Bb Ba Bb D (B bleed, M mirror diode, R vbn reference, S vbpc sink),
#         so the a and b units alternate along the row. A p-tap strip runs
#         between every two columns: the middle diffusion of a unit is 20 um
#         from either end, and latch-up wants a tap within 15 um.
#  gate lines (metal 1 across the row): drain_a 17.0, vbn 20.4, drain_b 23.8
#  drain bus (metal 2 above the row): vbn 42.0, vbpc 42.9, mir_a 43.8,
#         mir_b 44.7, drain_a 45.6, drain_b 46.5
#  rows M1 (y 53.0) and M2 (y 49.5): the 1:4 mirror outputs, W/L 2/20 in
#         pairs, a side left and b side right, mirrored about x = 0
#  row C (y 59.5): cout_a cas_a | cas_b cout_b mirrored about x = 0, and
#         ref_bnc at the left; all their gates on one vbnc bar at 63.775
#  risers (metal 3, vertical): pmir -17, mout_a -13, drain_a -6.0,
#         mir_a -4.855, vbn -2, vbnc 0, vbpc 2, drain_b 6.0, mir_b 7.145,
#         mout_b 13, out 17
# ----------------------------------------------------------------------------
proc ota_nmos_group {} {
    # row A ------------------------------------------------------------------
    set order {D Ba Bb Ba Bb Ma Mb Ba Bb Ba R S S R Bb Ba Bb Ma Mb Ba Bb Ba Bb D}
    # drain net, gate net of each kind of unit
    array set dnet {Ba drain_a Bb drain_b Ma mir_a Mb mir_b R vbn S vbpc}
    array set gnet {Ba vbn Bb vbn Ma drain_a Mb drain_b R vbn S vbn}
    array set gline {drain_a 17.0 vbn 20.4 drain_b 23.8}
    array set bus {vbn 42.0 vbpc 42.9 mir_a 43.8 mir_b 44.7 drain_a 45.6 drain_b 46.5}
    set i 0
    foreach k $order {
        set xc [expr {($i-11.5)*3.5}]
        if {$i < 23} {
            # tap strip to the right of the column, joined to the ring
            set xt [expr {$xc+1.845}]
            ota_r psd [expr {$xt-0.205}] -0.75 [expr {$xt+0.205}] 40.5
            ota_r psc [expr {$xt-0.085}] 0.5 [expr {$xt+0.085}] 39.5
            ota_r li  [expr {$xt-0.085}] -0.75 [expr {$xt+0.085}] 39.58
        }
        if {$k eq "D"} {
            set side [expr {$i == 0 ? -1 : 1}]
            ota_nlong $xc 0 $side 1
            # gate, middle, drain and source to the ring
            set xr [expr {$side*43.1}]
            ota_r li $xr 20.375 [expr {$xc+$side*1.2}] 20.545
            ota_r m1 $xr 40.66 $xc 40.89
        } else {
            ota_nlong $xc 0 1
            ota_mcon [expr {$xc+1.275}] $gline($gnet($k))
            set yb $bus($dnet($k))
            ota_v m1 $xc 40.6 [expr {$yb+0.2}] 0.4
            ota_v1 $xc $yb
        }
        # source down to the ring
        ota_r m1 [expr {$xc-0.86}] -0.75 [expr {$xc+0.86}] 0.26
        incr i
    }
    foreach n {drain_a vbn drain_b} { ota_h m1 $gline($n) -35.8 38.3 0.5 }
    foreach n [array names bus] { ota_h m2 $bus($n) -37.5 37.5 0.4 }

    # rows M1, M2: mout pairs, nf = 2 each (drains outside, source inside) --
    foreach {inst x y} {xmout_a1_2 -21 53.0 xmout_b1_2 21 53.0 \
                        xmout_a3_4 -21 49.5 xmout_b3_4 21 49.5} {
        ota_dev $inst sky130_fd_pr__nfet_01v8 $x $y w 2 l 20 nf 2 guard 0
        set yd [expr {$y+0.45}]
        set ys [expr {$y-0.45}]
        ota_v1 [expr {$x-20.29}] $yd
        ota_v1 [expr {$x+20.29}] $yd
        ota_v1 $x $ys
        # output line and source line; the source line runs out to the ring
        set s [expr {$x < 0 ? -1 : 1}]
        ota_h m2 $yd [expr {$x-20.5}] [expr {$x+20.5}] 0.4
        ota_h m2 $ys $x [expr {$s*43.4}] 0.4
        ota_v1 [expr {$s*43.2}] $ys
        # gate bar over the top poly contacts of both fingers
        ota_h m1 [expr {$y+1.275}] [expr {$x-20.125}] [expr {$x+20.125}] 0.23
    }

    # row C: cascodes and ref_bnc -------------------------------------------
    set yc 59.5
    ota_dev xcout_a sky130_fd_pr__nfet_01v8 -15 $yc w 8 l 2 nf 4 guard 0
    ota_dev xcas_a  sky130_fd_pr__nfet_01v8  -6 $yc w 8 l 2 nf 1 guard 0
    ota_dev xcas_b  sky130_fd_pr__nfet_01v8   6 $yc w 8 l 2 nf 1 guard 0
    ota_dev xcout_b sky130_fd_pr__nfet_01v8  15 $yc w 8 l 2 nf 4 guard 0
    set yhi [expr {$yc+1.5}]
    set ylo [expr {$yc-1.5}]
    foreach xo {-15 15} {
        foreach j {0 1 2 3 4} {
            set xs [expr {$xo+($j-2)*2.29}]
            ota_v1 $xs [expr {$j%2 ? $ylo : $yhi}]
        }
        ota_h m2 $yhi [expr {$xo-4.9}] [expr {$xo+4.9}] 0.4
        ota_h m2 $ylo [expr {$xo-4.9}] [expr {$xo+4.9}] 0.4
    }
    foreach xo {-6 6} {
        ota_v1 [expr {$xo-1.145}] $yhi
        ota_v1 [expr {$xo+1.145}] $ylo
        ota_h m2 $yhi [expr {$xo-1.6}] [expr {$xo+1.6}] 0.4
        ota_h m2 $ylo [expr {$xo-1.6}] [expr {$xo+1.6}] 0.4
    }
    # ref_bnc, W/L 0.7/20: diode on vbnc, source to the ring on metal 2
    set yr [expr {$yc+4.275-0.625}]
    ota_dev xref_bnc sky130_fd_pr__nfet_01v8 -31 $yr w 0.7 l 20 nf 1 guard 0
    ota_r m1 -41.26 [expr {$yr+0.3}] -41.03 [expr {$yc+4.3}]
    ota_v1 -20.855 $yr
    ota_h m2 $yr -20.855 -43.4 0.4
    ota_v1 -43.2 $yr
    # vbnc bar over the top poly contacts of row C
    ota_h m1 [expr {$yc+4.275}] -41.26 19.5 0.23

    # p-tap ring -------------------------------------------------------------
    ota_ring p -43.0 -0.7 43.0 64.6

    # risers -----------------------------------------------------------------
    set top 66.0
    ota_v m3 -6.0 17.0 $top 0.4
    foreach y {17.0 50.775 54.275} { ota_v12 -6.0 $y }
    foreach y {45.6 61.0} { ota_v2 -6.0 $y }
    ota_v m3  6.0 23.8 $top 0.4
    foreach y {23.8 50.775 54.275} { ota_v12 6.0 $y }
    foreach y {46.5 61.0} { ota_v2 6.0 $y }
    ota_v m3 -4.855 43.8 58.0 0.4
    ota_v2 -4.855 43.8; ota_v2 -4.855 58.0
    ota_v m3  7.145 44.7 58.0 0.4
    ota_v2  7.145 44.7; ota_v2  7.145 58.0
    foreach x {-13 13} {
        ota_v m3 $x 49.95 58.0 0.4
        foreach y {49.95 53.45 58.0} { ota_v2 $x $y }
    }
    ota_v m3 -17 61.0 $top 0.4; ota_v2 -17 61.0
    ota_v m3  17 61.0 $top 0.4; ota_v2  17 61.0
    ota_v m3 -2 20.4 $top 0.4; ota_v12 -2 20.4; ota_v2 -2 42.0
    ota_v m3  2 42.9 $top 0.4; ota_v2 2 42.9
    ota_v m3  0 63.775 $top 0.4; ota_v12 0 63.775
}

# ----------------------------------------------------------------------------
# Input pair, in its own n-well tied to tail by an n-tap ring. Own
# coordinates: centre of the common-centroid array at (0, 0).
#  row T (y 15): D a1 b1 b2 a2 D      row B (y -15): D b3 a3 a4 b4 D
#  each unit W/L 50/2 as two fingers of 25 (drains outside, source inside),
#  unit pitch 6 um; dummies have gate, drains and source on tail.
#  metal 2 over row T: drain_a 18, tail 15, drain_b 12; over row B mirrored
#  (drain_b -12, tail -15, drain_a -18), so both sides see the same wiring.
#  gate lines between the rows: inn 1.25, inp 0, inn -1.25, over an n-tap
#  strip (latch-up distance) that joins the ring.
#  risers (metal 3): drain_a -6, inn -1, inp 1, drain_b 6.
# ----------------------------------------------------------------------------
proc ota_pair_group {} {
    set units {T 15.0 {D a1 b1 b2 a2 D} B -15.0 {D b3 a3 a4 b4 D}}
    foreach {row y names} $units {
        set s [expr {$y > 0 ? 1 : -1}]
        array set line [list a [expr {$y+3*$s}] b [expr {$y-3*$s}] t $y]
        set ypad [expr {$y-$s*12.82}]
        set k 0
        foreach n $names {
            set ux [expr {($k-2.5)*6.0}]
            if {$n eq "D"} {set inst xpair_d$row$k} else {set inst xpair_$n}
            ota_dev $inst sky130_fd_pr__pfet_01v8_lvt $ux $y w 25 l 2 nf 2 guard 0
            set side [string index $n 0]
            # gate bar over both fingers' poly contacts on the inner side
            ota_h m1 $ypad [expr {$ux-2.125}] [expr {$ux+2.125}] 0.23
            if {$n eq "D"} {
                foreach xs [list [expr {$ux-2.29}] $ux [expr {$ux+2.29}]] { ota_v1 $xs $line(t) }
                set xr [expr {$ux < 0 ? -18.4 : 18.4}]
                ota_h m1 $ypad $xr $ux 0.23
            } else {
                ota_v1 [expr {$ux-2.29}] $line($side)
                ota_v1 [expr {$ux+2.29}] $line($side)
                ota_v1 $ux $line(t)
                if {$side eq "a"} {set gl [expr {$s*1.25}]} else {set gl 0.0}
                ota_v m1 $ux $ypad $gl 0.4
                ota_v1 $ux $gl
            }
            incr k
        }
        ota_h m2 $line(a) -17.6 17.6 0.6
        ota_h m2 $line(b) -17.6 17.6 0.6
        ota_h m2 $line(t) -18.6 18.6 0.6
        ota_v1 -18.4 $line(t)
        ota_v1  18.4 $line(t)
    }
    foreach y {1.25 0 -1.25} { ota_h m2 $y -9.5 9.5 0.5 }
    # n-tap strip between the rows, under the gate lines (latch-up distance)
    ota_r nsd -18.2 -0.205 18.2 0.205
    ota_r nsc -17.5 -0.085 17.5 0.085
    ota_r li  -18.2 -0.085 18.2 0.085
    ota_v2 -1.0 1.25; ota_v2 -1.0 -1.25; ota_v2 1.0 0.0
    ota_v2 -6.0 18.0; ota_v2 -6.0 -18.0
    ota_v2  6.0 12.0; ota_v2  6.0 -12.0
    ota_v m3 -6.0 -18.0 18.0 0.4
    ota_v m3  6.0 -12.0 12.0 0.4
    ota_r nwell -18.8 -29.1 18.8 29.1
    ota_ring n -18.2 -28.5 18.2 28.5
}

# ----------------------------------------------------------------------------
# PMOS group on VDD, in one n-well with an n-tap ring on VDD. Own
# coordinates:
#  row P1 (y 0): xtail, 10 fingers W/L 10/10 (the 1 uA unit of xref_p)
#  row P2 (y 11.3): xsrc_bn, xref_p, xsrc_bnc, the same finger; one metal-1
#         bar joins their bottom gate contacts and the top ones of P1 (ib)
#  an n-tap strip at y 17.6 (latch-up distance)
#  row P3 (y 25.0): xref_bpc | xpcas_d xpmir_d | xpmir_o xpcas_o, the mirror
#         halves mirrored about x = 0
#  risers (metal 3): vbn -16.645, pmir -13.3, ib -5.145 (up), vbpc 3.0,
#         vbnc 6.355, out 13.3
# ----------------------------------------------------------------------------
proc ota_pmos_group {xrail} {
    set lvt sky130_fd_pr__pfet_01v8_lvt
    # P1: tail ---------------------------------------------------------------
    ota_dev xtail $lvt 0 0 w 10 l 10 nf 10 guard 0
    for {set j 0} {$j <= 10} {incr j} {
        ota_v1 [expr {($j-5)*10.29}] [expr {$j%2 ? -2.5 : 2.5}]
    }
    ota_h m2  2.5 -51.7 51.7 0.6
    # P2: ib mirror references -----------------------------------------------
    set y2 11.3
    ota_dev xsrc_bn  $lvt -11.5 $y2 w 10 l 10 nf 1 guard 0
    ota_dev xref_p   $lvt   0.0 $y2 w 10 l 10 nf 1 guard 0
    ota_dev xsrc_bnc $lvt  11.5 $y2 w 10 l 10 nf 1 guard 0
    # one ib bar over the top contacts of P1 and the bottom ones of P2
    ota_r m1 -51.285 5.205 51.285 [expr {$y2-5.205}]
    set yv [expr {$y2-2.5}]
    set yd [expr {$y2+2.5}]
    foreach x {-6.355 5.145 16.645} { ota_v1 $x $yv }
    ota_r m1 -5.26 [expr {$y2-5.4}] -5.03 [expr {$y2-4.9}]
    ota_v12 -16.645 $yd
    ota_v12   6.355 $yd
    ota_v12  -5.145 $yd
    # n-tap strip between P2 and P3 (latch-up: no p-diffusion beyond 15 um)
    set yt 17.6
    ota_r nsd -53.0 [expr {$yt-0.205}] 53.0 [expr {$yt+0.205}]
    ota_r nsc -52.0 [expr {$yt-0.085}] 52.0 [expr {$yt+0.085}]
    ota_r li  -53.0 [expr {$yt-0.085}] 53.0 [expr {$yt+0.085}]
    # P3: PMOS mirror and its cascode bias ------------------------------------
    set y3 25.0
    set ya [expr {$y3+3.5}]
    set yo [expr {$y3-3.5}]
    set yg [expr {$y3-4.32}]
    ota_dev xpcas_d $lvt -12.5 $y3 w 8 l 2 nf 2 guard 0
    ota_dev xpmir_d $lvt  -5.0 $y3 w 12 l 4 nf 2 guard 0
    ota_dev xpmir_o $lvt   5.0 $y3 w 12 l 4 nf 2 guard 0
    ota_dev xpcas_o $lvt  12.5 $y3 w 8 l 2 nf 2 guard 0
    # pmir_s (left) and pout_s (right)
    foreach x {-12.5 -9.29 -0.71 0.71 9.29 12.5} { ota_v1 $x $ya }
    ota_h m2 $ya -12.8 -0.4 0.4
    ota_h m2 $ya 0.4 12.8 0.4
    # VDD sources of both mirror halves
    foreach x {-5 5} { ota_v1 $x $y3 }
    # pmir (left cascode drains) and out (right cascode drains)
    foreach x {-14.79 -10.21 10.21 14.79} { ota_v1 $x $yo }
    ota_h m2 $yo -15.1 -9.9 0.4
    ota_h m2 $yo 9.9 15.1 0.4
    # pmir gate bar (top contacts of both pmir halves) down to the pmir line
    set yp [expr {$y3+6.32}]
    ota_h m1 $yp -13.3 9.125 0.23
    ota_v12 -13.3 $yp
    ota_v2 -13.3 $yo
    ota_v m3 -13.3 $yo $yp 0.4
    ota_v2 13.3 $yo
    # vbpc: bottom contacts of both cascodes, ref_bpc, riser
    ota_h m1 $yg -14.625 -10.375 0.23
    ota_h m1 $yg 10.375 14.625 0.23
    ota_v1 -13.645 $yg
    ota_v1  13.645 $yg
    ota_h m2 $yg -29.3 13.9 0.4
    ota_v2 3.0 $yg
    set yb [expr {$y3-2.2}]
    ota_dev xref_bpc $lvt -24.0 $yb w 1 l 10 nf 1 guard 0
    ota_h m1 [expr {$yb-0.82}] -29.26 -19.02 0.23
    ota_r m1 -29.26 [expr {$yg-0.2}] -29.03 [expr {$yb+0.1}]
    ota_v1 -29.145 $yg
    ota_v1 -18.855 $yb
    ota_h m2 $yb -18.855 -53.4 0.4
    ota_v1 -53.2 $yb
    # VDD lines of the three rows, out over the ring to the rail at xrail
    ota_h m2 -2.5 -51.7 $xrail 0.6
    ota_h m2 $yv -17.2 $xrail 0.5
    ota_h m2 $y3 -5.3 $xrail 0.4
    foreach y [list -2.5 $yv $y3] { ota_v1 53.2 $y; ota_v1 [expr {$xrail-0.3}] $y }
    # well and ring ----------------------------------------------------------
    ota_r nwell -53.6 -6.8 53.6 [expr {$y3+7.7}]
    ota_ring n -53.0 -6.2 53.0 [expr {$y3+7.1}]
}

# ----------------------------------------------------------------------------
# The cell preamp_ota. Floorplan (cell coordinates, um):
#   VSS rail along the bottom edge (y 0..2), VDD rail along the right edge
#   (x 185..187); NMOS group at the bottom (centre x 55); above it a channel
#   of metal-4 tracks (y 70..74) for pmir, vbn, vbnc, vbpc and out; on top,
#   left to right: the compensation MIM, the input pair (centre 55, 105),
#   the PMOS group (centre 129.9, 87.5). inn, inp, out and ib leave on
#   metal 3 at the top edge (y 134.5).
# ----------------------------------------------------------------------------
proc draw_preamp_ota {} {
    global ota_ox ota_oy ota_devcells
    catch {unset ota_devcells}
    load preamp_ota
    set xN 55.0;  set yN 3.5
    set xP 55.0;  set yP 105.0
    set xQ 129.9; set yQ 87.5
    set xM 19.0;  set yM 112.0
    set xV 186.0; set ytop 134.5

    set ota_ox $xN; set ota_oy $yN; ota_nmos_group
    set ota_ox $xP; set ota_oy $yP; ota_pair_group
    set ota_ox $xQ; set ota_oy $yQ; ota_pmos_group [expr {$xV+1.0-$xQ}]
    set ota_ox 0.0; set ota_oy 0.0

    # compensation capacitor: top plate (metal 4) on out, bottom (metal 3) on VSS
    ota_dev xccomp sky130_fd_pr__cap_mim_m3_1 $xM $yM w 27.2 l 27.2

    # rails
    ota_r m1 0 0 [expr {$xV+1.0}] 2.0
    ota_r m2 0 0 [expr {$xV+1.0}] 2.0
    for {set x 2.0} {$x < $xV} {set x [expr {$x+4.0}]} { ota_v1 $x 1.0 }
    ota_r m1 [expr {$xN-43.41}] 1.5 [expr {$xN+43.41}] 2.8
    ota_r m1 [expr {$xV-1.0}] 3.5 [expr {$xV+1.0}] $ytop
    ota_r m2 [expr {$xV-1.0}] 3.5 [expr {$xV+1.0}] $ytop
    ota_v m3 6.0 1.0 [expr {$yM-13.5}] 1.0
    ota_v12 6.0 1.0

    # tail: pair row B tail line to the tail device's line
    ota_h m2 [expr {$yP-15.0}] [expr {$xP+18.4}] [expr {$xQ-51.5}] 0.6

    # drain_a, drain_b straight down from the pair into the NMOS group
    ota_v m3 [expr {$xP-6.0}] [expr {$yN+65.8}] [expr {$yP-17.8}] 0.4
    ota_v m3 [expr {$xP+6.0}] [expr {$yN+65.8}] [expr {$yP-11.8}] 0.4

    # channel: NMOS riser x, PMOS riser x, PMOS riser start y, track y
    foreach {net xn xq yq yt} [list \
            pmir [expr {$xN-17.0}] [expr {$xQ-13.3}]   [expr {$yQ+21.5}]  70.0 \
            vbn  [expr {$xN-2.0}]  [expr {$xQ-16.645}] [expr {$yQ+13.8}]  71.0 \
            vbnc [expr {$xN+0.0}]  [expr {$xQ+6.355}]  [expr {$yQ+13.8}]  72.0 \
            vbpc [expr {$xN+2.0}]  [expr {$xQ+3.0}]    [expr {$yQ+20.68}] 73.0 \
            out  [expr {$xN+17.0}] [expr {$xQ+13.3}]   [expr {$yQ+21.5}]  74.0] {
        ota_v m3 $xn [expr {$yN+65.8}] $yt 0.4
        ota_v3 $xn $yt
        ota_v m3 $xq $yt $yq 0.4
        ota_v3 $xq $yt
        if {$net eq "out"} {
            ota_h m4 $yt 19.5 $xq 0.4
        } else {
            ota_h m4 $yt $xn $xq 0.4
        }
    }
    # out: up to the MIM top plate and to the port
    ota_v m4 20.0 73.8 [expr {$yM-13.0}] 1.0
    set xo 34.8
    ota_v3 $xo 74.0
    ota_v m3 $xo 74.0 $ytop 0.4

    # ports up to the top edge
    set xib [expr {$xQ-5.145}]
    ota_v m3 $xib [expr {$yQ+13.8}] $ytop 0.4
    ota_v m3 [expr {$xP-1.0}] [expr {$yP-1.25}] $ytop 0.4
    ota_v m3 [expr {$xP+1.0}] $yP $ytop 0.4

    set i 1
    foreach {name layer x1 y1 x2 y2} [list \
            inp m3 [expr {$xP+0.8}] [expr {$ytop-0.4}] [expr {$xP+1.2}] $ytop \
            inn m3 [expr {$xP-1.2}] [expr {$ytop-0.4}] [expr {$xP-0.8}] $ytop \
            out m3 [expr {$xo-0.2}] [expr {$ytop-0.4}] [expr {$xo+0.2}] $ytop \
            ib  m3 [expr {$xib-0.2}] [expr {$ytop-0.4}] [expr {$xib+0.2}] $ytop \
            VDD m2 [expr {$xV-1.0}] [expr {$ytop-2.0}] [expr {$xV+1.0}] $ytop \
            VSS m2 0.0 0.0 2.0 2.0] {
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        label $name c $layer
        port make $i
        incr i
    }
    select clear
    box 0 0 0 0
}
