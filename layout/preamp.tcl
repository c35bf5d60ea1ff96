# ----------------------------------------------------------------------------
# preamp.tcl    layout of the preamplifier core (cells/preamp.spice), SKY130
# ----------------------------------------------------------------------------
# Magic batch script. Run from build/layout/:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/preamp.tcl
# It draws the cells below into the working folder and writes preamp.gds.
#
#   preamp_cap_array   one input array: 100 Cin units, the Cf unit at the
#                      centre, a ring of dummies, buses and a substrate tap
#                      ring. Drawn once and placed twice (the reference side
#                      mirrored), so that both inputs see the same array.
#   preamp_pr_stack    one pseudo-resistor stack (cells/pseudo_resistor.spice):
#                      devices 1 to 4 on one p+ strip in the well tied to a,
#                      device 5 in a well of its own, a p-tap guard ring.
#                      Placed twice, the reference side mirrored.
#   preamp_ota         the OTA, from layout/preamp_ota_part.tcl where that
#                      file exists (proc draw_preamp_ota); else its place below
#                      the arrays stays free.
#   preamp             the top cell: both halves mirrored about x = 0, the
#                      OTA below with its inputs centred on x = 0, and every
#                      port labelled on metal.
#
# PREAMP_OTA_PART, if set in the environment, names the OTA part to source
# instead of layout/preamp_ota_part.tcl.
#
# Of the cells drawn here only preamp carries labels, so that the flat
# extraction takes its net names from the top cell (the OTA's own pin labels
# bear the same names as the top cell's).
#
# Coordinates are in um on Magic's 5 nm grid.

set script_dir [file dirname [file normalize [info script]]]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# place cell with its origin at (x, y); orient "" or one of Magic's
# transforms (h mirrors about the vertical axis)
proc place {cell inst x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell child 0 0 parent ${x}um ${y}um $orient
    }
    identify $inst
}

# square via of type via1..via4 centred at (x, y), with both metals around
# it; size is the drawn contact (Magic's contact includes the surround)
proc via {type x y {size 0.4}} {
    set h [expr {$size / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# metal pads and vias from metal $lo up to metal $hi, stacked at (x, y)
proc vstack {x y lo hi} {
    set pad 0.3
    for {set m $lo} {$m < $hi} {incr m} {
        rect m$m [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        via via$m $x $y 0.4
        rect m[expr {$m + 1}] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
}

# ----------------------------------------------------------------------------
# Input capacitor array
# ----------------------------------------------------------------------------
# 9 x 17 positions of one 200 fF MIM unit (cap_mim_m3_1, w = l = 9.85 um).
# The outer ring is dummies. The inner 7 x 15 holds the 100 Cin units, the
# Cf unit at its centre (column 4, row 8) and a dummy at each inner corner,
# so Cin and Cf share one centroid and the array is symmetric about both
# axes. Every dummy has its top plate shorted to its bottom plate (an m4
# strap) and sits on VSS through the ring of bottom plates; LVS drops it.
#
# Pitch 13.0 um x 11.6 um: unrelated bottom plates stay 1.34 um from a MIM
# edge (Magic's capm.11) and 1.2 um apart (capm.2b). Bottom plates of one
# net side by side are merged in metal 3.
#
# Wiring, per inner column:
#   metal 5 over the unit centres: top plates (inn), via4 on a metal 4 tab
#     above each active unit, down to the inn bus (metal 4) under the array
#   metal 5 over the bottom-plate contacts: IN, via4 on a metal 4 tab right
#     of each unit, up to the IN bus (metal 4) over the array. In column 4
#     this track carries fb from the Cf unit alone; the Cin units of
#     column 4 reach IN through their metal 3 neighbours.
# Column 4's two tracks go on up to the stack (inn and fb).

set px 13.0
set py 11.6
set ncol 9
set nrow 17
set cf_col 4
set cf_row 8

# unit geometry from the generator (origin at the unit's centre of the
# bottom plate with its contact): metal 3 +-5.855 x +-5.125, MIM from
# -5.655 to 4.195, top plate metal 4 from -5.46 to 4.0 (+-4.73), contact
# strip metal 4 from 5.355 to 5.835.
set u_m3x 5.855
set u_m3y 5.125
set u_ctr -0.73

proc unit_role {c r} {
    global ncol nrow cf_col cf_row
    if {$c == 0 || $r == 0 || $c == $ncol - 1 || $r == $nrow - 1} {return ring}
    if {($c == 1 || $c == $ncol - 2) && ($r == 1 || $r == $nrow - 2)} {return fill}
    if {$c == $cf_col && $r == $cf_row} {return cf}
    return cin
}

# net of the bottom plate, for merging metal 3
proc unit_bot {c r} {
    switch [unit_role $c $r] {
        ring - fill {return D}
        cf {return F}
        default {return I}
    }
}

proc draw_cap_array {} {
    global px py ncol nrow cf_col cf_row u_m3x u_m3y u_ctr
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 9.85 l 9.85]
    cellname create preamp_cap_array
    load preamp_cap_array

    # units
    for {set c 0} {$c < $ncol} {incr c} {
        for {set r 0} {$r < $nrow} {incr r} {
            place $unit u_${c}_${r} [expr {$c * $px}] [expr {$r * $py}]
        }
    }

    for {set c 0} {$c < $ncol} {incr c} {
        for {set r 0} {$r < $nrow} {incr r} {
            set x [expr {$c * $px}]
            set y [expr {$r * $py}]
            set role [unit_role $c $r]
            set net [unit_bot $c $r]
            # merge metal 3 with the right and upper neighbours of one net
            if {$c < $ncol - 1 && [unit_bot [expr {$c + 1}] $r] eq $net && $net ne "F"} {
                rect m3 [expr {$x + $u_m3x}] [expr {$y - $u_m3y}] [expr {$x + $px - $u_m3x}] [expr {$y + $u_m3y}]
            }
            if {$r < $nrow - 1 && [unit_bot $c [expr {$r + 1}]] eq $net && $net eq "D"} {
                rect m3 [expr {$x - $u_m3x}] [expr {$y + $u_m3y}] [expr {$x + $u_m3x}] [expr {$y + $py - $u_m3y}]
                if {$c < $ncol - 1 && [unit_bot [expr {$c + 1}] $r] eq "D" \
                        && [unit_bot [expr {$c + 1}] [expr {$r + 1}]] eq "D"} {
                    rect m3 [expr {$x + $u_m3x}] [expr {$y + $u_m3y}] [expr {$x + $px - $u_m3x}] [expr {$y + $py - $u_m3y}]
                }
            }
            if {$role eq "ring" || $role eq "fill"} {
                # dummy: top plate strapped to the bottom-plate contact
                rect m4 [expr {$x + 4.0}] [expr {$y - 2.0}] [expr {$x + 5.4}] [expr {$y + 2.0}]
                continue
            }
            # top plate tab and via4 above the unit
            rect m4 [expr {$x + $u_ctr - 0.59}] [expr {$y + 4.63}] [expr {$x + $u_ctr + 0.59}] [expr {$y + 6.01}]
            rect via4 [expr {$x + $u_ctr - 0.59}] [expr {$y + 4.83}] [expr {$x + $u_ctr + 0.59}] [expr {$y + 6.01}]
            # bottom plate tab and via4 right of the unit (not for the Cin
            # units of the Cf column)
            if {$c != $cf_col || $role eq "cf"} {
                rect m4 [expr {$x + 5.5}] [expr {$y - 0.59}] [expr {$x + 7.08}] [expr {$y + 0.59}]
                rect via4 [expr {$x + 5.9}] [expr {$y - 0.59}] [expr {$x + 7.08}] [expr {$y + 0.59}]
            }
        }
    }

    # buses (metal 4): IN over the array, inn under it
    set yin0 192.0
    set yin1 194.0
    set yinn0 -8.6
    set yinn1 -6.6
    rect m4 [expr {1 * $px + 5.69}] $yin0 [expr {7 * $px + 7.29}] $yin1
    rect m4 [expr {1 * $px + $u_ctr - 1.6}] $yinn0 [expr {7 * $px + $u_ctr + 1.6}] $yinn1

    for {set c 1} {$c < $ncol - 1} {incr c} {
        set x [expr {$c * $px}]
        # rows of the first and last active unit in this column
        set rlo 1
        set rhi [expr {$nrow - 2}]
        if {[unit_role $c 1] eq "fill"} {set rlo 2; set rhi [expr {$nrow - 3}]}
        # top-plate track, down to the inn bus
        set ytop [expr {$rhi * $py + 6.4}]
        if {$c == $cf_col} {set ytop 201.7}
        rect m5 [expr {$x + $u_ctr - 1.6}] [expr {$yinn0}] [expr {$x + $u_ctr + 1.6}] $ytop
        via via4 [expr {$x + $u_ctr}] [expr {($yinn0 + $yinn1) / 2.0}] 1.18
        # bottom-plate track
        if {$c == $cf_col} {
            rect m5 [expr {$x + 5.69}] [expr {$cf_row * $py - 1.0}] [expr {$x + 7.29}] 199.5
        } else {
            rect m5 [expr {$x + 5.69}] [expr {$rlo * $py - 1.0}] [expr {$x + 7.29}] $yin1
            via via4 [expr {$x + 6.49}] [expr {($yin0 + $yin1) / 2.0}] 1.18
        }
    }

    # substrate tap ring (VSS): p+ tap, li and metal 1, 0.8 um wide
    set rx0 -8.5; set rx1 [expr {($ncol - 1) * $px + 8.5}]
    set ry0 -11.0; set ry1 196.5
    tap_ring $rx0 $ry0 $rx1 $ry1 1

    # the ring of dummy bottom plates to the tap ring at the four corners
    set xl 0.0
    set xr [expr {($ncol - 1) * $px}]
    set yt [expr {($nrow - 1) * $py}]
    foreach x [list $xl $xr] {
        rect m3 [expr {$x - $u_m3x}] -13.0 [expr {$x + $u_m3x}] [expr {-$u_m3y}]
        rect m1 [expr {$x - 0.5}] -13.0 [expr {$x + 0.5}] [expr {$ry0 - 0.4}]
        vstack $x -12.5 1 3
        rect m3 [expr {$x - $u_m3x}] [expr {$yt + $u_m3y}] [expr {$x + $u_m3x}] 199.0
        rect m1 [expr {$x - 0.5}] [expr {$ry1 + 0.4}] [expr {$x + 0.5}] 199.0
        vstack $x 198.5 1 3
    }
}

# p+ tap ring on the inner rectangle (x0 y0 x1 y1), 0.8 um wide: licon
# strip on the inner side, mcon strip on the outer side (so that the two
# contacts never stack), li over all; metal 1 over all if m1 is 1
proc tap_ring {x0 y0 x1 y1 m1} {
    set w 0.8
    set X0 [expr {$x0 - $w}]; set X1 [expr {$x1 + $w}]
    set Y0 [expr {$y0 - $w}]; set Y1 [expr {$y1 + $w}]
    foreach {a b c d} [list $X0 $Y0 $X1 $y0  $X0 $y1 $X1 $Y1  $X0 $Y0 $x0 $Y1  $x1 $Y0 $X1 $Y1] {
        rect psd $a $b $c $d
        rect li $a $b $c $d
        if {$m1} {rect m1 $a $b $c $d}
    }
    # licon 0.12 to 0.29 from the inner edge
    set i0 0.12; set i1 0.29
    rect psc [expr {$x0 - $i1}] [expr {$y0 - $i1}] [expr {$x1 + $i1}] [expr {$y0 - $i0}]
    rect psc [expr {$x0 - $i1}] [expr {$y1 + $i0}] [expr {$x1 + $i1}] [expr {$y1 + $i1}]
    rect psc [expr {$x0 - $i1}] [expr {$y0 - $i1}] [expr {$x0 - $i0}] [expr {$y1 + $i1}]
    rect psc [expr {$x1 + $i0}] [expr {$y0 - $i1}] [expr {$x1 + $i1}] [expr {$y1 + $i1}]
    if {$m1} {
        # mcon 0.51 to 0.68 from the inner edge
        set o0 0.51; set o1 0.68
        rect mcon [expr {$x0 - $o1}] [expr {$y0 - $o1}] [expr {$x1 + $o1}] [expr {$y0 - $o0}]
        rect mcon [expr {$x0 - $o1}] [expr {$y1 + $o0}] [expr {$x1 + $o1}] [expr {$y1 + $o1}]
        rect mcon [expr {$x0 - $o1}] [expr {$y0 - $o1}] [expr {$x0 - $o0}] [expr {$y1 + $o1}]
        rect mcon [expr {$x1 + $o0}] [expr {$y0 - $o1}] [expr {$x1 + $o1}] [expr {$y1 + $o1}]
    }
}

# ----------------------------------------------------------------------------
# Pseudo-resistor stack
# ----------------------------------------------------------------------------
# cells/pseudo_resistor.spice drawn by hand (no generator draws a series
# strip with uncontacted inner diffusions). One p+ strip W = 0.42 um:
#   a contact (0.29) | gate 1 | 0.21 | gate 2 | 0.21 | gate 3 | 0.21 | gate 4 |
#   mid4 contact (0.29)
# in the n-well "well", whose n-tap sits next to a and is strapped to it in
# li. Then the strip breaks; device 5 (mid4 contact, gate, b contact, both
# 0.29) sits 1.27 um away in its own n-well with its own n-tap (farwell).
# mid4 is joined across the break in metal 1. All gates are L = 10 um, on
# one poly comb (devices 1 to 4) and one gate (device 5), tied in metal 1.
# A p-tap ring (li) on VSS surrounds both wells.
#
# Pins, all metal 1, in this cell's coordinates:
#   a (x = -0.435) and b (x = 53.27) going down to y = -3.6
#   vg (x = 30.1) and farwell (x = 53.94) going up to y = 3.6
#   VSS tab (x = 10.25) going down to y = -3.6

set pr_a_x -0.435
set pr_b_x 53.27
set pr_vg_x 30.1
set pr_fw_x 53.94
set pr_vss_x 10.25
set pr_pin_y 3.6

proc draw_pr_stack {} {
    cellname create preamp_pr_stack
    load preamp_pr_stack

    set L 10.0
    set g 0.21
    set e 0.29
    set W 0.42

    # main strip, devices 1 to 4
    set xm [expr {$e + 4 * $L + 3 * $g + $e}]
    rect pdiff 0 0 $xm $W
    for {set i 0} {$i < 4} {incr i} {
        set x0 [expr {$e + $i * ($L + $g)}]
        rect poly $x0 -0.13 [expr {$x0 + $L}] 1.25
    }
    rect poly $e 0.9 [expr {$xm - $e}] 1.25
    rect pdc 0.065 0.125 0.235 0.295
    rect pdc [expr {$xm - 0.235}] 0.125 [expr {$xm - 0.065}] 0.295
    # n-tap of the main well, strapped to a in li: one beside a, and a
    # strip under the diffusion with contacts every 13.5 um, so that no p+
    # lies 15 um or more from an n-tap (latch-up rule LU.3)
    rect nsd -0.77 -0.7 -0.27 0.46
    rect nsd -0.77 -0.7 [expr {$xm - 0.29}] -0.27
    rect nsc -0.605 0.125 -0.435 0.295
    foreach tx {13.5 27.0 40.5} {
        rect nsc $tx -0.57 [expr {$tx + 0.17}] -0.4
    }
    rect li -0.605 -0.6 40.75 -0.37
    rect nwell -0.95 -0.88 [expr {$xm + 0.18}] 0.67

    # device 5 in its own well, 1.27 um from the main well
    set f0 [expr {$xm + 0.18 + 1.27}]
    set d0 [expr {$f0 + 0.18}]
    set d1 [expr {$d0 + $e + $L + $e}]
    rect pdiff $d0 0 $d1 $W
    rect poly [expr {$d0 + $e}] -0.13 [expr {$d0 + $e + $L}] 1.25
    rect pdc [expr {$d0 + 0.065}] 0.125 [expr {$d0 + 0.235}] 0.295
    rect pdc [expr {$d1 - 0.235}] 0.125 [expr {$d1 - 0.065}] 0.295
    set t0 [expr {$d1 + 0.27}]
    rect nsd $t0 -0.04 [expr {$t0 + 0.5}] 0.46
    rect nsc [expr {$t0 + 0.165}] 0.125 [expr {$t0 + 0.335}] 0.295
    rect nwell $f0 -0.25 [expr {$t0 + 0.5 + 0.18}] 0.67

    # a: li over the a contact and the n-tap, down to a metal 1 pin
    rect li -0.605 0.045 0.235 0.375
    rect li -0.605 -1.25 -0.265 0.375
    rect mcon -0.52 -1.1 -0.35 -0.93
    rect m1 -0.64 -3.6 -0.23 -0.83

    # mid4: li up from both contacts, metal 1 across the break
    set m4a [expr {$xm - 0.235}]
    set m4b [expr {$d0 + 0.065}]
    rect li $m4a 0.045 [expr {$m4a + 0.17}] 0.75
    rect li $m4b 0.045 [expr {$m4b + 0.17}] 0.75
    rect mcon $m4a 0.5 [expr {$m4a + 0.17}] 0.67
    rect mcon $m4b 0.5 [expr {$m4b + 0.17}] 0.67
    rect m1 [expr {$m4a - 0.06}] 0.44 [expr {$m4b + 0.23}] 0.73

    # b: li down from the b contact to a metal 1 pin
    set bx [expr {$d1 - 0.235}]
    rect li $bx -1.25 [expr {$bx + 0.17}] 0.375
    rect mcon $bx -1.1 [expr {$bx + 0.17}] -0.93
    rect m1 [expr {$bx - 0.06}] -3.6 [expr {$bx + 0.23}] -0.87

    # farwell: li up from the far n-tap to a metal 1 pin
    set fx [expr {$t0 + 0.165}]
    rect li $fx 0.045 [expr {$fx + 0.17}] 1.9
    rect mcon $fx 1.65 [expr {$fx + 0.17}] 1.82
    rect m1 [expr {$fx - 0.06}] 1.59 [expr {$fx + 0.23}] 3.6

    # vg: poly contacts on the comb and on device 5, metal 1 line and pin
    foreach px [list 15.0 [expr {$d0 + $e + 4.87}]] {
        rect pc $px 0.99 [expr {$px + 0.17}] 1.16
        rect li [expr {$px - 0.04}] 0.91 [expr {$px + 0.21}] 1.7
        rect mcon $px 1.45 [expr {$px + 0.17}] 1.62
    }
    rect m1 14.94 1.39 [expr {$d0 + $e + 4.87 + 0.23}] 1.68
    rect m1 29.9 1.39 30.3 3.6

    # p-tap guard ring (VSS), li only so that the pins cross it in metal 1
    tap_ring -1.75 -1.9 [expr {$t0 + 1.3}] 2.1 0
    # VSS tab: li below the ring, mcon, metal 1 pin
    rect li 10.0 -3.2 10.5 -2.7
    rect mcon 10.165 -3.1 10.335 -2.93
    rect m1 10.0 -3.6 10.5 -2.8
}

# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------
# Both halves (array, stack and their wiring) mirror about x = 0: the signal
# half at the left, the reference half at the right. Per half, in the
# array's coordinates:
#   fb (vcm on the reference side): column 4's bottom-plate track, via4 to
#     a metal 4 line to the stack's a pin, down to metal 1; a metal 3 riser
#     from there to the top (fb pin; on the reference side it meets vcm)
#   inn (inp): column 4's top-plate track, via4 to a metal 4 line to the
#     stack's b pin, down to metal 1
#   the stack's VSS tab to the array's tap ring in metal 1
# Above the stacks: vg (metal 2) joins both gates, vcm (metal 2) joins both
# far wells and the reference side's a end.
# Under the arrays: the inn and inp buses go down in metal 3 to the OTA;
# out and ib leave the OTA's top edge in metal 4 to the cell's left and
# right edges (see place_ota).

set gap 4.0
# array cell extent in x: tap ring from -9.3 to 8 * 13 + 9.3
set arr_x0 [expr {-$gap / 2.0 - (($ncol - 1) * $px + 9.3)}]
# stack origin in the array's coordinates
set st_x 25.3
set st_y 206.0
set y_fb 198.59
set y_inn 200.79
set y_vg 210.75
set y_vcm 212.25
set y_top 213.0

# x of a point of the array's coordinates on half s (+1 signal, -1 reference)
proc hx {s x} {
    global arr_x0
    return [expr {$s * ($arr_x0 + $x)}]
}
proc hrect {s layer x1 y1 x2 y2} {
    rect $layer [hx $s $x1] $y1 [hx $s $x2] $y2
}

proc draw_half {s} {
    global px cf_col st_x st_y y_fb y_inn y_vg y_vcm u_ctr
    global pr_a_x pr_b_x pr_vg_x pr_fw_x pr_vss_x pr_pin_y
    set xa [expr {$st_x + $pr_a_x}]
    set xb [expr {$st_x + $pr_b_x}]
    set xfb [expr {$cf_col * $px + 6.49}]
    set xinn [expr {$cf_col * $px + $u_ctr}]

    # fb: via4 at the top of the track, metal 4 to the a pin, down to m1
    via via4 [hx $s $xfb] $y_fb 1.18
    hrect $s m4 [expr {$xa - 0.35}] [expr {$y_fb - 0.69}] [expr {$xfb + 0.69}] [expr {$y_fb + 0.69}]
    vstack [hx $s $xa] $y_fb 1 4
    hrect $s m1 [expr {$xa - 0.3}] $y_fb [expr {$xa + 0.3}] [expr {$st_y - $pr_pin_y + 0.3}]
    # riser in metal 3 to the top
    hrect $s m3 [expr {$xa - 0.3}] $y_fb [expr {$xa + 0.3}] [expr {$y_vcm + 0.3}]

    # inn: via4 at the top of the track, metal 4 to the b pin, down to m1
    via via4 [hx $s $xinn] $y_inn 1.18
    hrect $s m4 [expr {$xinn - 0.69}] [expr {$y_inn - 0.69}] [expr {$xb + 0.35}] [expr {$y_inn + 0.69}]
    vstack [hx $s $xb] $y_inn 1 4
    hrect $s m1 [expr {$xb - 0.3}] $y_inn [expr {$xb + 0.3}] [expr {$st_y - $pr_pin_y + 0.3}]

    # stack VSS tab to the tap ring
    set xv [expr {$st_x + $pr_vss_x}]
    hrect $s m1 [expr {$xv - 0.25}] 196.7 [expr {$xv + 0.25}] [expr {$st_y - $pr_pin_y + 0.3}]

    # vg and farwell pins up to their lines
    set xg [expr {$st_x + $pr_vg_x}]
    hrect $s m1 [expr {$xg - 0.3}] [expr {$st_y + $pr_pin_y - 0.3}] [expr {$xg + 0.3}] [expr {$y_vg + 0.3}]
    via via1 [hx $s $xg] $y_vg 0.32
    set xw [expr {$st_x + $pr_fw_x}]
    hrect $s m1 [expr {$xw - 0.3}] [expr {$st_y + $pr_pin_y - 0.3}] [expr {$xw + 0.3}] [expr {$y_vcm + 0.3}]
    via via1 [hx $s $xw] $y_vcm 0.32
}

proc draw_top {have_ota} {
    global arr_x0 st_x st_y y_vg y_vcm pr_vg_x pr_a_x ncol px gap
    cellname create preamp
    load preamp

    # halves
    place preamp_cap_array xarr_in $arr_x0 0
    place preamp_cap_array xarr_ref [expr {-$arr_x0}] 0 h
    place preamp_pr_stack xpr_in [expr {$arr_x0 + $st_x}] $st_y
    place preamp_pr_stack xpr_ref [expr {-($arr_x0 + $st_x)}] $st_y h
    draw_half 1
    draw_half -1

    # vg line between the two gate pins
    set xg [hx 1 [expr {$st_x + $pr_vg_x}]]
    rect m2 [expr {$xg - 0.3}] [expr {$y_vg - 0.3}] [expr {-$xg + 0.3}] [expr {$y_vg + 0.3}]
    # vcm line across both halves, to the reference side's a riser
    set xa [hx 1 [expr {$st_x + $pr_a_x}]]
    rect m2 [expr {$xa - 0.3}] [expr {$y_vcm - 0.3}] [expr {-$xa + 0.3}] [expr {$y_vcm + 0.3}]
    via via2 [expr {-$xa}] $y_vcm 0.32

    # VSS: join the two tap rings across the gap (metal 1), top and bottom
    set xr [expr {$arr_x0 + ($ncol - 1) * $px + 9.3}]
    rect m1 [expr {$xr - 0.8}] 100.0 [expr {-$xr + 0.8}] 102.0
    rect m1 [expr {$xr - 0.8}] -11.8 [expr {-$xr + 0.8}] -10.2

    # labels on metal (ports in the order of cells/preamp.spice)
    set ylab_in 193.0
    label_port IN    m4 [hx 1 60.0] $ylab_in
    label_port REF   m4 [hx -1 60.0] $ylab_in
    label_port vg    m2 0.0 $y_vg
    label_port vcm   m2 0.0 $y_vcm
    if {$have_ota} {
        place_ota
    }
    label_port fb    m3 $xa [expr {$y_vcm}]
    if {!$have_ota} {
        label_port VSS m1 0.0 101.0
    }
    label_net  inn   m4 [hx 1 40.0] -7.6
    label_net  inp   m4 [hx -1 40.0] -7.6
}

# ----------------------------------------------------------------------------
# OTA placement and its wiring
# ----------------------------------------------------------------------------
# The OTA cell is read, not assumed: its bounding box and the boxes and
# layers of its labels inn, inp, out, ib, VDD and VSS. It is placed with its
# top edge y_ota under the arrays and the midpoint of inn and inp on x = 0,
# so that the two input wires are mirror images:
#   inn bus (metal 4) -> via3 -> metal 3 down to y_jog, across to the pin's
#   x, down to the pin (via2 if the pin is on metal 2).
# out, ib and VDD are labelled on the OTA's own pin shapes. VSS: the OTA's
# VSS pin is joined to the arrays' tap rings in metal 1 around the OTA's left
# and right edges, and labelled there.

set y_ota -17.0
set y_jog -14.6

# {layer x1 y1 x2 y2} of label $name in cell $cell, in um
proc cell_label {cell name} {
    load $cell
    units microns
    box values 0 0 0 0
    findlabel $name
    set b [box values]
    select clear
    select area labels
    set l [lindex [setlabel layer] 0]
    select clear
    units default
    if {$l eq ""} {error "preamp.tcl: cell $cell has no label $name"}
    return [list $l {*}$b]
}

proc cell_bbox {cell} {
    load $cell
    units microns
    select top cell
    set b [box values]
    select clear
    units default
    return $b
}

proc mlayer {magic_layer} {
    switch $magic_layer {
        metal1 {return m1}
        metal2 {return m2}
        metal3 {return m3}
        metal4 {return m4}
        default {error "preamp.tcl: OTA pin on $magic_layer, not on metal 1 to 4"}
    }
}

proc place_ota {} {
    global y_ota y_jog arr_x0 ncol px gap
    set bb [cell_bbox preamp_ota]
    foreach n {inn inp out ib VDD VSS} {set pin($n) [cell_label preamp_ota $n]}
    load preamp
    set cx(inn) [expr {([lindex $pin(inn) 1] + [lindex $pin(inn) 3]) / 2.0}]
    set cx(inp) [expr {([lindex $pin(inp) 1] + [lindex $pin(inp) 3]) / 2.0}]
    set ox [expr {-($cx(inn) + $cx(inp)) / 2.0}]
    set oy [expr {$y_ota - [lindex $bb 3]}]
    # the OTA's origin to the nearest 10 nm, so its grid stays on Magic's
    set ox [expr {round($ox * 100) / 100.0}]
    set oy [expr {round($oy * 100) / 100.0}]
    place preamp_ota xota $ox $oy
    set pins {}
    foreach n {inn inp out ib VDD VSS} {
        lassign $pin($n) l x1 y1 x2 y2
        set top($n) [list [mlayer $l] [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]]
    }

    # inputs: mirror-image wires from the buses (array x = 88), 0.6 um in
    # the channel, 0.4 um (the pins' width) over the last part
    foreach n {inn inp} s {1 -1} {
        lassign $top($n) l x1 y1 x2 y2
        set xp [expr {($x1 + $x2) / 2.0}]
        set yp [expr {($y1 + $y2) / 2.0}]
        set xb [hx $s 88.0]
        vstack $xb -7.6 3 4
        rect m3 [expr {$xb - 0.3}] $y_jog [expr {$xb + 0.3}] -7.6
        rect m3 [expr {min($xb, $xp) - 0.3}] [expr {$y_jog - 0.3}] [expr {max($xb, $xp) + 0.3}] [expr {$y_jog + 0.3}]
        rect m3 [expr {$xp - 0.2}] $yp [expr {$xp + 0.2}] $y_jog
        if {$l eq "m2"} {
            via via2 $xp $yp 0.32
        } elseif {$l ne "m3"} {
            error "preamp.tcl: OTA pin $n on $l, not on metal 2 or 3"
        }
    }

    # out and ib: up from the pin in metal 3 to the channel over the OTA,
    # then in metal 4 to the cell's left (out) and right (ib) edges, where
    # they are labelled; VDD: labelled on the OTA's pin
    set xedge [expr {max(-$arr_x0 + 9.3, abs([lindex $bb 0] + $ox), abs([lindex $bb 2] + $ox)) + 1.5}]
    foreach n {out ib} s {-1 1} {
        lassign $top($n) l x1 y1 x2 y2
        set xp [expr {($x1 + $x2) / 2.0}]
        set yp [expr {($y1 + $y2) / 2.0}]
        set yw -16.0
        rect m3 [expr {$xp - 0.2}] $yp [expr {$xp + 0.2}] $yw
        if {$l eq "m2"} {
            via via2 $xp $yp 0.32
        } elseif {$l ne "m3"} {
            error "preamp.tcl: OTA pin $n on $l, not on metal 2 or 3"
        }
        vstack $xp $yw 3 4
        rect m4 $xp [expr {$yw - 0.3}] [expr {$s * $xedge}] [expr {$yw + 0.3}]
        label_port $n m4 [expr {$s * ($xedge - 0.3)}] $yw
    }
    lassign $top(VDD) l x1 y1 x2 y2
    label_pin VDD $l $x1 $y1 $x2 $y2

    # VSS: the pin lies on a rail along one edge of the OTA. A strap on the
    # pin's layer leaves that edge outwards, drops to metal 1 outside the
    # OTA, and runs in metal 1 around the OTA to the bottom of the arrays'
    # tap rings (y -11.8 to -11.0).
    lassign $top(VSS) l x1 y1 x2 y2
    set xv [expr {($x1 + $x2) / 2.0}]
    set yv [expr {($y1 + $y2) / 2.0}]
    set bx1 [expr {[lindex $bb 0] + $ox}]; set by1 [expr {[lindex $bb 1] + $oy}]
    set bx2 [expr {[lindex $bb 2] + $ox}]; set by2 [expr {[lindex $bb 3] + $oy}]
    set d [dict create left [expr {$xv - $bx1}] right [expr {$bx2 - $xv}] \
              bottom [expr {$yv - $by1}] top [expr {$by2 - $yv}]]
    set edge [lindex [lsort -real -stride 2 -index 1 $d] 0]
    switch $edge {
        left   {set px0 [expr {$bx1 - 3.0}]; set py0 $yv}
        right  {set px0 [expr {$bx2 + 3.0}]; set py0 $yv}
        bottom {set px0 $xv; set py0 [expr {$by1 - 3.0}]}
        top    {set px0 $xv; set py0 [expr {$by2 + 1.0}]}
    }
    rect $l [expr {min($xv, $px0) - 0.5}] [expr {min($yv, $py0) - 0.5}] \
            [expr {max($xv, $px0) + 0.5}] [expr {max($yv, $py0) + 0.5}]
    set n [string index $l 1]
    for {set m 1} {$m < $n} {incr m} {
        rect m$m [expr {$px0 - 0.5}] [expr {$py0 - 0.5}] [expr {$px0 + 0.5}] [expr {$py0 + 0.5}]
        via via$m $px0 $py0 0.4
    }
    # metal 1 around the OTA: below it to the side, up the side
    set xring [expr {-$arr_x0 + 0.8}]
    if {$edge eq "bottom"} {
        set sgn [expr {$xv < 0 ? -1 : 1}]
        set xs [expr {$sgn * (max(abs($bx1), abs($bx2)) + 3.0)}]
        rect m1 [expr {min($px0, $xs) - 0.5}] [expr {$py0 - 0.5}] [expr {max($px0, $xs) + 0.5}] [expr {$py0 + 0.5}]
        set px0 $xs
    }
    rect m1 [expr {$px0 - 0.5}] [expr {min($py0, -11.8)}] [expr {$px0 + 0.5}] -11.0
    # along the tap rings' bottom edge, to the nearest ring
    set xt [expr {$px0 < 0 ? -$xring + 1.0 : $xring - 1.0}]
    if {abs($px0) < $gap} {set xt [expr {$px0 < 0 ? -$gap : $gap}]}
    rect m1 [expr {min($px0, $xt) - 0.5}] -11.8 [expr {max($px0, $xt) + 0.5}] -11.0
    label_port VSS m1 $px0 [expr {-11.4}]
}

# port numbers in the order of cells/preamp.spice
set port_order {IN REF vg vcm out fb ib VDD VSS}
proc port_index {name} {
    global port_order
    return [expr {[lsearch -exact $port_order $name] + 1}]
}
proc label_port {name layer x y} {
    set port_index [port_index $name]
    rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $port_index
}
# port label on a pin box of a subcell: a patch of the same box (at least
# 0.1 um square) in the top cell carries it
proc label_pin {name layer x1 y1 x2 y2} {
    set port_index [port_index $name]
    if {$x2 - $x1 < 0.1} {set x1 [expr {($x1 + $x2) / 2.0 - 0.05}]; set x2 [expr {$x1 + 0.1}]}
    if {$y2 - $y1 < 0.1} {set y1 [expr {($y1 + $y2) / 2.0 - 0.05}]; set y2 [expr {$y1 + 0.1}]}
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $port_index
}
proc label_net {name layer x y} {
    rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

set have_ota 0
set ota_part [file join $script_dir preamp_ota_part.tcl]
# PREAMP_OTA_PART names another copy of the OTA part, if set
if {[info exists ::env(PREAMP_OTA_PART)]} {set ota_part $::env(PREAMP_OTA_PART)}
if {[file exists $ota_part]} {
    source $ota_part
    draw_preamp_ota
    set have_ota 1
}
draw_cap_array
draw_pr_stack
draw_top $have_ota

load preamp
select top cell
gds write preamp.gds
puts "preamp: wrote [pwd]/preamp.gds (OTA [expr {$have_ota ? {placed} : {not drawn yet}}])"
quit -noprompt
