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
#   preamp_ota         the OTA (proc draw_preamp_ota): the input pair in
#                      common centroid, the long NMOS units interleaved.
#   preamp             the top cell: both halves mirrored about x = 0, the
#                      OTA below with its inputs centred on x = 0, and every
#                      port labelled on metal.
#
# Of the cells drawn here only preamp carries labels, so that the flat
# extraction takes its net names from the top cell (the OTA's own pin labels
# bear the same names as the top cell's).
#
# Coordinates are in um on Magic's 5 nm grid.

source [file join [file dirname [info script]] lib.tcl]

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

proc draw_top {} {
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
    place_ota
    label_port fb    m3 $xa [expr {$y_vcm}]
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
# OTA (cell preamp_ota)
# ----------------------------------------------------------------------------
# The OTA (cells/preamp_ota.spice). The kit's
# device generators draw the plain devices; wires, wells, taps and the long
# NMOS unit (two W/L 2/20 in series on one strip, middle uncontacted) are
# painted here by hand. draw_preamp_ota creates the cell preamp_ota and
# saves nothing. All numbers are in um.
# ----------------------------------------------------------------------------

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
    orect ndiff [expr {$xc-1.0}] $y [expr {$xc+1.0}] [expr {$y+$tp+0.29}]
    # end contacts with their li and m1
    foreach yc [list [expr {$y+0.145}] [expr {$y+$tp+0.145}]] {
        crect ndc $xc $yc 1.88 0.17
        crect li  $xc $yc 2.04 0.17
        crect mcon $xc $yc 1.60 0.17
        crect m1  $xc $yc 1.72 0.23
    }
    # gates: poly over the strip with 0.13 end caps, bridge beside the strip
    # 0.075 clear of the middle diffusion
    set xo [expr {$xc - $side*1.13}]
    set xb [expr {$xc + $side*1.44}]
    orect poly $xo [expr {$y+0.29}] $xb [expr {$y+20.29}]
    orect poly $xo [expr {$y+$g2}] $xb [expr {$y+$tp}]
    orect poly [expr {$xc+$side*1.075}] [expr {$y+0.29}] $xb [expr {$y+$tp}]
    orect nfet [expr {$xc-1.0}] [expr {$y+0.29}] [expr {$xc+1.0}] [expr {$y+20.29}]
    orect nfet [expr {$xc-1.0}] [expr {$y+$g2}] [expr {$xc+1.0}] [expr {$y+$tp}]
    if {$dummy} {
        # middle contact; its li runs out over the bridge on the bridge side
        orect ndc [expr {$xc-0.94}] [expr {$y+20.375}] [expr {$xc+0.94}] [expr {$y+20.545}]
        orect li  [expr {$xc-$side*1.02}] [expr {$y+20.375}] [expr {$xc+$side*1.36}] [expr {$y+20.545}]
    }
    # poly contact strip on the bridge and its li
    orect pc [expr {$xc+$side*1.19}] [expr {$y+1.0}] [expr {$xc+$side*1.36}] [expr {$y+$tp-0.71}]
    orect li [expr {$xc+$side*1.19}] [expr {$y+0.92}] [expr {$xc+$side*1.36}] [expr {$y+$tp-0.63}]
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
            orect psd [expr {$xt-0.205}] -0.75 [expr {$xt+0.205}] 40.5
            orect psc [expr {$xt-0.085}] 0.5 [expr {$xt+0.085}] 39.5
            orect li  [expr {$xt-0.085}] -0.75 [expr {$xt+0.085}] 39.58
        }
        if {$k eq "D"} {
            set side [expr {$i == 0 ? -1 : 1}]
            ota_nlong $xc 0 $side 1
            # gate, middle, drain and source to the ring
            set xr [expr {$side*43.1}]
            orect li $xr 20.375 [expr {$xc+$side*1.2}] 20.545
            orect m1 $xr 40.66 $xc 40.89
        } else {
            ota_nlong $xc 0 1
            mcon_at [expr {$xc+1.275}] $gline($gnet($k))
            set yb $bus($dnet($k))
            vwire m1 $xc 40.6 [expr {$yb+0.2}] 0.4
            via1_at $xc $yb
        }
        # source down to the ring
        orect m1 [expr {$xc-0.86}] -0.75 [expr {$xc+0.86}] 0.26
        incr i
    }
    foreach n {drain_a vbn drain_b} { hwire m1 $gline($n) -35.8 38.3 0.5 }
    foreach n [array names bus] { hwire m2 $bus($n) -37.5 37.5 0.4 }

    # rows M1, M2: mout pairs, nf = 2 each (drains outside, source inside) --
    foreach {inst x y} {xmout_a1_2 -21 53.0 xmout_b1_2 21 53.0 \
                        xmout_a3_4 -21 49.5 xmout_b3_4 21 49.5} {
        device $inst sky130_fd_pr__nfet_01v8 $x $y w 2 l 20 nf 2 guard 0
        set yd [expr {$y+0.45}]
        set ys [expr {$y-0.45}]
        via1_at [expr {$x-20.29}] $yd
        via1_at [expr {$x+20.29}] $yd
        via1_at $x $ys
        # output line and source line; the source line runs out to the ring
        set s [expr {$x < 0 ? -1 : 1}]
        hwire m2 $yd [expr {$x-20.5}] [expr {$x+20.5}] 0.4
        hwire m2 $ys $x [expr {$s*43.4}] 0.4
        via1_at [expr {$s*43.2}] $ys
        # gate bar over the top poly contacts of both fingers
        hwire m1 [expr {$y+1.275}] [expr {$x-20.125}] [expr {$x+20.125}] 0.23
    }

    # row C: cascodes and ref_bnc -------------------------------------------
    set yc 59.5
    device xcout_a sky130_fd_pr__nfet_01v8 -15 $yc w 8 l 2 nf 4 guard 0
    device xcas_a  sky130_fd_pr__nfet_01v8  -6 $yc w 8 l 2 nf 1 guard 0
    device xcas_b  sky130_fd_pr__nfet_01v8   6 $yc w 8 l 2 nf 1 guard 0
    device xcout_b sky130_fd_pr__nfet_01v8  15 $yc w 8 l 2 nf 4 guard 0
    set yhi [expr {$yc+1.5}]
    set ylo [expr {$yc-1.5}]
    foreach xo {-15 15} {
        foreach j {0 1 2 3 4} {
            set xs [expr {$xo+($j-2)*2.29}]
            via1_at $xs [expr {$j%2 ? $ylo : $yhi}]
        }
        hwire m2 $yhi [expr {$xo-4.9}] [expr {$xo+4.9}] 0.4
        hwire m2 $ylo [expr {$xo-4.9}] [expr {$xo+4.9}] 0.4
    }
    foreach xo {-6 6} {
        via1_at [expr {$xo-1.145}] $yhi
        via1_at [expr {$xo+1.145}] $ylo
        hwire m2 $yhi [expr {$xo-1.6}] [expr {$xo+1.6}] 0.4
        hwire m2 $ylo [expr {$xo-1.6}] [expr {$xo+1.6}] 0.4
    }
    # ref_bnc, W/L 0.7/20: diode on vbnc, source to the ring on metal 2
    set yr [expr {$yc+4.275-0.625}]
    device xref_bnc sky130_fd_pr__nfet_01v8 -31 $yr w 0.7 l 20 nf 1 guard 0
    orect m1 -41.26 [expr {$yr+0.3}] -41.03 [expr {$yc+4.3}]
    via1_at -20.855 $yr
    hwire m2 $yr -20.855 -43.4 0.4
    via1_at -43.2 $yr
    # vbnc bar over the top poly contacts of row C
    hwire m1 [expr {$yc+4.275}] -41.26 19.5 0.23

    # p-tap ring -------------------------------------------------------------
    guard_ring p -43.0 -0.7 43.0 64.6

    # risers -----------------------------------------------------------------
    set top 66.0
    vwire m3 -6.0 17.0 $top 0.4
    foreach y {17.0 50.775 54.275} { via12_at -6.0 $y }
    foreach y {45.6 61.0} { via2_at -6.0 $y }
    vwire m3  6.0 23.8 $top 0.4
    foreach y {23.8 50.775 54.275} { via12_at 6.0 $y }
    foreach y {46.5 61.0} { via2_at 6.0 $y }
    vwire m3 -4.855 43.8 58.0 0.4
    via2_at -4.855 43.8; via2_at -4.855 58.0
    vwire m3  7.145 44.7 58.0 0.4
    via2_at  7.145 44.7; via2_at  7.145 58.0
    foreach x {-13 13} {
        vwire m3 $x 49.95 58.0 0.4
        foreach y {49.95 53.45 58.0} { via2_at $x $y }
    }
    vwire m3 -17 61.0 $top 0.4; via2_at -17 61.0
    vwire m3  17 61.0 $top 0.4; via2_at  17 61.0
    vwire m3 -2 20.4 $top 0.4; via12_at -2 20.4; via2_at -2 42.0
    vwire m3  2 42.9 $top 0.4; via2_at 2 42.9
    vwire m3  0 63.775 $top 0.4; via12_at 0 63.775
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
            device $inst sky130_fd_pr__pfet_01v8_lvt $ux $y w 25 l 2 nf 2 guard 0
            set side [string index $n 0]
            # gate bar over both fingers' poly contacts on the inner side
            hwire m1 $ypad [expr {$ux-2.125}] [expr {$ux+2.125}] 0.23
            if {$n eq "D"} {
                foreach xs [list [expr {$ux-2.29}] $ux [expr {$ux+2.29}]] { via1_at $xs $line(t) }
                set xr [expr {$ux < 0 ? -18.4 : 18.4}]
                hwire m1 $ypad $xr $ux 0.23
            } else {
                via1_at [expr {$ux-2.29}] $line($side)
                via1_at [expr {$ux+2.29}] $line($side)
                via1_at $ux $line(t)
                if {$side eq "a"} {set gl [expr {$s*1.25}]} else {set gl 0.0}
                vwire m1 $ux $ypad $gl 0.4
                via1_at $ux $gl
            }
            incr k
        }
        hwire m2 $line(a) -17.6 17.6 0.6
        hwire m2 $line(b) -17.6 17.6 0.6
        hwire m2 $line(t) -18.6 18.6 0.6
        via1_at -18.4 $line(t)
        via1_at  18.4 $line(t)
    }
    foreach y {1.25 0 -1.25} { hwire m2 $y -9.5 9.5 0.5 }
    # n-tap strip between the rows, under the gate lines (latch-up distance)
    orect nsd -18.2 -0.205 18.2 0.205
    orect nsc -17.5 -0.085 17.5 0.085
    orect li  -18.2 -0.085 18.2 0.085
    via2_at -1.0 1.25; via2_at -1.0 -1.25; via2_at 1.0 0.0
    via2_at -6.0 18.0; via2_at -6.0 -18.0
    via2_at  6.0 12.0; via2_at  6.0 -12.0
    vwire m3 -6.0 -18.0 18.0 0.4
    vwire m3  6.0 -12.0 12.0 0.4
    orect nwell -18.8 -29.1 18.8 29.1
    guard_ring n -18.2 -28.5 18.2 28.5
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
    device xtail $lvt 0 0 w 10 l 10 nf 10 guard 0
    for {set j 0} {$j <= 10} {incr j} {
        via1_at [expr {($j-5)*10.29}] [expr {$j%2 ? -2.5 : 2.5}]
    }
    hwire m2  2.5 -51.7 51.7 0.6
    # P2: ib mirror references -----------------------------------------------
    set y2 11.3
    device xsrc_bn  $lvt -11.5 $y2 w 10 l 10 nf 1 guard 0
    device xref_p   $lvt   0.0 $y2 w 10 l 10 nf 1 guard 0
    device xsrc_bnc $lvt  11.5 $y2 w 10 l 10 nf 1 guard 0
    # one ib bar over the top contacts of P1 and the bottom ones of P2
    orect m1 -51.285 5.205 51.285 [expr {$y2-5.205}]
    set yv [expr {$y2-2.5}]
    set yd [expr {$y2+2.5}]
    foreach x {-6.355 5.145 16.645} { via1_at $x $yv }
    orect m1 -5.26 [expr {$y2-5.4}] -5.03 [expr {$y2-4.9}]
    via12_at -16.645 $yd
    via12_at   6.355 $yd
    via12_at  -5.145 $yd
    # n-tap strip between P2 and P3 (latch-up: no p-diffusion beyond 15 um)
    set yt 17.6
    orect nsd -53.0 [expr {$yt-0.205}] 53.0 [expr {$yt+0.205}]
    orect nsc -52.0 [expr {$yt-0.085}] 52.0 [expr {$yt+0.085}]
    orect li  -53.0 [expr {$yt-0.085}] 53.0 [expr {$yt+0.085}]
    # P3: PMOS mirror and its cascode bias ------------------------------------
    set y3 25.0
    set ya [expr {$y3+3.5}]
    set yo [expr {$y3-3.5}]
    set yg [expr {$y3-4.32}]
    device xpcas_d $lvt -12.5 $y3 w 8 l 2 nf 2 guard 0
    device xpmir_d $lvt  -5.0 $y3 w 12 l 4 nf 2 guard 0
    device xpmir_o $lvt   5.0 $y3 w 12 l 4 nf 2 guard 0
    device xpcas_o $lvt  12.5 $y3 w 8 l 2 nf 2 guard 0
    # pmir_s (left) and pout_s (right)
    foreach x {-12.5 -9.29 -0.71 0.71 9.29 12.5} { via1_at $x $ya }
    hwire m2 $ya -12.8 -0.4 0.4
    hwire m2 $ya 0.4 12.8 0.4
    # VDD sources of both mirror halves
    foreach x {-5 5} { via1_at $x $y3 }
    # pmir (left cascode drains) and out (right cascode drains)
    foreach x {-14.79 -10.21 10.21 14.79} { via1_at $x $yo }
    hwire m2 $yo -15.1 -9.9 0.4
    hwire m2 $yo 9.9 15.1 0.4
    # pmir gate bar (top contacts of both pmir halves) down to the pmir line
    set yp [expr {$y3+6.32}]
    hwire m1 $yp -13.3 9.125 0.23
    via12_at -13.3 $yp
    via2_at -13.3 $yo
    vwire m3 -13.3 $yo $yp 0.4
    via2_at 13.3 $yo
    # vbpc: bottom contacts of both cascodes, ref_bpc, riser
    hwire m1 $yg -14.625 -10.375 0.23
    hwire m1 $yg 10.375 14.625 0.23
    via1_at -13.645 $yg
    via1_at  13.645 $yg
    hwire m2 $yg -29.3 13.9 0.4
    via2_at 3.0 $yg
    set yb [expr {$y3-2.2}]
    device xref_bpc $lvt -24.0 $yb w 1 l 10 nf 1 guard 0
    hwire m1 [expr {$yb-0.82}] -29.26 -19.02 0.23
    orect m1 -29.26 [expr {$yg-0.2}] -29.03 [expr {$yb+0.1}]
    via1_at -29.145 $yg
    via1_at -18.855 $yb
    hwire m2 $yb -18.855 -53.4 0.4
    via1_at -53.2 $yb
    # VDD lines of the three rows, out over the ring to the rail at xrail
    hwire m2 -2.5 -51.7 $xrail 0.6
    hwire m2 $yv -17.2 $xrail 0.5
    hwire m2 $y3 -5.3 $xrail 0.4
    foreach y [list -2.5 $yv $y3] { via1_at 53.2 $y; via1_at [expr {$xrail-0.3}] $y }
    # well and ring ----------------------------------------------------------
    orect nwell -53.6 -6.8 53.6 [expr {$y3+7.7}]
    guard_ring n -53.0 -6.2 53.0 [expr {$y3+7.1}]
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
    global org_x org_y devcells
    catch {unset devcells}
    load preamp_ota
    set xN 55.0;  set yN 3.5
    set xP 55.0;  set yP 105.0
    set xQ 129.9; set yQ 87.5
    set xM 19.0;  set yM 112.0
    set xV 186.0; set ytop 134.5

    set org_x $xN; set org_y $yN; ota_nmos_group
    set org_x $xP; set org_y $yP; ota_pair_group
    set org_x $xQ; set org_y $yQ; ota_pmos_group [expr {$xV+1.0-$xQ}]
    set org_x 0.0; set org_y 0.0

    # compensation capacitor: top plate (metal 4) on out, bottom (metal 3) on VSS
    device xccomp sky130_fd_pr__cap_mim_m3_1 $xM $yM w 27.2 l 27.2

    # rails
    orect m1 0 0 [expr {$xV+1.0}] 2.0
    orect m2 0 0 [expr {$xV+1.0}] 2.0
    for {set x 2.0} {$x < $xV} {set x [expr {$x+4.0}]} { via1_at $x 1.0 }
    orect m1 [expr {$xN-43.41}] 1.5 [expr {$xN+43.41}] 2.8
    orect m1 [expr {$xV-1.0}] 3.5 [expr {$xV+1.0}] $ytop
    orect m2 [expr {$xV-1.0}] 3.5 [expr {$xV+1.0}] $ytop
    vwire m3 6.0 1.0 [expr {$yM-13.5}] 1.0
    via12_at 6.0 1.0

    # tail: pair row B tail line to the tail device's line
    hwire m2 [expr {$yP-15.0}] [expr {$xP+18.4}] [expr {$xQ-51.5}] 0.6

    # drain_a, drain_b straight down from the pair into the NMOS group
    vwire m3 [expr {$xP-6.0}] [expr {$yN+65.8}] [expr {$yP-17.8}] 0.4
    vwire m3 [expr {$xP+6.0}] [expr {$yN+65.8}] [expr {$yP-11.8}] 0.4

    # channel: NMOS riser x, PMOS riser x, PMOS riser start y, track y
    foreach {net xn xq yq yt} [list \
            pmir [expr {$xN-17.0}] [expr {$xQ-13.3}]   [expr {$yQ+21.5}]  70.0 \
            vbn  [expr {$xN-2.0}]  [expr {$xQ-16.645}] [expr {$yQ+13.8}]  71.0 \
            vbnc [expr {$xN+0.0}]  [expr {$xQ+6.355}]  [expr {$yQ+13.8}]  72.0 \
            vbpc [expr {$xN+2.0}]  [expr {$xQ+3.0}]    [expr {$yQ+20.68}] 73.0 \
            out  [expr {$xN+17.0}] [expr {$xQ+13.3}]   [expr {$yQ+21.5}]  74.0] {
        vwire m3 $xn [expr {$yN+65.8}] $yt 0.4
        via3_at $xn $yt
        vwire m3 $xq $yt $yq 0.4
        via3_at $xq $yt
        if {$net eq "out"} {
            hwire m4 $yt 19.5 $xq 0.4
        } else {
            hwire m4 $yt $xn $xq 0.4
        }
    }
    # out: up to the MIM top plate and to the port
    vwire m4 20.0 73.8 [expr {$yM-13.0}] 1.0
    set xo 34.8
    via3_at $xo 74.0
    vwire m3 $xo 74.0 $ytop 0.4

    # ports up to the top edge
    set xib [expr {$xQ-5.145}]
    vwire m3 $xib [expr {$yQ+13.8}] $ytop 0.4
    vwire m3 [expr {$xP-1.0}] [expr {$yP-1.25}] $ytop 0.4
    vwire m3 [expr {$xP+1.0}] $yP $ytop 0.4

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

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

draw_preamp_ota
draw_cap_array
draw_pr_stack
draw_top

load preamp
select top cell
gds write preamp.gds
puts "preamp: wrote [pwd]/preamp.gds"
quit -noprompt
