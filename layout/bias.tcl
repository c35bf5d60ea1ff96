# ----------------------------------------------------------------------------
# bias.tcl    layout of the bias current distribution (cells/bias.spice), SKY130
# ----------------------------------------------------------------------------
# Magic batch script. Run from build/layout/:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/bias.tcl
# It draws the cell bias and writes bias.gds.
#
# Floor plan (um, cell coordinates, the array's centre at (0, 0)):
#   The three mirror devices (xdiode, xsink_pre, xsink_amp2, nfet_01v8
#   W/L 4/8) are each two units of W/L 2/8 in a 2 x 5 array, pitch 9.6 um:
#       row T (y  3.6):  D  P  R  A  D
#       row B (y -3.6):  D  A  R  P  D
#   R the diode (IBIAS), P the preamp's sink (ib_pre), A amp2's sink
#   (ib_amp2), D a dummy with gate, source and drain on VSS. Every device
#   has one unit in each row, in mirrored columns, so all three share the
#   array's centroid. A p-tap guard ring on VSS surrounds the array.
#   Each unit of row T has its source at the left contact and its drain at
#   the right one; row B is mirrored (drain left).
#   Metal 3 tracks between the rows: ib_pre (y 1.0), IBIAS (y 0),
#   ib_amp2 (y -1.0), reached by metal 2 stubs from the drains and from the
#   inner gate contacts; the sources go outwards in metal 2 to the VSS lines
#   (y +-6.4) that join the guard ring and the MIM's bottom plate.
#   To the right of the ring, the MIM decoupling xcdec (20 x 20 um): top
#   plate (metal 4) on IBIAS, bottom plate (metal 3) on VSS.
#   Ports: IBIAS, ib_pre and ib_amp2 on metal 3 at the left edge, VSS on
#   metal 2, VDD on a metal 1 line along the top edge (the block draws no
#   current from VDD; the line carries the supply past it).
#
# Coordinates are in um on Magic's 5 nm grid.

source [file join [file dirname [info script]] lib.tcl]

set pitch 9.6
set yT 3.6
set yB -3.6
# contact and gate-bar offsets of the generated unit (nfet_01v8 W/L 2/8,
# nf 1): source/drain metal 1 strips at x -+4.145, gate bars at y +-1.275
set sd 4.145
set gb 1.275
array set track {P 1.0 R 0.0 A -1.0}
set yvss 6.4

proc draw_bias {} {
    global pitch yT yB sd gb track yvss
    cellname create bias
    load bias

    set rows [list T $yT {D P R A D} B $yB {D A R P D}]
    foreach {row y units} $rows {
        # outward sign: +1 for row T, -1 for row B
        set s [expr {$y > 0 ? 1 : -1}]
        set k 0
        foreach u $units {
            set xc [expr {($k - 2) * $pitch}]
            switch $u {
                D {set inst xdummy_$row$k}
                P {set inst xsink_pre_$row}
                R {set inst xdiode_$row}
                A {set inst xsink_amp2_$row}
            }
            device $inst sky130_fd_pr__nfet_01v8 $xc $y w 2 l 8 nf 1 guard 0
            # row T: source left, drain right; row B mirrored, so that the
            # drain stubs of the two rows never share a column
            set xs [expr {$xc - $s * $sd}]
            set xd [expr {$xc + $s * $sd}]
            # source: via1 on its strip, metal 2 out to the VSS line
            via1_at $xs $y
            vwire m2 $xs $y [expr {$s * $yvss}] 0.3
            if {$u eq "D"} {
                # dummy: drain and outer gate bar to the VSS line as well
                via1_at $xd $y
                vwire m2 $xd $y [expr {$s * $yvss}] 0.3
                set yg [expr {$y + $s * $gb}]
                via1_at $xc $yg
                vwire m2 $xc $yg [expr {$s * $yvss}] 0.3
            } else {
                # drain down (row T) or up (row B) to its track
                via1_at $xd $y
                vwire m2 $xd $y $track($u) 0.3
                via2_at $xd $track($u)
                # inner gate bar to the IBIAS track
                set yg [expr {$y - $s * $gb}]
                via1_at $xc $yg
                vwire m2 $xc $yg $track(R) 0.3
                via2_at $xc $track(R)
            }
            incr k
        }
    }

    # guard ring, inner edge 0.6 um outside the units' implant
    set rx [expr {2 * $pitch + 5.0}]
    set ry 7.2
    guard_ring p [expr {-$rx}] [expr {-$ry}] $rx $ry
    set xring [expr {$rx + 0.205}]

    # VSS lines (metal 2) over the ring's left and right sides, on to the MIM
    set xcap [expr {$rx + 0.41 + 1.6 + 10.93}]
    set xcap0 [expr {$xcap - 10.93}]
    foreach y [list $yvss [expr {-$yvss}]] {
        hwire m2 $y [expr {-$xring - 0.3}] [expr {$xcap0 - 0.3}] 0.6
        via1_at [expr {-$xring}] $y
        via1_at $xring $y
        # via2 outside the MIM (capm.8): a metal 3 tab of the bottom plate
        via2_at [expr {$xcap0 - 0.6}] $y
        hwire m3 $y [expr {$xcap0 - 0.9}] [expr {$xcap0 + 0.5}] 0.6
    }

    # tracks (metal 3) from the left edge across the array
    set xl [expr {-$rx - 2.0}]
    foreach u {P R A} {
        hwire m3 $track($u) $xl [expr {2 * $pitch - 0.0}] 0.4
    }
    # IBIAS on to the MIM's top plate: via3 at the track's end, inside the
    # ring, so that its metal 3 keeps 1.34 um from the MIM (capm.11), and
    # metal 4 to the top plate
    set xv [expr {2 * $pitch + 1.5}]
    hwire m3 $track(R) [expr {2 * $pitch}] $xv 0.4
    via3_at $xv $track(R)
    hwire m4 $track(R) $xv [expr {$xcap0 + 1.5}] 0.6

    device xcdec sky130_fd_pr__cap_mim_m3_1 $xcap 0.0 w 20 l 20

    # VDD line along the top edge, outside the ring
    set yvdd [expr {$ry + 0.41 + 1.6}]
    hwire m1 $yvdd $xl [expr {$xcap + 10.93}] 0.8

    # ports, in the order of cells/bias.spice
    port_label_at IBIAS   m3 [expr {$xl + 0.3}] $track(R) 1
    port_label_at ib_pre  m3 [expr {$xl + 0.3}] $track(P) 2
    port_label_at ib_amp2 m3 [expr {$xl + 0.3}] $track(A) 3
    port_label_at VDD     m1 [expr {$xl + 0.4}] $yvdd 4
    port_label_at VSS     m2 [expr {-$xring - 0.0}] $yvss 5
}

draw_bias
load bias
select top cell
gds write bias.gds
puts "bias: wrote [pwd]/bias.gds"
quit -noprompt
