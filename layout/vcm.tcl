# ----------------------------------------------------------------------------
# vcm.tcl    layout of the mid-supply reference (cells/vcm.spice), SKY130
# ----------------------------------------------------------------------------
# Magic batch script. Run from build/layout/:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/vcm.tcl
# It draws the cell vcm and writes vcm.gds.
#
# Floor plan (um, cell coordinates):
#   Left, centred on (0, 0): the divider as one row of ten res_high_po_0p35
#   segments (W 0.35, L 112, vertical, pitch 0.83) from the kit's generator
#   with its p-tap guard ring on VSS:
#       position  0  1  2  3  4  5  6  7  8  9
#       segment   D  U0 L0 U1 L1 U2 L2 U3 L3 D
#   U the upper half (VDD to vcm), L the lower half (vcm to VSS), D a dummy
#   with both ends on VSS. The halves alternate, so a gradient along the row
#   reaches both alike.
#   The segments join in series at alternate ends through metal 2 stubs
#   and metal 3 lines, above the row (y 59.6 to 62.8):
#       upper_2 59.6, lower_2 60.4, vcm 61.2, VSS 62.0, VDD 62.8
#   and below it (y -59.6 to -61.2):
#       upper_1 and upper_3 -59.6, lower_1 and lower_3 -60.4, VSS -61.2.
#   A metal 3 VSS spine at x = -6 joins both VSS lines and the guard ring.
#   Right: the MIM decoupling, 28 units of 30 x 30 um (cap_mim_m3_1) as one
#   array of 7 columns by 4 rows from the kit's generator. Each column's top
#   plates (metal 4) are joined by the generator; a metal 4 bar along the
#   top edge joins the columns and takes vcm. Each column's bottom plates
#   reach metal 4 in a strip at its right edge; a metal 4 bar along the
#   bottom edge joins these strips to VSS.
#   Ports: vcm on metal 4 (the top bar), VDD and VSS on metal 3 at the left.
#
# Coordinates are in um on Magic's 5 nm grid.

source [file join [file dirname [info script]] lib.tcl]

# the generated row: segment i at x = -3.735 + 0.83 i, contacts (metal 1)
# from |y| 55.945 to 58.05, guard ring li from -4.56 to 4.56 (x) and -58.73
# to 58.73 (y)
set rx0 -3.735
set rpitch 0.83
set ypad 57.5
array set ytop {upper_2 59.6 lower_2 60.4 vcm 61.2 VSS 62.0 VDD 62.8}
array set ybot {upper_1 -59.6 upper_3 -59.6 lower_1 -60.4 lower_3 -60.4 VSS -61.2}
set xspine -6.0

# MIM array (nx 7, ny 4, 30 x 30 um units): bottom-plate metal 3 from
# -115.11 to 115.11 (x) and -63.2 to 63.2 (y) about its centre, column pitch
# 33.06; per column (k = 0..6, centre xk = -99.18 + 33.06 k) the top-plate
# tab from xk - 0.99 to xk - 0.47 and the bottom-plate strip from
# xk + 15.41 to xk + 15.93, both reaching the array's top and bottom edges
set mim_x [expr {8.0 + 115.11}]
set mim_h 63.2

proc seg_x {i} {
    global rx0 rpitch
    return [expr {$rx0 + $i * $rpitch}]
}

# one end of segment i to line y (metal 3): via1 on the contact, metal 2
# stub, via2 on the line
proc seg_to_line {i side y} {
    global ypad
    set x [seg_x $i]
    set yp [expr {$side eq "top" ? $ypad : -$ypad}]
    via1_at $x $yp
    vwire m2 $x $yp $y 0.3
    via2_at $x $y
}

proc draw_vcm {} {
    global ytop ybot xspine mim_x mim_h
    cellname create vcm
    load vcm

    device xr_row sky130_fd_pr__res_high_po_0p35 0 0 w 0.35 l 112 nx 10 guard 1

    # ends of every segment: {position top-net bottom-net}
    set ends {
        0 VSS     VSS
        1 VDD     upper_1
        2 vcm     lower_1
        3 upper_2 upper_1
        4 lower_2 lower_1
        5 upper_2 upper_3
        6 lower_2 lower_3
        7 vcm     upper_3
        8 VSS     lower_3
        9 VSS     VSS
    }
    foreach {i t b} $ends {
        seg_to_line $i top $ytop($t)
        seg_to_line $i bot $ybot($b)
        lappend xs_top($t) [seg_x $i]
        lappend xs_bot($b) [seg_x $i]
    }
    # lines between the stubs of each net; upper_1/upper_3 and
    # lower_1/lower_3 share a level with disjoint spans
    foreach n {upper_2 lower_2 vcm} {
        set xs [lsort -real $xs_top($n)]
        hwire m3 $ytop($n) [expr {[lindex $xs 0] - 0.21}] [expr {[lindex $xs end] + 0.21}] 0.4
    }
    foreach n {upper_1 upper_3 lower_1 lower_3} {
        set xs [lsort -real $xs_bot($n)]
        hwire m3 $ybot($n) [expr {[lindex $xs 0] - 0.21}] [expr {[lindex $xs end] + 0.21}] 0.4
    }
    # VSS lines to the spine, VDD line to the left edge
    hwire m3 $ytop(VSS) [expr {$xspine - 0.2}] [expr {[seg_x 9] + 0.21}] 0.4
    hwire m3 $ybot(VSS) [expr {$xspine - 0.2}] [expr {[seg_x 9] + 0.21}] 0.4
    set xl [expr {$xspine - 2.5}]
    hwire m3 $ytop(VDD) $xl [expr {[seg_x 1] + 0.21}] 0.4
    vwire m3 $xspine [expr {$ybot(VSS) - 0.2}] [expr {$ytop(VSS) + 0.2}] 0.4

    # guard ring (li, left side at x -4.475) to the spine
    mcon_at -4.475 0.0
    via1_at -4.475 0.0
    hwire m2 0.0 $xspine -4.475 0.4
    via2_at $xspine 0.0

    # MIM array
    device xcdec sky130_fd_pr__cap_mim_m3_1 $mim_x 0.0 w 30 l 30 nx 7 ny 4
    set ybar_t [expr {$mim_h + 0.8}]
    set ybar_b [expr {-$mim_h - 0.8}]
    set xlast 0
    for {set k 0} {$k < 7} {incr k} {
        set xk [expr {$mim_x - 99.18 + 33.06 * $k}]
        # top-plate tab up to the top bar, bottom-plate strip down to the
        # bottom bar
        orect m4 [expr {$xk - 0.99}] $mim_h [expr {$xk - 0.47}] [expr {$ybar_t + 0.4}]
        orect m4 [expr {$xk + 15.41}] [expr {-$mim_h}] [expr {$xk + 15.93}] [expr {$ybar_b - 0.4}]
        set xlast $xk
    }
    # vcm: via3 at the end of its line, 1.57 um from the bottom plates
    # (capm.2b, capm.11), metal 4 up to the top bar
    set xv 6.0
    hwire m3 $ytop(vcm) [seg_x 7] $xv 0.4
    via3_at $xv $ytop(vcm)
    vwire m4 $xv $ytop(vcm) [expr {$ybar_t + 0.4}] 0.6
    hwire m4 $ybar_t [expr {$xv - 0.3}] [expr {$xlast - 0.47}] 0.8
    # VSS: via3 at the spine's foot, metal 4 down to the bottom bar
    via3_at $xspine $ybot(VSS)
    vwire m4 $xspine $ybot(VSS) [expr {$ybar_b - 0.4}] 0.6
    hwire m4 $ybar_b [expr {$xspine - 0.3}] [expr {$xlast + 15.93}] 0.8

    # ports, in the order of cells/vcm.spice
    port_label_at vcm m4 [expr {$xv + 1.0}] $ybar_t 1
    port_label_at VDD m3 [expr {$xl + 0.3}] $ytop(VDD) 2
    port_label_at VSS m3 $xspine 0.0 3
}

draw_vcm
load vcm
select top cell
gds write vcm.gds
puts "vcm: wrote [pwd]/vcm.gds"
quit -noprompt
