# ----------------------------------------------------------------------------
# gate_ref.tcl    layout of the held mode's gate-drive reference
#                 (cells/gate_ref.spice), SKY130
# ----------------------------------------------------------------------------
# Magic batch script. Run from build/layout/:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/gate_ref.tcl
# It draws the cell gate_ref and writes gate_ref.gds.
#
# Floor plan: rows of devices from the kit's generators, bottom to top, each
# with a channel of metal 3 tracks above it (the resistor row has one below
# it too), and a field of metal 4 spines at the left, one for each net that
# more than one channel, a tap strip or a MIM uses, and for every port:
#
#   MIM     xcrep (vrep / VSS), xcc (out / VCOARSE), 30 x 30 um each
#   P12-15  the replica: 48 stack devices (pfet_01v8 W/L 0.42/10, L along x
#           as in the preamp's stacks), 4 rows of 12 in one n-well on vcm
#   P11     the buffer's pair, xin_f and xin_r as two units of W/L 2/4
#           each, A B B A between dummies, in an n-well on tail
#   P10     mode buffer and start-up PMOS, n-well on VDD
#   P9      the I_rep chain, 8 PMOS units in series, n-well on VDD
#   P8      the PMOS units on pg: Pa, Pb (common centroid), the cascode
#           bias, I_off and the buffer's tail, dummies at the ends
#   N7      the I_rep mirror (NMOS W/L 2/4)
#   N6      mode buffer, start-up, off switches, cascode bias, the
#           buffer's load and its sink
#   N5      cascodes of M2 and of the dac_ref sink, interleaved, dummies
#   N1-4    the PTAT core's NMOS units in one common-centroid array of
#           4 x 11 with a dummy at each row's end: M1 in the centre
#           column, the dac_ref sink in the two columns beside it, M2 in
#           the rest, so that all three share the array's centroid
#   R       R_P (2 x 88 um) and R_off (8 x 99 um), res_high_po 0.35 um
#           segments of one width, each set with the generator's guard ring
#
# Wiring, generic: every terminal gets a via1 on its contact or gate bar and
# a metal 2 stub to its net's track (metal 3) in the row's channel; a track
# of a net with a spine runs left to it (via3). NMOS rows have a p-tap
# strip below them on VSS, PMOS rows an n-tap strip on their well's net,
# both run out in metal 1 to that net's spine (via stack). Ports are
# labelled on their spines.
#
# Coordinates are in um on Magic's 5 nm grid.

source [file join [file dirname [info script]] lib.tcl]

set model_n sky130_fd_pr__nfet_01v8
set model_p sky130_fd_pr__pfet_01v8
set model_r sky130_fd_pr__res_high_po_0p35

# ----------------------------------------------------------------------------
# Rows: kind, well net (PMOS) or VSS, devices {inst w l S G D}
# ----------------------------------------------------------------------------

# N1-4: the core array, columns 0..10, M1 in column 5, the sink in 4 and 6
set core_rows {}
for {set r 0} {$r < 4} {incr r} {
    set devs [list [list xcore_d${r}l 4 2 VSS VSS VSS]]
    set m2i [expr {$r * 8}]
    set m1i $r
    for {set c 0} {$c < 11} {incr c} {
        if {$c == 5} {
            lappend devs [list xm1_$m1i 4 2 VSS n1 n1]
        } elseif {$c == 4 || $c == 6} {
            set k [expr {$r * 2 + ($c == 6)}]
            lappend devs [list xsk_$k 4 2 VSS n1 skx]
        } else {
            lappend devs [list [format xm2_%02d $m2i] 4 2 nr n1 m2x]
            incr m2i
        }
    }
    lappend devs [list xcore_d${r}r 4 2 VSS VSS VSS]
    lappend core_rows [list n VSS $devs]
}

# N5: cascodes, interleaved
set devs [list [list xcas_dl 4 2 VSS VSS VSS]]
for {set k 0} {$k < 8} {incr k} {
    lappend devs [list xm2c_$k 4 2 m2x vcas pg]
    lappend devs [list xskc_$k 4 2 skx vcas dac_ref]
}
lappend devs [list xcas_dr 4 2 VSS VSS VSS]
set row_cas [list n VSS $devs]

# N6: small NMOS
set row_nmisc [list n VSS {
    {xbuf1_n 0.42 1 VSS GDRIVE gd_n}
    {xbuf2_n 0.42 1 VSS gd_n gd}
    {xoff_n1 0.42 1 VSS gd_n n1}
    {xoff_vcas 0.42 1 VSS gd_n vcas}
    {xoff_su 0.42 1 VSS gd_n su}
    {xoff_nd 0.42 1 VSS gd_n nd}
    {xoff_out 0.42 1 VSS gd_n out}
    {xsu_st 0.42 1 VSS su pg}
    {xsu_k 4 2 VSS n1 su}
    {xcbn_1 1.68 8 VSS vcas cbn_1}
    {xcbn_0 1.68 8 cbn_1 vcas vcas}
    {xld_f 2 4 VSS od od}
    {xld_r 2 4 VSS od out}
    {xsink 4 1 VSS out VCOARSE}
}]

# N7: the I_rep mirror
set devs {}
for {set k 0} {$k < 8} {incr k} { lappend devs [list xdvd_$k 2 4 VSS nd nd] }
for {set k 0} {$k < 7} {incr k} {
    set d [expr {$k == 0 ? "vrep" : "dvn_$k"}]
    set s [expr {$k == 6 ? "VSS" : "dvn_[expr {$k + 1}]"}]
    lappend devs [list xdvn_$k 2 4 $s nd $d]
}
set row_nrep [list n VSS $devs]

# P8: PMOS units on pg
set row_punits [list p VDD {
    {xpu_dl 2 8 VDD VDD VDD}
    {xpa_0 2 8 VDD pg pg}
    {xpb_0 2 8 VDD pg n1}
    {xcbp_0 2 8 VDD pg vcas}
    {xioff_0 2 8 VDD pg fbk}
    {xtail_0 2 8 VDD pg tail}
    {xpb_1 2 8 VDD pg n1}
    {xpa_1 2 8 VDD pg pg}
    {xpu_dr 2 8 VDD VDD VDD}
}]

# P9: the I_rep chain
set devs {}
for {set k 0} {$k < 8} {incr k} {
    set s [expr {$k == 0 ? "VDD" : "dvp_$k"}]
    set d [expr {$k == 7 ? "nd" : "dvp_[expr {$k + 1}]"}]
    lappend devs [list xdvp_$k 2 8 $s pg $d]
}
set row_pchain [list p VDD $devs]

# P10: mode buffer and start-up
set row_pmisc [list p VDD {
    {xbuf1_p 0.84 1 VDD GDRIVE gd_n}
    {xbuf2_p 0.84 1 VDD gd_n gd}
    {xoff_pg 0.42 1 VDD gd pg}
    {xsu_en 0.42 1 VDD gd_n su_a}
    {xsu_pu0 0.42 10 su_a vcm su_1}
    {xsu_pu1 0.42 10 su_1 vcm su_2}
    {xsu_pu2 0.42 10 su_2 vcm su}
}]

# P11: the buffer's pair, A B B A
set row_pair [list p tail {
    {xpair_dl 2 4 tail tail tail}
    {xin_f_a 2 4 tail fbk od}
    {xin_r_a 2 4 tail vrep out}
    {xin_r_b 2 4 tail vrep out}
    {xin_f_b 2 4 tail fbk od}
    {xpair_dr 2 4 tail tail tail}
}]

# P12-15: the replica
set rep_rows {}
for {set r 0} {$r < 6} {incr r} {
    set devs {}
    for {set c 0} {$c < 8} {incr c} {
        lappend devs [list [format xrep_%02d [expr {$r * 8 + $c}]] 0.42 10 vcm vrep vrep]
    }
    lappend rep_rows [list p vcm $devs]
}

set rows [concat $core_rows [list $row_cas $row_nmisc $row_nrep $row_punits $row_pchain $row_pmisc $row_pair] $rep_rows]

# resistor sets: {inst l nx {nets along the chain}}
set res_sets {
    {xrp  88 2 {nr rp_1 VSS}}
    {xroff 99 8 {fbk ro_1 ro_2 ro_3 ro_4 ro_5 ro_6 ro_7 VCOARSE}}
}

# MIMs: {inst top bottom}
set mims {
    {xcrep vrep VSS}
    {xcc out VCOARSE}
}

set ports {GDRIVE vcm VCOARSE dac_ref VDD VSS}

# ----------------------------------------------------------------------------
# Geometry of the generated devices (nf 1, L along x): contacts (metal 1)
# at x = -+(L/2 + 0.145), gate bars at y = +-(W/2 + 0.275) (NMOS) or
# +-(W/2 + 0.32) (PMOS); cell half-sizes read from the generated cell
# ----------------------------------------------------------------------------

array set gate_off {n 0.275 p 0.32}
set gap 0.6
set track_pitch 0.8
set spine_pitch 1.0

proc dev_cell {kind w l} {
    global devcell model_n model_p
    set key "$kind $w $l"
    if {![info exists devcell($key)]} {
        set m [expr {$kind eq "n" ? $model_n : $model_p}]
        set c [magic::gencell_makecell sky130::$m w $w l $l nf 1 guard 0]
        set b [cell_bbox $c]
        set devcell($key) [list $c [expr {([lindex $b 2] - [lindex $b 0]) / 2.0}] \
                                   [expr {([lindex $b 3] - [lindex $b 1]) / 2.0}]]
    }
    return $devcell($key)
}

# ----------------------------------------------------------------------------
# Nets of every channel (from the lists alone), and the spines
# ----------------------------------------------------------------------------
# channel k is above row k; r above the resistor row, rb below it

proc add_net {c net} {
    global chan_nets
    if {![info exists chan_nets($c)] || [lsearch -exact $chan_nets($c) $net] < 0} {
        lappend chan_nets($c) $net
    }
}

proc plan_nets {} {
    global rows res_sets mims ports chan_nets spine spines spine_pitch x0
    foreach s $res_sets {
        lassign $s inst l nx nets
        for {set k 0} {$k < $nx} {incr k} {
            set a [lindex $nets $k]; set b [lindex $nets [expr {$k + 1}]]
            if {$k % 2} {add_net r $b; add_net rb $a} else {add_net r $a; add_net rb $b}
        }
    }
    add_net r VSS
    set k 0
    foreach spec $rows {
        foreach d [lindex $spec 2] {
            foreach n [lrange $d 3 5] {add_net $k $n}
        }
        incr k
    }
    # a net gets a spine if two channels, a tap strip, a MIM or a port use it
    foreach c [array names chan_nets] {
        foreach n $chan_nets($c) {incr use($n)}
    }
    foreach spec $rows {incr use([lindex $spec 1]) 2}
    foreach m $mims {incr use([lindex $m 1]) 2; incr use([lindex $m 2]) 2}
    foreach n $ports {incr use($n) 2}
    set spines {}
    foreach n [lsort [array names use]] {
        if {$use($n) >= 2} {lappend spines $n}
    }
    set k 0
    foreach n $spines {
        set spine($n) [expr {1.0 + $k * $spine_pitch}]
        incr k
    }
    set x0 [expr {1.0 + $k * $spine_pitch + 1.5}]
}

# ----------------------------------------------------------------------------
# Placement: every row, its terminals {net x y} per channel
# ----------------------------------------------------------------------------

proc place_res_row {ybase} {
    global res_sets term model_r x0
    set lmax 0
    foreach s $res_sets { set lmax [expr {max($lmax, [lindex $s 1])}] }
    set yc [expr {$ybase + $lmax / 2.0 + 3.2}]
    set x [expr {$x0 + 1.0}]
    foreach s $res_sets {
        lassign $s inst l nx nets
        set c [magic::gencell_makecell sky130::$model_r w 0.35 l $l nx $nx guard 1]
        set half [expr {($nx - 1) * 0.83 / 2.0 + 0.74 + 0.205}]
        set xc [expr {$x + $half}]
        box 0 0 0 0
        set i [getcell $c child 0 0 parent [format %.3fum $xc] [format %.3fum $yc]]
        select cell $i; identify $inst; select clear
        for {set k 0} {$k < $nx} {incr k} {
            set xs [expr {$xc - ($nx - 1) * 0.83 / 2.0 + $k * 0.83}]
            set yt [expr {$yc + $l / 2.0 + 1.5}]
            set yb [expr {$yc - $l / 2.0 - 1.5}]
            set a [lindex $nets $k]; set b [lindex $nets [expr {$k + 1}]]
            if {$k % 2} {set t $b; set u $a} else {set t $a; set u $b}
            lappend term(r) [list $t $xs $yt]
            lappend term(rb) [list $u $xs $yb]
        }
        # guard ring (li, left side) to VSS
        set xr [expr {$xc - $half + 0.21}]
        mcon_at $xr $yc
        lappend term(r) [list VSS $xr $yc]
        set x [expr {$xc + $half + 2.0}]
    }
    set ::res_xend $x
    return [expr {$yc + $lmax / 2.0 + 3.0}]
}

proc place_row {k spec ybase} {
    global gap gate_off term taps x0
    lassign $spec kind bulk devs
    set hmax 0
    foreach d $devs {
        lassign $d inst w l
        lassign [dev_cell $kind $w $l] c hw hh
        set hmax [expr {max($hmax, $hh)}]
    }
    # dev_cell may have loaded a generated cell to read its size
    load gate_ref
    # tap strip, then the devices centred on one line above it
    set ytap [expr {$ybase + 0.7}]
    set yc [expr {$ytap + 0.205 + 0.6 + $hmax}]
    set x [expr {$x0 + 1.0}]
    foreach d $devs {
        lassign $d inst w l S G D
        lassign [dev_cell $kind $w $l] c hw hh
        set xc [expr {$x + $hw}]
        box 0 0 0 0
        set i [getcell $c child 0 0 parent [format %.3fum $xc] [format %.3fum $yc]]
        select cell $i; identify $inst; select clear
        set dx [expr {$l / 2.0 + 0.145}]
        set yg [expr {$yc + $w / 2.0 + $gate_off($kind)}]
        lappend term($k) [list $S [expr {$xc - $dx}] $yc]
        lappend term($k) [list $D [expr {$xc + $dx}] $yc]
        lappend term($k) [list $G $xc $yg]
        set x [expr {$xc + $hw + $gap}]
    }
    set xend [expr {$x + 0.4}]
    if {$kind eq "n"} {set td psd; set tc psc} else {set td nsd; set tc nsc}
    set xa [expr {$x0 + 0.6}]
    orect $td $xa [expr {$ytap - 0.205}] $xend [expr {$ytap + 0.205}]
    orect $tc [expr {$xa + 0.3}] [expr {$ytap - 0.085}] [expr {$xend - 0.3}] [expr {$ytap + 0.085}]
    orect li  $xa [expr {$ytap - 0.085}] $xend [expr {$ytap + 0.085}]
    orect mcon [expr {$xa + 0.3}] [expr {$ytap - 0.085}] [expr {$xend - 0.3}] [expr {$ytap + 0.085}]
    orect m1  $xa [expr {$ytap - 0.145}] $xend [expr {$ytap + 0.145}]
    lappend taps [list $bulk $ytap $xa]
    set ytop [expr {$yc + $hmax + 0.2}]
    if {$kind eq "p"} {
        # one n-well over the tap strip and the devices
        orect nwell [expr {$xa - 0.4}] [expr {$ytap - 0.6}] [expr {$xend + 0.4}] [expr {$ytop + 0.2}]
        set ytop [expr {$ytop + 0.2}]
    }
    return $ytop
}

# ----------------------------------------------------------------------------
# Channels: tracks, stubs and their vias
# ----------------------------------------------------------------------------

proc draw_channel {c y0 dir} {
    global term chan_nets spine track_pitch spine_lo spine_hi
    # track k at y0 + 0.6 + k * pitch (dir up: stubs come from below)
    set k 0
    foreach n $chan_nets($c) {
        set yt($n) [expr {$y0 + 0.6 + $k * $track_pitch}]
        set xlo($n) 1e9; set xhi($n) -1e9
        incr k
    }
    foreach t $term($c) {
        lassign $t n x y
        via1_at $x $y
        vwire m2 $x $y $yt($n) 0.3
        via2_at $x $yt($n)
        set xlo($n) [expr {min($xlo($n), $x)}]
        set xhi($n) [expr {max($xhi($n), $x)}]
    }
    foreach n $chan_nets($c) {
        if {[info exists spine($n)]} {
            set xlo($n) $spine($n)
            via3_at $spine($n) $yt($n)
            spine_reach $n $yt($n)
        }
        hwire m3 $yt($n) [expr {$xlo($n) - 0.21}] [expr {$xhi($n) + 0.21}] 0.4
    }
}

proc spine_reach {n y} {
    global spine_lo spine_hi
    if {![info exists spine_lo($n)]} {set spine_lo($n) $y; set spine_hi($n) $y}
    set spine_lo($n) [expr {min($spine_lo($n), $y)}]
    set spine_hi($n) [expr {max($spine_hi($n), $y)}]
}

# ----------------------------------------------------------------------------
# The cell
# ----------------------------------------------------------------------------

proc draw_gate_ref {} {
    global rows mims ports chan_nets spine spines taps x0 track_pitch
    global spine_lo spine_hi res_xend
    set taps {}
    plan_nets
    cellname create gate_ref
    load gate_ref

    # resistor row between its two channels
    set hb [expr {[llength $chan_nets(rb)] * $track_pitch + 1.0}]
    set ytop [place_res_row [expr {$hb + 0.2}]]
    set ychan(rb) 0.0
    set ychan(r) $ytop
    set ybase [expr {$ytop + [llength $chan_nets(r)] * $track_pitch + 1.0}]
    set k 0
    foreach spec $rows {
        set ytop [place_row $k $spec $ybase]
        set ychan($k) $ytop
        set ybase [expr {$ytop + [llength $chan_nets($k)] * $track_pitch + 1.0}]
        incr k
    }
    # channels
    draw_channel rb $ychan(rb) down
    draw_channel r $ychan(r) up
    for {set k 0} {$k < [llength $rows]} {incr k} {
        draw_channel $k $ychan($k) up
    }
    # tap strips to their spines
    foreach t $taps {
        lassign $t n y xa
        set xs $spine($n)
        hwire m1 $y [expr {$xs - 0.3}] $xa 0.29
        vstack $xs $y 1 4
        spine_reach $n $y
    }

    # MIMs stacked beside the resistor row, under its top channel, so that
    # no wire to one passes under the other
    set xc [expr {$res_xend + 3.0 + 15.93}]
    set ym [expr {$ychan(rb) + $hb + 2.0 + 15.2}]
    foreach m $mims {
        lassign $m inst top bot
        # cap_mim_m3_1 30 x 30: bottom plate metal 3 from -15.93 to 15.93
        # (x) and -15.2 to 15.2 (y) about its origin, top plate (metal 4)
        # from -15.535 to 14.075 (x)
        device $inst sky130_fd_pr__cap_mim_m3_1 $xc $ym w 30 l 30
        # bottom plate: metal 3 from its spine straight into the plate
        set yb [expr {$ym - 10.0}]
        hwire m3 $yb $spine($bot) [expr {$xc - 15.0}] 0.6
        via3_at $spine($bot) $yb
        spine_reach $bot $yb
        # top plate: metal 3 from its spine to 1.6 um short of the bottom
        # plate (capm.2b, capm.11), via3, metal 4 into the top plate
        set yt [expr {$ym + 10.0}]
        set xv [expr {$xc - 15.93 - 1.6}]
        hwire m3 $yt $spine($top) $xv 0.4
        via3_at $spine($top) $yt
        spine_reach $top $yt
        via3_at $xv $yt
        hwire m4 $yt $xv [expr {$xc - 14.0}] 0.6
        set ym [expr {$ym + 30.4 + 4.0}]
    }

    # spines
    foreach n $spines {
        if {![info exists spine_lo($n)]} {
            set spine_lo($n) 0.0; set spine_hi($n) 1.0
        }
        vwire m4 $spine($n) [expr {$spine_lo($n) - 0.3}] [expr {$spine_hi($n) + 0.3}] 0.4
    }
    # ports on their spines, in the order of cells/gate_ref.spice
    set i 1
    foreach n $ports {
        port_label_at $n m4 $spine($n) $spine_lo($n) $i
        incr i
    }
}

draw_gate_ref
load gate_ref
select top cell
gds write gate_ref.gds
puts "gate_ref: wrote [pwd]/gate_ref.gds"
quit -noprompt
