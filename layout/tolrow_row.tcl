# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tolrow_row.tcl

file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag *.gds *.ext] { file delete $old }
drc off

# coordinates in um
proc place {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
}

proc rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

proc label_on {name layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

# contact of size 0.17 centred at (x, y), cut layer painted over the area
proc cut {type x y {w 0.17} {h 0.17}} {
    rect $type [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    if {$type in {ndc pdc nsc psc pc}} {
        rect li [expr {$x - $w / 2}] [expr {$y - $h / 2 - 0.08}] [expr {$x + $w / 2}] [expr {$y + $h / 2 + 0.08}]
    }
}

# column of diffusion contacts, local interconnect over it
proc column {type x y1 y2} {
    rect $type [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
}

# via1 drawn with its own metal surround
proc via {x y} {
    cut via $x $y 0.26 0.26
}

proc check {cell} {
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    puts "drc $cell: $count"
    if {$count > 0} {
        foreach {why boxes} [drc listall why] {
            set first [lindex $boxes 0]
            set um {}
            foreach value $first { lappend um [expr {$value * 0.005}] }
            puts "  $why ([llength $boxes]x) at $um"
        }
    }
}

# bitcell, 3.78 x 5.25 um
# left edge shares VDD and VL2, right edge VDD, VL1 and VSS, top edge the WBL contact
set width 3.78
set height 5.25

proc bitcell {} {
    global width height
    set w $width
    set h $height
    load tolrow_bitcell

    # wells
    rect nwell -0.305 0 [expr {$w + 0.305}] 1.20

    # pmos band: VDD | P12 | B, tap, A | P11 | VDD
    rect pdiff -0.125 0.50 1.405 0.92
    rect pdiff 2.875 0.50 [expr {$w + 0.125}] 0.92
    rect nsubdiff 1.80 0.50 2.21 0.92
    rect poly 0.14 0.37 1.14 1.05
    # P11 at L = 0.3 um, centred between its contacts
    rect poly 3.24 0.37 3.54 1.05
    cut pdc 0 0.71
    cut pdc 1.28 0.71
    cut nsc 2.005 0.71
    cut pdc 3.00 0.71
    cut pdc $w 0.71

    # nmos band: VL2 | M12 | B, WBL | M13 | A | M11 | VL1
    rect ndiff -0.125 1.70 0.555 4.70
    rect ndiff 0.885 1.70 1.565 4.70
    rect ndiff 1.565 1.70 [expr {$w + 0.125}] 2.12
    rect ndiff 0.825 4.70 1.075 5.395
    rect poly 0.14 1.05 0.29 4.83
    rect poly 1.15 1.57 1.30 5.14
    rect poly 1.64 1.57 3.64 2.25
    rect poly 3.14 1.05 3.64 1.57
    column ndc 0 1.76 4.64
    column ndc 0.43 1.76 4.64
    column ndc 1.01 1.84 4.64
    column ndc 1.44 1.76 4.17
    cut ndc 0.95 $h
    cut ndc $w 1.91

    # read stack: RBL | M14 | RS | M15 | VSS, substrate tap above
    rect ndiff 2.805 2.59 [expr {$w + 0.125}] 3.01
    rect psubdiff [expr {$w - 0.125}] 4.095 [expr {$w + 0.125}] 4.505
    rect poly 3.43 2.25 3.58 3.14
    rect poly 3.07 2.46 3.22 3.42
    cut ndc 2.93 2.80
    cut ndc $w 2.80
    cut psc $w 4.30

    # gate contacts: A on M12 and P12, B on M11, RWL on M14, WWL on M13
    rect poly 0.14 1.29 0.94 1.56
    cut pc 0.775 1.425
    rect poly 1.75 2.25 2.02 2.56
    cut pc 1.885 2.395
    rect poly 3.01 3.42 3.28 3.75
    cut pc 3.145 3.585
    rect poly 1.25 4.81 1.52 5.14
    cut pc 1.385 4.975

    # local interconnect
    rect li -0.085 0.0 0.085 0.795
    rect li [expr {$w - 0.085}] 0.0 [expr {$w + 0.085}] 0.795
    rect li 1.92 0.0 2.09 0.795
    rect li 0.345 0.92 0.515 4.64
    rect li 0.345 0.92 1.365 1.09
    rect li 1.195 0.625 1.365 1.09
    rect li 0.69 1.34 3.085 1.51
    rect li 0.69 1.26 0.86 1.59
    rect li 1.355 1.34 1.525 4.25
    rect li 2.915 0.625 3.085 1.51
    rect li 0.925 1.76 1.095 5.335
    rect li [expr {$w - 0.085}] 1.79 [expr {$w + 0.085}] 1.995
    rect li [expr {$w - 0.085}] 2.715 [expr {$w + 0.085}] 4.30
    rect li 3.06 3.42 3.23 3.75
    rect li 1.30 4.53 1.47 5.14

    # metal1 rails along the row, B strap, bitline pads
    set x0 -0.145
    set x1 [expr {$w + 0.145}]
    rect m1 $x0 0.0 $x1 0.30
    rect m1 $x0 1.76 $x1 1.99
    rect m1 0.285 2.28 2.03 2.51
    rect m1 2.77 2.655 3.09 2.945
    rect m1 $x0 3.10 $x1 3.33
    rect m1 $x0 3.47 $x1 3.70
    rect m1 $x0 3.84 $x1 4.07
    rect m1 $x0 4.50 $x1 4.73
    rect m1 0.85 4.885 1.17 5.145
    foreach x [list 0 2.005 $w] { cut mcon $x 0.15 }
    cut mcon $w 1.875
    cut mcon 0.43 2.395
    cut mcon 1.885 2.395
    cut mcon 2.93 2.80
    cut mcon $w 3.215
    cut mcon 3.145 3.585
    cut mcon 0 3.955
    cut mcon 1.385 4.615
    cut mcon 1.01 5.015

    # bitlines across the row
    rect m2 0.88 0 1.14 $h
    rect m2 2.80 0 3.06 $h
    via 1.01 5.015
    via 2.93 2.80

    label_on WBL m2 0.88 0 1.14 $h
    label_on WWL m1 $x0 4.50 $x1 4.73
    label_on RBL m2 2.80 0 3.06 $h
    label_on RWL m1 $x0 3.47 $x1 3.70
    label_on VL1 m1 $x0 1.76 $x1 1.99
    label_on VL2 m1 $x0 3.84 $x1 4.07
    label_on VDD m1 $x0 0.0 $x1 0.30
    label_on VSS m1 $x0 3.10 $x1 3.33
    check tolrow_bitcell
    save tolrow_bitcell
}

# foot controller, 5.25 um high, rails at the bitcell's heights
# logic as a gate array: P row below, N row above, one poly column for each input pair
proc gate_column {x lp ln ytop} {
    rect poly $x 0.32 [expr {$x + $lp}] 1.60
    rect poly $x 1.60 [expr {$x + $ln}] $ytop
    set centre [expr {$x + $ln / 2}]
    rect poly [expr {$centre - 0.135}] [expr {$ytop - 0.33}] [expr {$centre + 0.135}] $ytop
    cut pc $centre [expr {$ytop - 0.165}]
    return $centre
}

proc nmos_gate {x l y1 y2} {
    rect poly $x [expr {$y1 - 0.13}] [expr {$x + $l}] $y2
    set centre [expr {$x + $l / 2}]
    rect poly [expr {$centre - 0.135}] [expr {$y2 - 0.33}] [expr {$centre + 0.135}] $y2
    cut pc $centre [expr {$y2 - 0.165}]
    return $centre
}

# vertical local interconnect from y1 to a metal1 track at y
proc drop {x y1 y} {
    if {$y1 < $y} {
        rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] [expr {$y + 0.115}]
    } else {
        rect li [expr {$x - 0.085}] [expr {$y - 0.115}] [expr {$x + 0.085}] $y1
    }
    cut mcon $x $y
}

proc track {y x1 x2} {
    rect m1 [expr {$x1 - 0.145}] [expr {$y - 0.115}] [expr {$x2 + 0.145}] [expr {$y + 0.115}]
}

proc foot {} {
    global height
    load tolrow_foot
    set vdd 0.15
    set vl1 1.875
    set vss 3.215
    set t1 3.585
    set vl2 3.955
    set t3 4.325
    set t4 4.695
    set t5 5.065

    # wells and taps
    rect nwell -0.80 0 0 1.20
    rect nwell -0.18 0 7.48 1.47
    rect nsubdiff 6.89 0.45 7.30 0.87
    cut nsc 7.095 0.66
    drop 7.095 0.66 $vdd
    rect psubdiff 16.04 1.85 16.45 2.26
    cut psc 16.245 2.055
    drop 16.245 2.055 $vss

    # P row: SELB | P1 | VDD, VDD | P3 | X1 | P4 | G1, VDD | P5 | X2 | P6 | GW, VDD | P2 | SBYB
    rect pdiff 0 0.45 0.96 0.87
    rect pdiff 1.23 0.45 3.0 1.29
    rect pdiff 3.27 0.45 5.04 1.29
    rect pdiff 5.31 0.45 6.62 0.87
    cut pdc 0.835 0.66
    column pdc 1.355 0.51 1.23
    column pdc 2.875 0.51 1.23
    column pdc 3.395 0.51 1.23
    column pdc 4.915 0.51 1.23
    cut pdc 5.435 0.66
    foreach x {0.835 1.355 3.395 5.435} { drop $x 0.66 $vdd }

    # N row: SELB | N1 | VSS | N3 | G1 | N4 | VSS | N5 | GW | N6 | VSS | N2 | SBYB
    rect ndiff 0 1.85 6.62 2.27
    foreach x {0.125 1.095 2.065 3.135 4.105 5.175 6.495} { cut ndc $x 2.06 }

    # inputs SEL, SEL, SBY, G1, SELB, SBY
    set sel1 [gate_column 0.405 0.15 0.15 2.71]
    set sel2 [gate_column 1.635 0.15 0.15 2.71]
    set sby1 [gate_column 2.345 0.25 0.15 2.71]
    set g1 [gate_column 3.675 0.15 0.15 2.71]
    set selb [gate_column 4.385 0.25 0.15 2.71]
    set sby2 [gate_column 5.715 0.50 0.15 2.71]

    # outputs joined across the rows, G1 and GW below the P row
    rect pdc 0.04 0.575 0.21 0.745
    rect li 0.04 0.495 0.21 0.825
    rect pdc 6.41 0.575 6.58 0.745
    rect li 6.41 0.495 6.58 0.825
    rect li 1.98 0.05 2.96 0.22
    rect li 2.79 0.05 2.96 1.31
    rect li 4.02 0.05 5.0 0.22
    rect li 4.83 0.05 5.0 1.31
    drop 0.125 0.50 $t3
    drop 6.495 0.50 $t3
    drop 2.065 0.05 $t5
    drop 4.105 0.05 $t1
    foreach x {1.095 3.135 5.175} { drop $x 2.06 $vss }
    foreach x [list $sel1 $sel2] { drop $x 2.54 $t1 }
    foreach x [list $sby1 $sby2] { drop $x 2.54 $t4 }
    drop $g1 2.54 $t5
    drop $selb 2.54 $t3

    # switches: VSS | MG1 | VL1 | MW | VLW
    rect ndiff 6.95 1.85 8.62 2.69
    column ndc 7.075 1.91 2.63
    column ndc 7.785 1.91 2.63
    column ndc 8.495 1.91 2.63
    set mg1 [nmos_gate 7.355 0.15 1.85 3.13]
    set mw [nmos_gate 8.065 0.15 1.85 3.13]
    drop 7.075 2.27 $vss
    drop 7.785 2.27 $vl1
    drop 8.495 2.27 $t5
    drop $mg1 2.96 $t5
    drop $mw 2.96 $t1

    # VSS | MD | VL1 | MJ | VL2, the diode gate on VL1
    rect ndiff 8.89 1.85 12.41 2.27
    foreach x {9.015 11.575 12.285} { cut ndc $x 2.06 }
    rect poly 9.295 1.72 11.295 2.40
    rect poly 10.965 2.38 11.235 2.71
    cut pc 11.10 2.545
    rect li 11.015 2.46 11.66 2.63
    drop 9.015 2.06 $vss
    drop 11.575 2.06 $vl1
    rect li 11.49 2.06 11.66 2.63
    drop 12.285 2.06 $vl2
    set mj [nmos_gate 11.855 0.15 1.85 2.71]
    drop $mj 2.54 $t4

    # MG2 in four fingers: VL2 | VSS | VL2 | VSS | VL2
    rect ndiff 12.68 1.85 15.77 2.85
    set mg2 {}
    foreach x {12.805 13.515 14.225 14.935 15.645} { column ndc $x 1.91 2.79 }
    foreach x {13.085 13.795 14.505 15.215} {
        set centre [nmos_gate $x 0.15 1.85 3.29]
        drop $centre 3.12 $t3
        lappend mg2 $centre
    }
    foreach x {12.805 14.225 15.645} { drop $x 2.79 $vl2 }
    foreach x {13.515 14.935} { drop $x 2.79 $vss }

    # metal1 tracks
    foreach y [list $vdd $vl1 $vss $vl2] { track $y -0.655 16.245 }
    rect m1 -0.80 0 16.39 0.30
    track $t1 $sel1 $sel2
    track $t1 4.105 $mw
    track $t3 0.125 $selb
    track $t3 6.495 [lindex $mg2 end]
    track $t4 $sby1 $mj
    track $t5 2.065 $mg1
    track $t5 8.495 8.80

    label_on SEL m1 0.335 3.47 1.855 3.70
    label_on SBY m1 2.275 4.58 12.075 4.81
    label_on VLW m1 8.35 4.95 8.945 5.18
    label_on VL1 m1 -0.80 1.76 16.39 1.99
    label_on VL2 m1 -0.80 3.84 16.39 4.07
    label_on VDD m1 -0.80 0 16.39 0.30
    label_on VSS m1 -0.80 3.10 16.39 3.33
    check tolrow_foot
    save tolrow_foot
}

# row: even bits as drawn, odd bits mirrored, foot at the end
proc row {} {
    global width height
    load tolrow_row
    # getcell aligns the lower left corners; the nwell sets the bitcell's, 0.305 um out on both sides
    for {set bit 0} {$bit < 16} {incr bit} {
        set x [expr {$bit * $width - 0.305}]
        place $x 0 $x 0
        if {$bit % 2} {
            getcell tolrow_bitcell h
        } else {
            getcell tolrow_bitcell
        }
    }
    set end [expr {16 * $width}]
    place $end 0 $end 0
    getcell tolrow_foot

    # ports on the bitlines, the row's own rails and the foot's inputs
    for {set bit 0} {$bit < 16} {incr bit} {
        set x [expr {$bit * $width}]
        foreach {name left right} {WBL 0.88 1.14 RBL 2.80 3.06} {
            if {$bit % 2} {
                set x1 [expr {$x + $width - $right}]
            } else {
                set x1 [expr {$x + $left}]
            }
            set x2 [expr {$x1 + $right - $left}]
            rect m2 $x1 0 $x2 $height
            label_on $name$bit m2 $x1 0 $x2 $height
        }
    }
    foreach {name y1 y2} {WWL 4.50 4.73 RWL 3.47 3.70 VDD 0 0.30 VSS 3.10 3.33} {
        rect m1 0 $y1 $end $y2
        label_on $name m1 0 $y1 $end $y2
    }
    set foot [expr {$end + 0.8}]
    foreach {name x1 y1 x2 y2} {SEL 0.335 3.47 1.855 3.70 SBY 2.275 4.58 12.075 4.81 VLW 8.35 4.95 8.945 5.18} {
        rect m1 [expr {$foot + $x1}] $y1 [expr {$foot + $x2}] $y2
        label_on $name m1 [expr {$foot + $x1}] $y1 [expr {$foot + $x2}] $y2
    }
    check tolrow_row
    save tolrow_row
}

bitcell
foot
row
gds write tolrow_row
quit -noprompt
