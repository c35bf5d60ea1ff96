# ----------------------------------------------------------------------------
# amp2.tcl    layout of the second amplifier (cells/amp2.spice), SKY130
# ----------------------------------------------------------------------------
# Magic batch script. Run from build/layout/:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/amp2.tcl
# It draws one flat cell amp2 (the kit's generated devices are its only
# subcells) and writes amp2.gds into the working folder.
#
# Floor plan (cell coordinates, um):
#   y   0 ..  31  the OTA (cells/amp2_ota.spice, proc draw_ota): NMOS row,
#                 PMOS bias row and input pair in one n-well, the nulling
#                 resistor and the two Miller MIM units
#   y  40 ..  60  Cs between two dummy units of its size (proc draw_cs)
#   y  71 .. 329  R1 and R2: 120 bars of res_high_po_0p35, 251.05 um each,
#                 interleaved A B B (A of R1, B of R2) with a dummy bar at
#                 each end, in a substrate tap ring (proc draw_resistors)
#   x 111 .. 123  the BAND switches, the hold switches and the BAND buffer,
#                 beside both plates of Clfp (proc draw_switches)
#   x 134 .. 232  Clfp: 7 rows of 3 MIM units (y 106 .. 325), the 15
#                 active units in rows 1 to 5 and a dummy row at each end
#                 (proc draw_clfp)
#
# Every port is labelled on metal in this cell, numbered in the order of the
# .subckt line (in out fb BAND vcm ib VDD VSS); the summing node and the
# switch drive carry the labels sum and band_p, which the benches probe.
#
# Coordinates are in um on Magic's 5 nm grid.

source [file join [file dirname [info script]] lib.tcl]

set pch sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set nch sky130_fd_pr__nfet_01v8

# ----------------------------------------------------------------------------
# Generated MOS geometry (read from the generator's output, guard 0):
# fingers side by side along x at a pitch of l + 0.29; source/drain metal-1
# strips 0.23 wide at x = (i - nf/2) * pitch, i = 0..nf, over the full
# width w; gate pads (metal 1, 0.23 high) above and below every finger at
# y = +-(w/2 + 0.275) for nfet, +-(w/2 + 0.32) for pfet, l - 0.04 wide
# (0.29 or 0.31 at the shortest lengths).
# ----------------------------------------------------------------------------
proc sd_x {x nf l i} { return [expr {$x + ($i - $nf/2.0)*($l + 0.29)}] }
proc g_x {x nf l j}  { return [expr {$x + ($j - ($nf - 1)/2.0)*($l + 0.29)}] }
proc g_off {kind w}  { return [expr {$w/2.0 + ($kind eq "n" ? 0.275 : 0.32)}] }
proc g_hw {l}        { return [expr {max(($l - 0.04)/2.0, 0.155)}] }

# metal-3 landing of a via stack that changes layer (met3.6: 0.24 um2)
proc m3pad {x y} { crect m3 $x $y 0.55 0.55 }

proc mos {inst dev w l nf x y} {
    device $inst $dev $x $y w $w l $l nf $nf guard 0
}

# a dummy of one finger with source, drain and gate joined in metal 1 over
# its top edge; returns the x of its left and right strips
proc mos_dummy {inst dev kind w l x y} {
    mos $inst $dev $w $l 1 $x $y
    set s [expr {$l/2.0 + 0.145}]
    set gy [g_off $kind $w]
    orect m1 [expr {$x - $s - 0.115}] [expr {$y + $w/2.0}] [expr {$x + $s + 0.115}] [expr {$y + $gy + 0.115}]
    return [list [expr {$x - $s}] [expr {$x + $s}]]
}

# ----------------------------------------------------------------------------
# OTA
# ----------------------------------------------------------------------------
# NMOS row (yN = 8, centre x 30), one device of 10 fingers W/L 4/4 and a
# dummy finger at each end, in a p-tap ring:
#   strips  d0 out1 | d1 VSS | d2 out | d3 VSS | ... | d8 out | d9 VSS | d10 mir
#   fingers f0 mirror_b (gate mir), f1..f8 drive_0..7 (gate out1),
#           f9 mirror_a (gate mir, diode: d10 joined to its bottom pad)
#   so the two mirror halves sit at the two ends, symmetric about the row's
#   centre, and the drive units between them.
#   metal 2 over the row: out1 yN+1.2 (d0 to the out1 gate bar), mir
#   yN+0.4 (d10), out yN-0.4, VSS yN-1.2, mir gates yN-2.275 (f0, f9)
# PMOS bias row (yP = 18, centre x 30), 12 fingers W/L 4/2 and a dummy at
# the left end, in the n-well:
#   strips  d0 ib | d1 VDD | d2 tail | d3 VDD | d4 out | ... | d10 out |
#           d11 VDD | d12 VDD
#   fingers f0 bias_diode, f1 f2 tail_0 tail_1, f3..f10 load_0..7, f11 a
#           dummy (gate to d12, VDD)
#   metal 2: tail yP+1.2 (on to the pair), out yP-0.4, VDD yP-1.2
# Input pair (xQ = 52, yQ = 18), 4 fingers W/L 5/1 lvt in common centroid,
# A B B A (A = xpair_a on inn, B = xpair_b on inp, two fingers each), a
# dummy finger at each end on VDD:
#   strips  d0 mir | d1 tail | d2 out1 | d3 tail | d4 mir
#   gates   B on the top bar (inp), A through metal 2 under the row (inn)
#   metal 2: tail yQ+1.2, mir yQ-0.2, out1 yQ-1.6, inn yQ-2.82
# Rz (x 61, centre y 12) and the two Miller units (centres x 90 and 120.3,
# y 16) to the right; out leaves on metal 3 at y 3, under both rows.
# ----------------------------------------------------------------------------
set yN 8.0
set yP 18.0
set yQ 18.0
set xQ 52.0

proc draw_ota {} {
    global pch plvt nch yN yP yQ xQ
    # NMOS row ---------------------------------------------------------------
    set x 30.0; set w 4; set l 4; set nf 10
    mos xdrive $nch $w $l $nf $x $yN
    mos_dummy xdum_n_l $nch n $w $l 5.7 $yN
    mos_dummy xdum_n_r $nch n $w $l 54.3 $yN
    set gy [g_off n $w]
    # dummies to the ring (VSS)
    orect m1 2.5 [expr {$yN - 0.115}] [expr {5.7 - 2.145}] [expr {$yN + 0.115}]
    orect m1 [expr {54.3 + 2.145}] [expr {$yN - 0.115}] 57.5 [expr {$yN + 0.115}]
    # diode: d10 to the bottom pad of f9
    set xd10 [sd_x $x $nf $l 10]
    set xf9 [g_x $x $nf $l 9]
    orect m1 [expr {$xd10 - 0.115}] [expr {$yN - $gy - 0.115}] [expr {$xd10 + 0.115}] [expr {$yN - $w/2.0}]
    orect m1 [expr {$xf9 + [g_hw $l]}] [expr {$yN - $gy - 0.115}] [expr {$xd10 + 0.115}] [expr {$yN - $gy + 0.115}]
    # mir gates: bottom pads of f0 and f9 on metal 2
    set xf0 [g_x $x $nf $l 0]
    via1_at $xf0 [expr {$yN - $gy}]
    via1_at $xf9 [expr {$yN - $gy}]
    hwire m2 [expr {$yN - $gy}] $xf0 $xf9 0.3
    # out1 gate bar over the top pads of f1..f8
    set xa [expr {[g_x $x $nf $l 1] - [g_hw $l]}]
    set xb [expr {[g_x $x $nf $l 8] + [g_hw $l]}]
    orect m1 $xa [expr {$yN + $gy - 0.115}] $xb [expr {$yN + $gy + 0.115}]
    # strips to their lines
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [sd_x $x $nf $l $i]
        if {$i == 0} {
            via1_at $xs [expr {$yN + 1.2}]
        } elseif {$i == $nf} {
            via12_at $xs [expr {$yN + 0.4}]
        } elseif {$i % 2} {
            via1_at $xs [expr {$yN - 1.2}]
        } else {
            via1_at $xs [expr {$yN - 0.4}]
        }
    }
    # out1: d0 to the gate bar
    set xd0 [sd_x $x $nf $l 0]
    hwire m2 [expr {$yN + 1.2}] [expr {$xd0 - 0.2}] 14.15 0.3
    vwire m2 14.0 [expr {$yN + 1.05}] [expr {$yN + $gy}] 0.3
    via1_at 14.0 [expr {$yN + $gy}]
    # VSS line to the ring's left side; out line
    hwire m2 [expr {$yN - 1.2}] 2.095 [expr {[sd_x $x $nf $l 9] + 0.2}] 0.3
    via1_at 2.295 [expr {$yN - 1.2}]
    hwire m2 [expr {$yN - 0.4}] [expr {[sd_x $x $nf $l 2] - 0.2}] [expr {[sd_x $x $nf $l 8] + 0.2}] 0.3
    guard_ring p 2.5 [expr {$yN - 3.2}] 57.5 [expr {$yN + 3.2}]

    # PMOS bias row ----------------------------------------------------------
    set x 30.0; set w 4; set l 2; set nf 12
    mos xbias $pch $w $l $nf $x $yP
    lassign [mos_dummy xdum_p_l $pch p $w $l 14.5 $yP] xdl xdr
    set gy [g_off p $w]
    # ib gate bar over the top pads of f0..f10, and the diode d0 to it
    set xa [expr {[g_x $x $nf $l 0] - [g_hw $l]}]
    set xb [expr {[g_x $x $nf $l 10] + [g_hw $l]}]
    orect m1 $xa [expr {$yP + $gy - 0.115}] $xb [expr {$yP + $gy + 0.115}]
    set xd0 [sd_x $x $nf $l 0]
    orect m1 [expr {$xd0 - 0.115}] [expr {$yP + $w/2.0}] [expr {$xd0 + 0.115}] [expr {$yP + $gy + 0.115}]
    orect m1 [expr {$xd0 - 0.115}] [expr {$yP + $gy - 0.115}] $xa [expr {$yP + $gy + 0.115}]
    # f11 is a dummy: its bottom pad to d12 (VDD)
    set xd12 [sd_x $x $nf $l 12]
    set xf11 [g_x $x $nf $l 11]
    orect m1 [expr {$xf11 + [g_hw $l]}] [expr {$yP - $gy - 0.115}] [expr {$xd12 + 0.115}] [expr {$yP - $gy + 0.115}]
    orect m1 [expr {$xd12 - 0.115}] [expr {$yP - $gy - 0.115}] [expr {$xd12 + 0.115}] [expr {$yP - $w/2.0}]
    for {set i 1} {$i <= $nf} {incr i} {
        set xs [sd_x $x $nf $l $i]
        if {$i % 2 || $i == 12} {
            via1_at $xs [expr {$yP - 1.2}]
        } elseif {$i == 2} {
            via1_at $xs [expr {$yP + 1.2}]
        } else {
            via1_at $xs [expr {$yP - 0.4}]
        }
    }
    via1_at $xdl [expr {$yP - 1.2}]
    hwire m2 [expr {$yP - 1.2}] 11.895 [expr {$xd12 + 0.2}] 0.3
    via1_at 12.095 [expr {$yP - 1.2}]
    hwire m2 [expr {$yP - 0.4}] [expr {[sd_x $x $nf $l 4] - 0.2}] [expr {[sd_x $x $nf $l 10] + 0.2}] 0.3
    set xtail [sd_x $x $nf $l 2]
    hwire m2 [expr {$yP + 1.2}] [expr {$xtail - 0.2}] [expr {[sd_x $xQ 4 1 3] + 0.2}] 0.3
    # ib: up from the gate bar on metal 3
    via12_at 24.0 [expr {$yP + $gy}]
    vwire m3 24.0 [expr {$yP + $gy}] 27.0 0.4

    # input pair -------------------------------------------------------------
    set w 5; set l 1; set nf 4
    mos xpair $plvt $w $l $nf $xQ $yQ
    lassign [mos_dummy xdum_q_l $plvt p $w $l [expr {$xQ - 3.9}] $yQ] ql_l ql_r
    lassign [mos_dummy xdum_q_r $plvt p $w $l [expr {$xQ + 3.9}] $yQ] qr_l qr_r
    set gy [g_off p $w]
    # dummies: left one to d12 of the bias row, right one to the ring (VDD)
    orect m1 $xd12 [expr {$yQ - 0.115}] $ql_l [expr {$yQ + 0.115}]
    orect m1 $qr_r [expr {$yQ - 0.115}] 58.0 [expr {$yQ + 0.115}]
    # inp: top pads of f1, f2 joined
    orect m1 [expr {[g_x $xQ $nf $l 1] - [g_hw $l]}] [expr {$yQ + $gy - 0.115}] \
             [expr {[g_x $xQ $nf $l 2] + [g_hw $l]}] [expr {$yQ + $gy + 0.115}]
    # inn: bottom pads of f0, f3 on metal 2
    set xf0 [g_x $xQ $nf $l 0]
    set xf3 [g_x $xQ $nf $l 3]
    via1_at $xf0 [expr {$yQ - $gy}]
    via1_at $xf3 [expr {$yQ - $gy}]
    hwire m2 [expr {$yQ - $gy}] $xf0 $xf3 0.3
    foreach i {0 1 2 3 4} yl {-0.2 1.2 -1.6 1.2 -0.2} {
        via1_at [sd_x $xQ $nf $l $i] [expr {$yQ + $yl}]
    }
    hwire m2 [expr {$yQ - 0.2}] [sd_x $xQ $nf $l 0] [sd_x $xQ $nf $l 4] 0.3
    # n-well and its tap ring (VDD)
    orect nwell 11.69 [expr {$yP - 4.21}] 58.61 [expr {$yP + 4.21}]
    guard_ring n 12.3 [expr {$yP - 3.6}] 58.0 [expr {$yP + 3.6}]

    # mir: pair d0/d4 line down to d10 of the NMOS row
    set xm [sd_x 30.0 10 4 10]
    via2_at $xm [expr {$yQ - 0.2}]
    vwire m3 $xm [expr {$yN + 0.4}] [expr {$yQ - 0.2}] 0.4
    # out1: pair d2 to the NMOS gate bar (x 46.5) and to Rz (x 60, 61)
    hwire m2 [expr {$yQ - 1.6}] 46.3 60.2 0.3
    via2_at 46.5 [expr {$yQ - 1.6}]
    vwire m3 46.5 [expr {$yN + [g_off n 4]}] [expr {$yQ - 1.6}] 0.4
    via12_at 46.5 [expr {$yN + [g_off n 4]}]
    via2_at 60.0 [expr {$yQ - 1.6}]
    vwire m3 60.0 4.8 [expr {$yQ - 1.6}] 0.4
    hwire m3 5.0 59.8 61.0 0.4
    # out: NMOS line and PMOS line joined at x 33, out on metal 3 at y 3
    via2_at 33.0 [expr {$yN - 0.4}]
    via2_at 33.0 [expr {$yP - 0.4}]
    vwire m3 33.0 3.0 [expr {$yP - 0.4}] 0.4
    hwire m3 3.0 32.8 76.5 0.4

    # Rz, 13 kOhm: one bar, l = 12, between out1 (bottom) and comp (top)
    device xrz sky130_fd_pr__res_high_po_0p35 61.0 12.0 l 12 guard 0
    via12_at 61.0 5.0
    via12_at 61.0 19.0
    m3pad 61.0 19.0
    via3_at 61.0 19.0
    hwire m4 19.0 61.0 80.0 0.6

    # Miller capacitor, 2 x 27 x 27: bottom plates (metal 3) merged on out,
    # top plates joined over their upper edge on metal 4 (comp)
    set c [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 27 l 27]
    place $c xcc_a 90.0 16.0
    place $c xcc_b 120.3 16.0
    orect m3 104.0 2.3 106.3 29.7
    foreach xc {90.0 120.3} {
        orect m4 [expr {$xc - 5.0}] 29.0 [expr {$xc + 5.0}] 31.0
    }
    orect m4 85.0 30.4 125.3 31.0
}

# ----------------------------------------------------------------------------
# Cs between two dummies of its size (centres x 75, 96.7, 118.4, y 50), one
# unit of cs_w square (cells/amp2.spice gives the reason for its size). The
# kit's generator draws a unit of side w with its metal-3 bottom plate
# w/2 + 0.93 to each side and w/2 + 0.2 up and down, the metal-4 top plate
# from -(w/2 + 0.535) to w/2 - 0.925 and w/2 - 0.2 up and down, and the
# bottom plate's metal-4 tab from w/2 + 0.43 to w/2 + 0.91; the offsets
# below follow w. All three bottom plates are one metal-3 strip on fb; the
# dummies' top plates are strapped to their bottom-plate tabs, so LVS drops
# them. Cs's top plate leaves upwards on metal 4 to the sum bus (y 65.3).
# ----------------------------------------------------------------------------
set cs_w 17.85

proc draw_cs {} {
    global cs_w
    set h [expr {$cs_w / 2.0}]
    set c [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cs_w l $cs_w]
    place $c xcs_dl 75.0 50.0
    place $c xcs 96.7 50.0
    place $c xcs_dr 118.4 50.0
    # bottom plates joined across the gaps, over their full height
    set yb0 [expr {50.0 - $h - 0.2}]
    set yb1 [expr {50.0 + $h + 0.2}]
    foreach {xa xb} {75.0 96.7 96.7 118.4} {
        orect m3 [expr {$xa + $h + 0.73}] $yb0 [expr {$xb - $h - 0.73}] $yb1
    }
    # dummies: top plate to the bottom-plate tab
    foreach xc {75.0 118.4} {
        orect m4 [expr {$xc + $h - 1.175}] 48.0 [expr {$xc + $h + 0.525}] 52.0
    }
    orect m4 93.0 [expr {50.0 + $h - 0.7}] 99.0 65.6
}

# ----------------------------------------------------------------------------
# R1 and R2: one generated array of 122 bars (0.35 x 251.05 um, pitch
# 0.83 um), k = 0..121 at x = 0.83 k, centred on y = 200. k = 0 and 121 are
# dummies (both ends on the tap ring). Between them the bars go A B B A B B
# ...: A (k = 1 + 3j, j = 0..39) are R1's, in series from in (bottom of
# k = 1) to sum (bottom of k = 118); B are R2's, b0 = k 120, b1 = k 119,
# b2 = k 117, ... b79 = k 2, in series from sum (bottom of k = 120) to fb
# (bottom of k = 2). So each of R1's ten segments is four bars and each of
# R2's eight, all of one width and length, spread over the whole array.
# Jumpers between bar ends:
#   top:    B adjacent pairs in metal 1; A skips over two B bars in metal 2
#   bottom: A skips in metal 2; B skips over one A bar in metal 3
# in, sum and fb leave the array's bottom on metal 2.
# Bar l = 251.05 um: R1 = 40 x 251.05 = 10042 um against 10 x 1004, R2 =
# 80 x 251.05 = 20084 um against 10 x 2009, both within 0.03 %.
# ----------------------------------------------------------------------------
set r_l 251.05
set r_y 200.0
set r_p 0.83

proc bar_x {k} { global r_p; return [expr {$k * $r_p}] }

proc draw_resistors {} {
    global r_l r_y r_p
    set c [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $r_l nx 122 guard 0]
    # the generator centres the array: bar k at (k - 60.5) * 0.83
    place $c xr_array [expr {60.5 * $r_p}] $r_y
    set e [expr {$r_l / 2.0}]
    # jumper levels in the end pads (metal 1 from e - 0.055 to e + 2.05)
    set yt1 [expr {$r_y + $e + 1.6}]
    set yt0 [expr {$r_y + $e + 0.9}]
    set yb1 [expr {$r_y - $e - 1.6}]
    set yb2 [expr {$r_y - $e - 0.45}]
    # R1: a_j -> a_j+1 at the top for even j, at the bottom for odd j
    for {set j 0} {$j < 39} {incr j} {
        set x1 [bar_x [expr {1 + 3*$j}]]
        set x2 [bar_x [expr {4 + 3*$j}]]
        if {$j % 2 == 0} {set y $yt1} else {set y $yb1}
        via1_at $x1 $y
        via1_at $x2 $y
        hwire m2 $y $x1 $x2 0.3
    }
    # R2: b_i at k(i); b_i -> b_i+1 at the top for even i (adjacent, metal
    # 1), at the bottom for odd i (over an A bar, metal 3)
    for {set i 0} {$i < 79} {incr i} {
        set m [expr {$i / 2}]
        if {$i % 2 == 0} {
            set x1 [bar_x [expr {120 - 3*$m}]]
            set x2 [bar_x [expr {119 - 3*$m}]]
            orect m1 [expr {$x2 - 0.125}] [expr {$yt0 - 0.12}] [expr {$x1 + 0.125}] [expr {$yt0 + 0.12}]
        } else {
            set x1 [bar_x [expr {119 - 3*$m}]]
            set x2 [bar_x [expr {117 - 3*$m}]]
            via12_at $x1 $yb2
            via12_at $x2 $yb2
            hwire m3 $yb2 $x2 $x1 0.4
        }
    }
    # dummies: both ends to the ring
    set xr0 -1.5
    set xr1 [expr {[bar_x 121] + 1.5}]
    foreach y [list $yt0 [expr {$r_y - $e - 1.0}]] {
        orect m1 $xr0 [expr {$y - 0.125}] [bar_x 0] [expr {$y + 0.125}]
        orect m1 [bar_x 121] [expr {$y - 0.125}] $xr1 [expr {$y + 0.125}]
    }
    guard_ring p $xr0 [expr {$r_y - $e - 3.08}] $xr1 [expr {$r_y + $e + 3.08}]

    # exits on metal 2: in (k 1), fb (k 2), sum (k 118, 120)
    foreach k {1 2 118 120} {
        via1_at [bar_x $k] $yb1
    }
    vwire m2 [bar_x 1] 69.2 $yb1 0.3
    vwire m2 [bar_x 2] 67.85 $yb1 0.3
    hwire m2 68.0 [expr {[bar_x 2] - 0.15}] 70.0 0.3
    via2_at 70.0 68.0
    vwire m3 70.0 58.0 68.0 0.4
    foreach k {118 120} { vwire m2 [bar_x $k] 65.15 $yb1 0.3 }
    hwire m2 65.3 [expr {[bar_x 118] - 0.15}] [expr {[bar_x 120] + 0.15}] 0.3
    via2_at 98.77 65.3
    m3pad 98.77 65.3
    via3_at 98.77 65.3
}

# ----------------------------------------------------------------------------
# Switches and the BAND buffer (centre column x 116), one device a row;
# NMOS rows in a p-tap ring (VSS), PMOS rows in an n-well with an n-tap
# ring (VDD). Each device: left strip, right strip and gate. Metal-3
# tracks, inside the rings:
#   left:  sum 112.5, fb 113.5, vcm 114.5
#   right: band_p 117.5, band_n 118.5, BAND 119.5, clfp_top 120.5,
#          clfp_bot 121.5
# Strips reach their tracks on metal-1 stubs at the device's centre line,
# gates on metal 2 from a via above the top gate pad. VSS and VDD strips
# run on metal 1 to the ring's left side.
# ----------------------------------------------------------------------------
array set track {sum 112.5 fb 113.5 vcm 114.5 band_p 117.5 band_n 118.5 \
                 BAND 119.5 clfp_top 120.5 clfp_bot 121.5 VSS 111.5 VDD 111.5}
set xsw 116.0

proc sw_row {inst dev kind w l y left right gate} {
    global track xsw
    mos $inst $dev $w $l 1 $xsw $y
    # the unused bottom gate pad grown to metal 1's minimum area
    set by [expr {$y - [g_off $kind $w]}]
    orect m1 [expr {$xsw - 0.145}] [expr {$by - 0.315}] [expr {$xsw + 0.145}] [expr {$by + 0.115}]
    set s [expr {$l/2.0 + 0.145}]
    set gy [expr {$y + [g_off $kind $w]}]
    # left strip
    set xt $track($left)
    orect m1 $xt [expr {$y - 0.115}] [expr {$xsw - $s}] [expr {$y + 0.115}]
    if {$left ne "VSS" && $left ne "VDD"} { via12_at $xt $y }
    # right strip
    set xt $track($right)
    orect m1 [expr {$xsw + $s}] [expr {$y - 0.115}] $xt [expr {$y + 0.115}]
    via12_at $xt $y
    # gate
    vwire m1 $xsw $gy [expr {$gy + 0.6}] 0.23
    via1_at $xsw [expr {$gy + 0.6}]
    hwire m2 [expr {$gy + 0.6}] $xsw [expr {$track($gate) + 0.2}] 0.3
    via2_at $track($gate) [expr {$gy + 0.6}]
    # top of this row (gate via pad) for the next one
    return [expr {$gy + 0.8}]
}

proc sw_rows {rows kind ystart} {
    set y $ystart
    set first 1
    foreach {inst dev w l left right gate} $rows {
        set off [g_off $kind $w]
        if {$first} {
            set yc [expr {$y + $off + 0.315}]
            set first 0
        } else {
            set yc [expr {$y + 0.5 + $off + 0.315}]
        }
        set yc [expr {round($yc * 100) / 100.0}]
        set y [sw_row $inst $dev $kind $w $l $yc $left $right $gate]
    }
    return $y
}

proc draw_switches {} {
    global pch plvt nch track
    set yn0 241.0
    set nrows [list \
        xinv1_n   $nch 0.42 0.15 VSS    band_n   BAND \
        xinv2_n   $nch 0.42 0.15 VSS    band_p   band_n \
        xhold_bot_n $nch 0.42 0.15 vcm  clfp_bot band_n \
        xsw_out_n $nch 4    0.15 fb     clfp_bot band_p \
        xsw_sum_n $nch 4    0.15 sum    clfp_top band_p \
        xhold_top_n $nch 0.42 0.15 vcm  clfp_top band_n]
    set yn1 [sw_rows $nrows n [expr {$yn0 + 0.5}]]
    set yn1 [expr {$yn1 + 0.5}]
    guard_ring p 111.5 $yn0 122.5 $yn1

    set yp0 [expr {$yn1 + 3.0}]
    set prows [list \
        xinv1_p   $pch  0.84 0.15 VDD   band_n   BAND \
        xinv2_p   $pch  0.84 0.15 VDD   band_p   band_n \
        xhold_bot_p $plvt 0.42 0.35 vcm clfp_bot band_p \
        xsw_out_p $plvt 4    0.35 fb    clfp_bot band_n \
        xsw_sum_p $plvt 4    0.35 sum   clfp_top band_n \
        xhold_top_p $plvt 0.42 0.35 vcm clfp_top band_p]
    set yp1 [sw_rows $prows p [expr {$yp0 + 0.5}]]
    set yp1 [expr {$yp1 + 0.5}]
    orect nwell 110.89 [expr {$yp0 - 0.61}] 123.11 [expr {$yp1 + 0.61}]
    guard_ring n 111.5 $yp0 122.5 $yp1

    # tracks
    vwire m3 $track(sum) 65.3 $yp1 0.4
    via3_at $track(sum) 65.3
    hwire m4 65.3 53.635 [expr {$track(sum) + 0.23}] 0.6
    vwire m3 $track(fb) 58.0 $yp1 0.4
    vwire m3 $track(vcm) [expr {$yn0 - 2.0}] $yp1 0.4
    via2_at $track(vcm) [expr {$yn0 - 2.0}]
    foreach n {band_p band_n} {
        vwire m3 $track($n) [expr {$yn0 + 1.0}] $yp1 0.4
    }
    vwire m3 $track(BAND) [expr {$yn0 - 3.0}] $yp1 0.4
    global clfp_ybus
    vwire m3 $track(clfp_top) $clfp_ybus $yp1 0.4
    vwire m3 $track(clfp_bot) [expr {$yn0 + 1.0}] $yp1 0.4
    # clfp_bot to the array's bottom plate
    hwire m3 255.0 $track(clfp_bot) 135.0 0.6
    # VSS: this ring to the resistor ring; VDD from the n-tap ring's top
    orect m1 102.0 [expr {$yn0 + 2.0}] 111.5 [expr {$yn0 + 3.0}]
    set yv [expr {$yp1 + 0.205}]
    via1_at 116.0 $yv
    via2_at 116.0 $yv
    m3pad 116.0 $yv
    via3_at 116.0 $yv
    vwire m4 116.0 $yv 338.3 0.6
    return [list $yn0 $yp1]
}

# ----------------------------------------------------------------------------
# Clfp: 7 rows of 3 MIM units of clfp_w square (cells/amp2.spice gives the
# reason for its size), at a pitch of clfp_w + 3.3 across and clfp_w + 1.8
# up; the array's lower left corner (the bottom plates' edge) stays at
# x 133.87, y 105.8, beside the switch column. Rows 1 to 5 are the 15 active
# units, rows 0 and 6 dummies. All bottom plates are one metal-3 plate on
# clfp_bot (the gaps filled); the dummies' top plates are strapped to their
# bottom-plate tabs, so LVS drops them. Active top plates are joined up each
# column on metal 4, and the columns by a metal-4 bus in the gap between
# rows 3 and 4 (0.46 um clear of the tabs), which runs on to the clfp_top
# track at x 120.5. The offsets from a unit's centre follow the generator's
# geometry (see Cs above).
# ----------------------------------------------------------------------------
set clfp_w 29.7
set clfp_h [expr {$clfp_w / 2.0}]
set clfp_px [expr {$clfp_w + 3.3}]
set clfp_py [expr {$clfp_w + 1.8}]
set clfp_x0 [expr {133.87 + $clfp_h + 0.93}]
set clfp_y0 [expr {105.8 + $clfp_h + 0.2}]
set clfp_ybus [expr {$clfp_y0 + $clfp_py*3.5}]

proc draw_clfp {} {
    global clfp_w clfp_h clfp_px clfp_py clfp_x0 clfp_y0 clfp_ybus
    set h $clfp_h
    set c [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $clfp_w l $clfp_w]
    for {set col 0} {$col < 3} {incr col} {
        for {set r 0} {$r < 7} {incr r} {
            set x [expr {$clfp_x0 + $clfp_px*$col}]
            set y [expr {$clfp_y0 + $clfp_py*$r}]
            place $c xclfp_${col}_${r} $x $y
            if {$r == 0 || $r == 6} {
                orect m4 [expr {$x + $h - 1.2}] [expr {$y - 4.0}] [expr {$x + $h + 0.6}] [expr {$y + 4.0}]
            } elseif {$r < 5} {
                orect m4 [expr {$x - 8.0}] [expr {$y + $h - 1.2}] [expr {$x + 8.0}] [expr {$y + $clfp_py - $h + 1.2}]
            }
        }
    }
    # fill the metal-3 gaps between units
    set ylo [expr {$clfp_y0 - $h - 0.2}]
    set yhi [expr {$clfp_y0 + $clfp_py*6 + $h + 0.2}]
    set xlo [expr {$clfp_x0 - $h - 0.93}]
    set xhi [expr {$clfp_x0 + $clfp_px*2 + $h + 0.93}]
    for {set col 0} {$col < 2} {incr col} {
        set x [expr {$clfp_x0 + $clfp_px*$col + $h + 0.8}]
        orect m3 $x $ylo [expr {$x + 1.8}] $yhi
    }
    for {set r 0} {$r < 6} {incr r} {
        set y [expr {$clfp_y0 + $clfp_py*$r + $h + 0.1}]
        orect m3 $xlo $y $xhi [expr {$y + 1.8}]
    }
    hwire m4 $clfp_ybus 120.27 [expr {$clfp_x0 + $clfp_px*2 + 8.0}] 0.6
    via3_at 120.5 $clfp_ybus
}

# ----------------------------------------------------------------------------
# Ports and nets
# ----------------------------------------------------------------------------
set port_order {in out fb BAND vcm ib VDD VSS}
proc label_port {name layer x y} {
    global port_order
    set i [expr {[lsearch -exact $port_order $name] + 1}]
    crect $layer $x $y 0.3 0.3
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $i
}
proc label_net {name layer x y} {
    crect $layer $x $y 0.3 0.3
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

proc draw_top {} {
    global yN yP track
    cellname create amp2
    load amp2
    draw_ota
    draw_cs
    draw_resistors
    lassign [draw_switches] yn0 yp1
    draw_clfp

    # vcm: from the switch column down on metal 2, along y 36 to the pair's
    # inp bar (x 52)
    vwire m2 $track(vcm) 36.0 [expr {$yn0 - 2.0}] 0.3
    hwire m2 36.0 51.205 [expr {$track(vcm) + 0.15}] 0.3
    set yg [expr {$yP + [g_off p 5]}]
    via1_at 51.355 $yg
    vwire m2 51.355 $yg 36.15 0.3
    # sum: the pair's inn line (y yQ - 2.82) up on metal 4 to the sum bus
    set yi [expr {$yP - [g_off p 5]}]
    via2_at 53.935 $yi
    m3pad 53.935 $yi
    via3_at 53.935 $yi
    vwire m4 53.935 $yi 65.6 0.6
    # VSS: the OTA's tap ring to the resistor ring, metal 1 at x 2.3
    orect m1 2.09 [expr {$yN + 3.2}] 2.5 71.5
    # VDD: the OTA's n-tap ring up on metal 4 over the resistor array, to
    # the switches' n-tap ring
    via1_at 12.095 $yP
    via2_at 12.095 $yP
    m3pad 12.095 $yP
    via3_at 12.095 $yP
    vwire m4 12.095 $yP 338.3 0.6
    hwire m4 338.0 11.795 116.3 0.6

    label_port in    m2 [bar_x 1] 69.5
    label_port out   m3 40.0 3.0
    label_port fb    m2 30.0 68.0
    label_port BAND  m3 $track(BAND) [expr {$yn0 - 2.7}]
    label_port vcm   m2 80.0 36.0
    label_port ib    m3 24.0 26.7
    label_port VDD   m1 30.0 [expr {$yP + 3.6 + 0.205}]
    label_port VSS   m1 30.0 [expr {$yN - 3.2 - 0.205}]
    label_net  sum   m4 80.0 65.3
    label_net  band_p m3 $track(band_p) [expr {$yn0 + 1.5}]
}

draw_top
load amp2
select top cell
gds write amp2.gds
puts "amp2: wrote [pwd]/amp2.gds"
quit -noprompt
