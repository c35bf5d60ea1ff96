# ----------------------------------------------------------------------------
# lib.tcl    drawing helpers that every layout script sources
# ----------------------------------------------------------------------------
# Magic Tcl, sourced by layout/NAME.tcl after the kit's magicrc:
#   source [file join [file dirname [info script]] lib.tcl]
# Plain painting, vias, device placement from the kit's generators, tap and
# guard rings, and label and bounding-box lookups. No placement or routing
# of its own: each script places and wires its block by hand.
# Coordinates are in um on Magic's 5 nm grid.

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
    if {$l eq ""} {error "lib.tcl: cell $cell has no label $name"}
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

# ----------------------------------------------------------------------------
# Drawing in a block's own coordinates
# ----------------------------------------------------------------------------
# Every block is drawn in its own coordinates; org_x, org_y place it.
set org_x 0.0
set org_y 0.0

# paint one rectangle, corners in any order
proc orect {layer x1 y1 x2 y2} {
    global org_x org_y
    set xa [expr {min($x1,$x2)+$org_x}]; set xb [expr {max($x1,$x2)+$org_x}]
    set ya [expr {min($y1,$y2)+$org_y}]; set yb [expr {max($y1,$y2)+$org_y}]
    box [format %.3fum $xa] [format %.3fum $ya] [format %.3fum $xb] [format %.3fum $yb]
    paint $layer
}

# rectangle given by centre and size
proc crect {layer x y w h} {
    orect $layer [expr {$x-$w/2.0}] [expr {$y-$h/2.0}] [expr {$x+$w/2.0}] [expr {$y+$h/2.0}]
}

# vias centred on (x, y), with landing pads wide enough on both metals
proc mcon_at {x y} { crect li $x $y 0.33 0.33; crect m1 $x $y 0.33 0.33; crect mcon $x $y 0.17 0.17 }
proc via1_at {x y}   { crect m1 $x $y 0.40 0.40; crect m2 $x $y 0.40 0.40; crect via1 $x $y 0.26 0.26 }
proc via2_at {x y}   { crect m2 $x $y 0.42 0.42; crect m3 $x $y 0.42 0.42; crect via2 $x $y 0.28 0.28 }
proc via3_at {x y}   { crect m3 $x $y 0.46 0.46; crect m4 $x $y 0.46 0.46; crect via3 $x $y 0.32 0.32 }
proc via12_at {x y}  { via1_at $x $y; via2_at $x $y }

# horizontal and vertical wires: layer, fixed coordinate, from, to, width
proc hwire {layer y x1 x2 w} { orect $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}] }
proc vwire {layer x y1 y2 w} { orect $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2 }

# one device from the kit's generator, its centre at (x, y); a generated
# cell is made once per set of parameters and then only placed
proc device {inst dev x y args} {
    global devcells org_x org_y
    set x [expr {$x+$org_x}]; set y [expr {$y+$org_y}]
    set key "$dev $args"
    if {![info exists devcells($key)]} {
        set devcells($key) [magic::gencell_makecell sky130::$dev {*}$args]
    }
    box 0 0 0 0
    set i [getcell $devcells($key) child 0 0 parent [format %.3fum $x] [format %.3fum $y]]
    select cell $i
    identify $inst
    select clear
}

# tap ring around the box (x1 y1)-(x2 y2): tap diffusion 0.41 wide, contacts
# on all four sides (stopped short of the corners), local interconnect and
# metal 1 all round. kind p: psd/psc on the substrate; kind n: nsd/nsc in an
# n-well that the caller paints.
proc guard_ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set td psd; set tc psc} else {set td nsd; set tc nsc}
    set t 0.41
    set X1 [expr {$x1-$t}]; set Y1 [expr {$y1-$t}]
    set X2 [expr {$x2+$t}]; set Y2 [expr {$y2+$t}]
    foreach lay [list $td li m1] {
        orect $lay $X1 $Y1 $X2 $y1
        orect $lay $X1 $y2 $X2 $Y2
        orect $lay $X1 $Y1 $x1 $Y2
        orect $lay $x2 $Y1 $X2 $Y2
    }
    set h [expr {$t/2.0}]
    # contacts and mcons along each side, 0.6 short of the corners
    set c 0.6
    foreach {xa ya xb yb} [list \
            [expr {$X1+$c}] [expr {$Y1+0.12}] [expr {$X2-$c}] [expr {$Y1+0.29}] \
            [expr {$X1+$c}] [expr {$Y2-0.29}] [expr {$X2-$c}] [expr {$Y2-0.12}] \
            [expr {$X1+0.12}] [expr {$Y1+$c}] [expr {$X1+0.29}] [expr {$Y2-$c}] \
            [expr {$X2-0.29}] [expr {$Y1+$c}] [expr {$X2-0.12}] [expr {$Y2-$c}]] {
        orect $tc $xa $ya $xb $yb
        orect mcon $xa $ya $xb $yb
    }
}

# ----------------------------------------------------------------------------
# Port label in the top cell: a 0.6 um square of $layer centred on (x, y),
# in the block's own coordinates, labelled $name and made port $index (the
# position of $name in the cell's .subckt line)
# ----------------------------------------------------------------------------
proc port_label_at {name layer x y index} {
    global org_x org_y
    crect $layer $x $y 0.6 0.6
    set X [expr {$x+$org_x}]; set Y [expr {$y+$org_y}]
    box [format %.3fum $X] [format %.3fum $Y] [format %.3fum $X] [format %.3fum $Y]
    label $name c $layer
    port make $index
    box 0 0 0 0
}
