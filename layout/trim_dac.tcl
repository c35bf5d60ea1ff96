# ----------------------------------------------------------------------------
# trim_dac.tcl    layout of the 6-bit trim DAC (cells/trim_dac.spice), SKY130
# ----------------------------------------------------------------------------
# Magic batch script. Run from build/layout/:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/trim_dac.tcl
# It draws the cell trim_dac (the kit's generators add the resistor segments
# and the MIM as subcells) and writes trim_dac.gds.
#
# Floor plan (um, cell coordinates):
#
#   x -5 .. 77     the unit array in one n-well (VDD) with an n-tap ring:
#                  5 rows x 27 columns of long PMOS strips, the outer ring of
#                  them dummies, the 75 units (150 devices) in the inner
#                  3 x 25. The 10 pF MIM on vg lies over it.
#   x 79 .. 86     seven metal-3 trunks: ref, cell_b0 .. cell_b5
#   x 88 .. 108    the bit slices (buffer and steering pair of each bit, and
#                  the GDRIVE inverter) at the bottom, the resistor bank
#                  (Rref, the load and the dump) above them with the Rref
#                  switch beside it, the VSS and VDD straps (metal 3) and
#                  the digital ports at the right edge.
#
# Only the top cell is drawn by hand and carries labels, so that the flat
# extraction takes its net names from them. Coordinates are in um on
# Magic's 5 nm grid.

source [file join [file dirname [info script]] lib.tcl]

# ----------------------------------------------------------------------------
# Placement map of the unit array
# ----------------------------------------------------------------------------
# One character a unit: R a reference-diode unit (drain on ref), 0 .. 5 a
# unit of that bit (drain on cell_bK). Row 0 at the bottom, column 0 at the
# left. The map is symmetric about the centre unit (row 1, column 12): the
# unit at (r, c) and the one at (2 - r, 24 - c) belong to one group, and bit
# 0 is the centre unit. So the centroid of every group, the reference's too,
# is the array's centre, and a linear gradient in either direction moves no
# group against another: the carry from code 31 to 32 (bit 5 against bits 0
# to 4) sees none. Bit 5 takes every second place of rows 0 and 2 and a
# quarter of row 1; the other groups are spread between.
# Rows 0 and 1 are typed; row 2 is row 0 turned about the centre.
set map_row0 "545R54535R5452545R5354515"
set map_row1 "R543R542R5430345R245R345R"
set unit_map [list $map_row0 $map_row1 [string reverse $map_row0]]
set ncol 25
set nrow 3

# ----------------------------------------------------------------------------
# Geometry of the array
# ----------------------------------------------------------------------------
# Column c (-1 .. 25, -1 and 25 dummies) at x = 3.0 c. A unit is one
# vertical p+ strip, W = 1.5, with two gates of L = 20 (xunit_*_a at the
# bottom on VDD, xunit_*_b at the top on the drain) and an uncontacted
# 0.21 um middle, like the preamp's long NMOS unit. An n-tap strip runs right
# of every column: the middle diffusion is 20 um from either end, and
# latch-up wants a tap within 15 um. It also gives every unit the same
# surroundings.
#
# Rows, bottom to top (y0 = bottom of the strips):
#   row -1 at y0 = 0       dummies
#   rows 0, 1, 2 at 43.0 + 48.6 r   units
#   row 3 at 188.8         dummies
# Under each row an n-tap row (VDD) takes the sources; over each unit row a
# channel of seven metal-2 tracks (ref, b0 .. b5, 0.8 um apart from
# y0 + 42.0) takes the drains, which rise in metal 1. A metal-1 gate line
# across each unit row at y0 + 20.4 joins the gates (ref) and rises in metal
# 2 to the ref track at column 12.
set pitch 3.0
set row_y0 {-1 0.0 0 43.0 1 91.6 2 140.2 3 188.8}
set track_names {ref b0 b1 b2 b3 b4 b5}
set ring_x1 -4.5
set ring_x2 76.5
set ring_y1 -0.7
set ring_y2 230.2

proc col_x {c} { global pitch; return [expr {$pitch * $c}] }
proc row_y {r} { global row_y0; return [dict get $row_y0 $r] }
proc track_y {r net} {
    global track_names
    return [expr {[row_y $r] + 42.0 + 0.8 * [lsearch -exact $track_names $net]}]
}
# trunk x of a net (metal 3, right of the array)
proc trunk_x {net} {
    global track_names
    return [expr {79.0 + 1.2 * [lsearch -exact $track_names $net]}]
}
# the net that the map gives a unit's drain
proc unit_net {r c} {
    global unit_map
    set k [string index [lindex $unit_map $r] $c]
    if {$k eq "R"} {return ref}
    return b$k
}

# ----------------------------------------------------------------------------
# Long PMOS strip: xc centre, y0 bottom, side +1 or -1 the side of the poly
# bridge that joins both gates. Geometry (relative to y0), active unit:
#   source contact 0.06..0.23, gate a 0.29..20.29, middle 20.29..20.50,
#   gate b 20.50..40.50, drain contact 40.56..40.73, top 40.79
#   gate li strip x = xc + side*(0.99..1.16), y 0.92..39.87: the poly
#   contact keeps 0.24 um from the p+ strip (licon.9 with psdm.5a)
# dummy 1: the middle is 0.34 um and contacted, and joined in li to the
# gate strip, so that with every terminal on VDD both halves are shorted
# devices that LVS drops; the top is then 0.13 um higher.
# ----------------------------------------------------------------------------
proc pstrip {xc y0 side {dummy 0}} {
    set y [expr {double($y0)}]
    set m [expr {$dummy ? 0.34 : 0.21}]
    set g2 [expr {20.29 + $m}]
    set tp [expr {$g2 + 20.0}]
    orect pdiff [expr {$xc - 0.75}] $y [expr {$xc + 0.75}] [expr {$y + $tp + 0.29}]
    foreach yc [list [expr {$y + 0.145}] [expr {$y + $tp + 0.145}]] {
        crect pdc  $xc $yc 1.38 0.17
        crect li   $xc $yc 1.54 0.17
        crect mcon $xc $yc 1.10 0.17
        crect m1   $xc $yc 1.22 0.23
    }
    set xo [expr {$xc - $side * 0.88}]
    set xb [expr {$xc + $side * 1.21}]
    orect poly $xo [expr {$y + 0.29}] $xb [expr {$y + 20.29}]
    orect poly $xo [expr {$y + $g2}] $xb [expr {$y + $tp}]
    orect poly [expr {$xc + $side * 0.825}] [expr {$y + 0.29}] $xb [expr {$y + $tp}]
    orect pfet [expr {$xc - 0.75}] [expr {$y + 0.29}] [expr {$xc + 0.75}] [expr {$y + 20.29}]
    orect pfet [expr {$xc - 0.75}] [expr {$y + $g2}] [expr {$xc + 0.75}] [expr {$y + $tp}]
    if {$dummy} {
        orect pdc [expr {$xc - 0.69}] [expr {$y + 20.375}] [expr {$xc + 0.69}] [expr {$y + 20.545}]
        orect li  [expr {$xc - $side * 0.77}] [expr {$y + 20.375}] [expr {$xc + $side * 1.16}] [expr {$y + 20.545}]
    }
    orect pc [expr {$xc + $side * 0.99}] [expr {$y + 1.0}] [expr {$xc + $side * 1.16}] [expr {$y + $tp - 0.71}]
    orect li [expr {$xc + $side * 0.99}] [expr {$y + 0.92}] [expr {$xc + $side * 1.16}] [expr {$y + $tp - 0.63}]
    # source down to the n-tap row under the strip
    orect m1 [expr {$xc - 0.61}] [expr {$y - 0.75}] [expr {$xc + 0.61}] [expr {$y + 0.26}]
    return [expr {$y + $tp + 0.145}]
}

# n-tap strip right of column c in row r
proc ntap_strip {xt y0} {
    orect nsd [expr {$xt - 0.205}] [expr {$y0 - 0.75}] [expr {$xt + 0.205}] [expr {$y0 + 40.5}]
    orect nsc [expr {$xt - 0.085}] [expr {$y0 + 0.5}] [expr {$xt + 0.085}] [expr {$y0 + 39.5}]
    orect li  [expr {$xt - 0.085}] [expr {$y0 - 0.75}] [expr {$xt + 0.085}] [expr {$y0 + 39.58}]
}

# n-tap row (VDD) under a row of strips, from ring side to ring side
proc ntap_row {y0} {
    global ring_x1 ring_x2
    set ya [expr {$y0 - 1.11}]
    set yb [expr {$y0 - 0.70}]
    foreach l {nsd li m1} { orect $l $ring_x1 $ya $ring_x2 $yb }
    orect nsc  [expr {$ring_x1 + 0.6}] [expr {$y0 - 0.99}] [expr {$ring_x2 - 0.6}] [expr {$y0 - 0.82}]
    orect mcon [expr {$ring_x1 + 0.6}] [expr {$y0 - 0.99}] [expr {$ring_x2 - 0.6}] [expr {$y0 - 0.82}]
}

proc draw_array {} {
    global ncol nrow ring_x1 ring_x2 ring_y1 ring_y2 track_names
    # n-well over the ring, and the ring (VDD)
    orect nwell [expr {$ring_x1 - 0.61}] [expr {$ring_y1 - 0.61}] [expr {$ring_x2 + 0.61}] [expr {$ring_y2 + 0.61}]
    guard_ring n $ring_x1 $ring_y1 $ring_x2 $ring_y2

    foreach r {-1 0 1 2 3} {
        set y0 [row_y $r]
        if {$r > -1} { ntap_row $y0 }
        set dummy_row [expr {$r == -1 || $r == 3}]
        for {set c -1} {$c <= $ncol} {incr c} {
            set xc [col_x $c]
            if {$c < $ncol} { ntap_strip [expr {$xc + 1.595}] $y0 }
            set dummy [expr {$dummy_row || $c == -1 || $c == $ncol}]
            # the left dummy column has its bridge outwards, towards the ring
            set side [expr {$c == -1 ? -1 : 1}]
            set yd [pstrip $xc $y0 $side $dummy]
            if {$dummy_row} {
                # drains up to the next tap row (bottom) or the ring (top)
                set ytop [expr {$r == -1 ? [row_y 0] - 0.9 : $ring_y2 + 0.2}]
                orect m1 [expr {$xc - 0.2}] $yd [expr {$xc + 0.2}] $ytop
                # gate and middle: mcon onto the dummy row's VDD line
                mcon_at [expr {$xc + $side * 1.075}] [expr {$y0 + 20.46}]
            } elseif {$dummy} {
                # dummy column: gate, middle and drain to the ring in li
                set xr [expr {$c == -1 ? $ring_x1 - 0.1 : $ring_x2 + 0.1}]
                orect li $xr [expr {$y0 + 20.375}] [expr {$xc + $side * 1.0}] [expr {$y0 + 20.545}]
                orect li $xr [expr {$yd - 0.085}] $xc [expr {$yd + 0.085}]
            } else {
                # unit: gate onto the gate line, drain up to its track
                mcon_at [expr {$xc + 1.075}] [expr {$y0 + 20.4}]
                set yt [track_y $r [unit_net $r $c]]
                orect m1 [expr {$xc - 0.2}] [expr {$yd - 0.1}] [expr {$xc + 0.2}] $yt
                via1_at $xc $yt
            }
        }
        if {$dummy_row} {
            # VDD line over the dummies' gates, ring side to ring side
            hwire m1 [expr {$y0 + 20.46}] [expr {$ring_x1 - 0.41}] [expr {$ring_x2 + 0.41}] 0.33
        } else {
            hwire m1 [expr {$y0 + 20.4}] [expr {[col_x 0] + 0.6}] [expr {[col_x [expr {$ncol - 1}]] + 1.4}] 0.33
            # gate line up to the ref track in metal 2, over the tap strip of column 12
            set xs [expr {[col_x 12] + 1.595}]
            via1_at $xs [expr {$y0 + 20.4}]
            vwire m2 $xs [expr {$y0 + 20.4}] [expr {[track_y $r ref] + 0.2}] 0.4
            # tracks (metal 2), from the leftmost drain of the net to its trunk
            foreach net $track_names {
                set xmin ""
                for {set c 0} {$c < $ncol} {incr c} {
                    if {[unit_net $r $c] eq $net} {set xmin [col_x $c]; break}
                }
                if {$net eq "ref" && ($xmin eq "" || $xmin > $xs)} {set xmin $xs}
                if {$xmin eq ""} continue
                set yt [track_y $r $net]
                set xt [trunk_x $net]
                hwire m2 $yt [expr {$xmin - 0.2}] [expr {$xt + 0.21}] 0.4
                via2_at $xt $yt
            }
        }
    }
}

# metal 1 to metal 4 at (x, y), with a metal-3 pad of 0.25 um2 (met3.6)
proc via_stack {x y} {
    via1_at $x $y
    via2_at $x $y
    via3_at $x $y
    crect m3 $x $y 0.5 0.5
}

# ----------------------------------------------------------------------------
# Bit slice: the two buffer inverters and the steering pair of one bit, on
# the block's own supply. Origin (sx, sy); relative geometry:
#   VSS p-tap row y -1.6..-1.19, NMOS diffusion y 0..0.42 (W 0.42),
#   PMOS diffusion y 2.0..2.84 (W 0.84), steering diffusion y 2.0..3.0
#   (W 1), VDD n-tap row y 3.4..3.81, n-well y 1.5..4.0.
#   Inverters, x: bit_p contact 0.3 | gate 2 (in bit_n) 0.825..0.975 |
#   rail contact 1.5 | gate 1 (in TRIM) 2.025..2.175 | bit_n contact 2.7.
#   Steering, x: vg contact 3.9 | gate on (bit_n) 4.35..4.85 | cell contact
#   5.25 | gate off (bit_p) 5.65..6.15 | dump contact 6.6.
#   bit_n: li strip at x 2.7 and li at y 1.13..1.30 to gate 2 and gate on.
#   bit_p: li strip at x 0.3, metal 1 at y 1.1..1.33 to gate off.
#   TRIM: gate 1's contact below the NMOS, metal 2 at y -0.585 to the right.
#   vg and dump: via stacks at y 1.7 up to the metal-4 lines; cell_b: via1
#   at the cell contact, metal 2 at y 2.5 to the left, to its trunk.
# full 0 draws only inverter 1 (the GDRIVE buffer).
# ----------------------------------------------------------------------------
proc draw_slice {sx sy full} {
    global org_x org_y
    set org_x $sx; set org_y $sy
    set x0 [expr {$full ? 0.1 : 1.3}]
    # diffusions and gates
    orect ndiff $x0 0 2.9 0.42
    orect pdiff $x0 2.0 2.9 2.84
    orect nfet 2.025 0 2.175 0.42
    orect pfet 2.025 2.0 2.175 2.84
    orect poly 2.025 -0.75 2.175 2.97
    orect poly 1.935 -0.75 2.265 -0.42
    orect pc 2.015 -0.67 2.185 -0.5
    crect li 2.1 -0.585 0.17 0.33
    mcon_at 2.1 -0.585
    via1_at 2.1 -0.585
    set cxs [list 1.5 2.7]
    if {$full} {
        orect nfet 0.825 0 0.975 0.42
        orect pfet 0.825 2.0 0.975 2.84
        orect poly 0.825 -0.13 0.975 2.97
        orect poly 0.735 1.05 1.065 1.38
        orect pc 0.815 1.13 0.985 1.3
        lappend cxs 0.3
    }
    foreach cx $cxs {
        orect ndc [expr {$cx - 0.085}] 0.125 [expr {$cx + 0.085}] 0.295
        orect pdc [expr {$cx - 0.085}] 2.335 [expr {$cx + 0.085}] 2.505
    }
    # rails: VSS p-tap row, VDD n-tap row and the n-well
    foreach l {psd li} { orect $l -0.3 -1.6 7.2 -1.19 }
    orect psc 0.0 -1.48 6.9 -1.31
    orect mcon 0.0 -1.48 6.9 -1.31
    orect m1 -0.3 -1.6 16.2 -1.19
    foreach l {nsd li} { orect $l -0.3 3.4 7.2 3.81 }
    orect nsc 0.0 3.52 6.9 3.69
    orect mcon 0.0 3.52 6.9 3.69
    orect m1 -0.3 3.4 17.2 3.81
    orect nwell -0.6 1.5 7.5 4.0
    # rail contacts of both inverters
    orect li 1.415 -1.4 1.585 0.375
    orect li 1.415 2.255 1.585 3.6
    # bit_n strip
    orect li 2.615 0.045 2.785 2.585
    if {!$full} {
        set org_x 0.0; set org_y 0.0
        return
    }
    # bit_p strip, bit_n to gate 2 and to the steering gate on
    orect li 0.215 0.045 0.385 2.585
    orect li 0.735 1.13 4.765 1.3
    # steering pair
    orect pdiff 3.6 2.0 6.9 3.0
    orect pfet 4.35 2.0 4.85 3.0
    orect pfet 5.65 2.0 6.15 3.0
    orect poly 4.35 1.05 4.85 3.13
    orect poly 5.65 1.05 6.15 3.13
    orect pc 4.515 1.13 4.685 1.3
    orect pc 5.815 1.13 5.985 1.3
    orect li 5.735 1.13 6.065 1.3
    foreach cx {3.9 5.25 6.6} {
        orect pdc [expr {$cx - 0.085}] 2.145 [expr {$cx + 0.085}] 2.855
        orect li  [expr {$cx - 0.085}] 2.065 [expr {$cx + 0.085}] 2.935
    }
    # bit_p in metal 1 to gate off
    mcon_at 0.3 1.215
    mcon_at 5.9 1.215
    orect m1 0.155 1.1 6.045 1.33
    # vg and dump: contact down to a via stack at y 1.7
    foreach cx {3.9 6.6} {
        crect mcon $cx 2.4 0.17 0.17
        orect m1 [expr {$cx - 0.2}] 1.5 [expr {$cx + 0.2}] 2.6
        via_stack $cx 1.7
    }
    # cell contact
    mcon_at 5.25 2.5
    via1_at 5.25 2.5
    set org_x 0.0; set org_y 0.0
}

# ----------------------------------------------------------------------------
# Resistor bank: twelve res_high_po_0p35 segments side by side at the
# generator's pitch of 0.83 um, all centred on y = by:
#   index  0   1   2   3   4   5   6   7   8   9  10  11
#          D   R0  R1  R2  R3  L   Dp  R4  R5  R6  R7  D
# R0 .. R7 are Rref (106 um each), L the load and Dp the dump (137 um), D
# dummies (106 um, both ends on VSS). The load and the dump sit at the
# centre, four Rref segments either side, so all three share one centroid.
# Rref runs as a serpentine: ref at R0's foot, R3's foot to R4's in metal 2
# under the load and the dump, rref_bot at R7's foot.
# Heads (metal 1 of the generator, x +-0.125): 106 um segments at
# +-(52.945..55.05), 137 um at +-(68.445..70.55).
# ----------------------------------------------------------------------------
set bank_pitch 0.83
proc seg_x {bx i} { global bank_pitch; return [expr {$bx + $bank_pitch * $i}] }

proc draw_bank {bx by} {
    set kinds {D R R R R L L R R R R D}
    for {set i 0} {$i < 12} {incr i} {
        set l [expr {[lindex $kinds $i] eq "L" ? 137 : 106}]
        device xres_$i sky130_fd_pr__res_high_po_0p35 [seg_x $bx $i] $by l $l guard 0
    }
    # serpentine bridges in metal 1 at the heads
    set ht [expr {$by + 54.5}]
    set hb [expr {$by - 55.05}]
    foreach {a b} {1 2 3 4 7 8 9 10} {
        orect m1 [expr {[seg_x $bx $a] - 0.125}] $ht [expr {[seg_x $bx $b] + 0.125}] [expr {$by + 55.05}]
    }
    foreach {a b} {2 3 8 9} {
        orect m1 [expr {[seg_x $bx $a] - 0.125}] $hb [expr {[seg_x $bx $b] + 0.125}] [expr {$by - 54.5}]
    }
    # R3 to R4 in metal 2
    set yj [expr {$by - 54.0}]
    via1_at [seg_x $bx 4] $yj
    via1_at [seg_x $bx 7] $yj
    hwire m2 $yj [seg_x $bx 4] [seg_x $bx 7] 0.4
    # load and dump feet: VCOARSE
    orect m1 [expr {[seg_x $bx 5] - 0.125}] [expr {$by - 70.55}] [expr {[seg_x $bx 6] + 0.125}] [expr {$by - 70.0}]
    # p-tap ring (VSS) and the dummies' heads to it
    set rx1 [expr {$bx - 1.0}]
    set rx2 [expr {[seg_x $bx 11] + 1.0}]
    guard_ring p $rx1 [expr {$by - 71.2}] $rx2 [expr {$by + 71.2}]
    foreach y [list [expr {$by + 54.0}] [expr {$by - 54.0}]] {
        hwire m1 $y [expr {$rx1 - 0.1}] [expr {[seg_x $bx 0] + 0.125}] 0.3
        hwire m1 $y [expr {[seg_x $bx 11] - 0.125}] [expr {$rx2 + 0.1}] 0.3
    }
}

# ----------------------------------------------------------------------------
# Rref's switch to VSS, W/L 20/0.15, one finger: origin (x, y) at the lower
# left of the diffusion (0..0.73 x 0..20); drain (rref_bot) on the left
# contact, source (VSS) on the right one, beside a p-tap strip; gate contact
# below the diffusion. Drain pad at (x + 0.145, y + 20.6), gate pad at
# (x + 0.365, y - 0.435), both with via1 to metal 2.
# ----------------------------------------------------------------------------
proc draw_switch {x y} {
    global org_x org_y
    set org_x $x; set org_y $y
    orect ndiff 0 0 0.73 20
    orect nfet 0.29 0 0.44 20
    orect poly 0.29 -0.13 0.44 20.13
    orect poly 0.2 -0.6 0.53 -0.13
    orect pc 0.28 -0.52 0.45 -0.35
    orect li 0.28 -0.6 0.45 -0.27
    mcon_at 0.365 -0.435
    via1_at 0.365 -0.435
    foreach x0 {0.06 0.5} {
        orect ndc $x0 0.1 [expr {$x0 + 0.17}] 19.9
        orect li $x0 0.02 [expr {$x0 + 0.17}] 19.98
        orect mcon $x0 0.3 [expr {$x0 + 0.17}] 19.7
    }
    # drain: metal 1 up past the diffusion to its pad
    orect m1 0.03 0.3 0.26 20.6
    via1_at 0.145 20.6
    # source and the tap strip
    orect psd 1.1 0 1.51 20
    orect psc 1.22 0.3 1.39 19.7
    orect li 1.22 0.2 1.39 19.8
    orect mcon 1.22 0.3 1.39 19.7
    orect m1 0.47 0.3 1.51 19.7
    set org_x 0.0; set org_y 0.0
}

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
set port_order {TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GDRIVE VCOARSE vg ref VDD VSS}
proc label_port {name layer x y} {
    global port_order
    crect $layer $x $y 0.4 0.4
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make [expr {[lsearch -exact $port_order $name] + 1}]
}

# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------
set sx 89.0
set sy0 4.0
set slice_pitch 7.0
set bx 90.0
set by 135.0
set swx 101.5
set swy 60.4
set x_vss 105.0
set x_vdd 106.0
set x_edge 107.5
set mim_x 36.0
set mim_y 115.3

proc draw_top {} {
    global sx sy0 slice_pitch bx by swx swy x_vss x_vdd x_edge mim_x mim_y
    global ring_x2 unit_map ncol nrow
    cellname create trim_dac
    load trim_dac

    draw_array

    # bit slices 0 .. 5 and the GDRIVE inverter (slice 6)
    for {set k 0} {$k <= 6} {incr k} {
        set sy [expr {$sy0 + $k * $slice_pitch}]
        draw_slice $sx $sy [expr {$k < 6}]
        # rails to the straps
        set yv [expr {$sy - 1.395}]
        via1_at $x_vss $yv; via2_at $x_vss $yv
        set yd [expr {$sy + 3.605}]
        via1_at $x_vdd $yd; via2_at $x_vdd $yd
        # digital input in metal 2 to the right edge
        set yi [expr {$sy - 0.585}]
        hwire m2 $yi [expr {$sx + 2.1}] $x_edge 0.4
        if {$k < 6} {
            label_port TRIM$k m2 [expr {$x_edge - 0.2}] $yi
            # cell_b from its trunk
            set yc [expr {$sy + 2.5}]
            hwire m2 $yc [expr {[trunk_x b$k] - 0.21}] [expr {$sx + 5.25}] 0.4
            via2_at [trunk_x b$k] $yc
            vwire m3 [trunk_x b$k] $yc [track_y [lindex [trunk_rows b$k] end] b$k] 0.42
        } else {
            label_port GDRIVE m2 [expr {$x_edge - 0.2}] $yi
            # gdrive_n: metal 1 from the output strip, metal 2 up to the switch gate
            set yg [expr {$sy + 1.215}]
            mcon_at [expr {$sx + 2.7}] $yg
            hwire m1 $yg [expr {$sx + 2.6}] [expr {$swx + 0.365}] 0.23
            via1_at [expr {$swx + 0.365}] $yg
            vwire m2 [expr {$swx + 0.365}] $yg [expr {$swy - 0.435}] 0.4
        }
    }
    set y_top_slice [expr {$sy0 + 6 * $slice_pitch}]
    # vg and dump lines (metal 4) from the slices up to the bank
    set xvg [expr {$sx + 3.9}]
    set xdu [expr {$sx + 6.6}]
    vwire m4 $xvg [expr {$sy0 + 1.4}] [expr {$by + 70.3}] 0.6
    vwire m4 $xdu [expr {$sy0 + 1.4}] [expr {$by + 69.3}] 0.6
    # straps
    vwire m3 $x_vss [expr {$sy0 - 1.6}] [expr {$by + 0.3}] 0.6
    vwire m3 $x_vdd -0.3 [expr {$y_top_slice + 3.9}] 0.6

    # resistor bank and its wiring
    draw_bank $bx $by
    # vg: load head up to metal 4 and across to the vg line
    set x5 [seg_x $bx 5]
    set x6 [seg_x $bx 6]
    foreach {x y} [list $x5 [expr {$by + 70.0}] $x6 [expr {$by + 69.0}]] {
        via_stack $x $y
    }
    hwire m4 [expr {$by + 70.0}] $xvg $x5 0.6
    hwire m4 [expr {$by + 69.0}] $x6 $xdu 0.6
    # ref: R0's foot to the ref trunk
    set yr [expr {$by - 54.0}]
    set x1 [seg_x $bx 1]
    via1_at $x1 $yr
    hwire m2 $yr [trunk_x ref] $x1 0.4
    via2_at [trunk_x ref] $yr
    vwire m3 [trunk_x ref] $yr [track_y 2 ref] 0.42
    label_port ref m3 [trunk_x ref] [expr {$yr + 2.0}]
    # rref_bot: R7's foot to the switch drain
    set x10 [seg_x $bx 10]
    via1_at $x10 $yr
    hwire m2 $yr $x10 [expr {$swx + 0.145}] 0.4
    draw_switch $swx $swy
    # switch source to the VSS strap
    set ys [expr {$swy + 10.0}]
    hwire m1 $ys [expr {$swx + 1.4}] [expr {$x_vss + 0.3}] 0.6
    via1_at $x_vss $ys; via2_at $x_vss $ys
    # bank ring to the VSS strap
    set xr2 [expr {[seg_x $bx 11] + 1.205}]
    via1_at $xr2 $by
    hwire m2 $by $xr2 $x_vss 0.4
    via2_at $x_vss $by
    # VCOARSE: load and dump feet to the right edge
    set yco [expr {$by - 70.3}]
    set xco [expr {($x5 + $x6) / 2.0}]
    via1_at $xco $yco
    hwire m2 $yco $xco $x_edge 0.4
    label_port VCOARSE m2 [expr {$x_edge - 0.2}] $yco

    # VDD: the array's ring to the VDD strap
    via1_at [expr {$ring_x2 + 0.205}] 0.0
    hwire m2 0.0 [expr {$ring_x2 + 0.205}] $x_vdd 0.4
    via2_at $x_vdd 0.0
    label_port VDD m3 $x_vdd 1.0
    label_port VSS m3 $x_vss [expr {$sy0 + 1.0}]

    # vg filter MIM over the array: top plate (metal 4) up and across to the
    # vg line, bottom plate (metal 3) out at the right and in metal 2 to the
    # bank's ring (VSS)
    device xcvg sky130_fd_pr__cap_mim_m3_1 $mim_x $mim_y w 50 l 100
    set ytp [expr {$mim_y + 49.8}]
    orect m4 [expr {$mim_x - 6.0}] [expr {$ytp - 0.5}] [expr {$mim_x + 6.0}] [expr {$ytp + 2.7}]
    hwire m4 [expr {$ytp + 2.2}] [expr {$mim_x - 6.0}] [expr {$xvg + 0.3}] 0.8
    label_port vg m4 [expr {$xvg - 4.0}] [expr {$ytp + 2.2}]
    set yb [expr {$mim_y - 13.7}]
    orect m3 [expr {$mim_x + 25.9}] [expr {$yb - 0.4}] [expr {$mim_x + 27.2}] [expr {$yb + 0.4}]
    via2_at [expr {$mim_x + 26.7}] $yb
    hwire m2 $yb [expr {$mim_x + 26.7}] [expr {$bx - 1.205}] 0.4
    via1_at [expr {$bx - 1.205}] $yb
}

# rows of a net that hold units of it, bottom to top
proc trunk_rows {net} {
    global ncol
    set rows {}
    foreach r {0 1 2} {
        for {set c 0} {$c < $ncol} {incr c} {
            if {[unit_net $r $c] eq $net} {lappend rows $r; break}
        }
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

# count of every group and its centroid in units of the pitch, for the log
proc report_map {} {
    global unit_map ncol
    foreach k {R 0 1 2 3 4 5} {
        set n 0; set sr 0.0; set sc 0.0
        foreach r {0 1 2} {
            for {set c 0} {$c < $ncol} {incr c} {
                if {[string index [lindex $unit_map $r] $c] eq $k} {
                    incr n; set sr [expr {$sr + $r}]; set sc [expr {$sc + $c}]
                }
            }
        }
        if {$n} {set sr [expr {$sr / $n}]; set sc [expr {$sc / $n}]}
        puts [format "trim_dac: group %s, %2d units, centroid row %.3f column %.3f" $k $n $sr $sc]
    }
}

report_map
draw_top
load trim_dac
select top cell
puts "trim_dac: bounding box [box values]"
gds write trim_dac.gds
puts "trim_dac: wrote [pwd]/trim_dac.gds"
quit -noprompt
