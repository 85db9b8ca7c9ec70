# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/draw_column.tcl
#
# The column lies along x: bl and blb run on Metal2 from the cells through the
# precharge to the sense amplifier, and the wordlines and control lines cross it
# on Metal3. Every block is as high as a bitcell (the column pitch).

# start empty: load would read a previous run's cells back from disk
file delete -force build/column
file mkdir build/column
cd build/column

# bitcell size and rows
set cell_x 1.36
set pitch 4.62
set y_bl 0.70
set y_blb 3.92
set y_vssa {1.22 3.40}
set y_vdda {1.72 2.90}
# periphery rails
set y_vss {1.19 3.43}
set y_vddp 2.31

# drawing helpers; inside the bitcell half a cell is drawn twice, the second
# time turned by 180 degrees about the cell centre
set turned 0
proc snap {value} { format %.3f [expr {round($value * 200.0) / 200.0}] }
proc at {x y} {
    global turned cell_x pitch
    if {$turned} { return [list [expr {$cell_x - $x}] [expr {$pitch - $y}]] }
    return [list $x $y]
}
proc rect {layer x1 y1 x2 y2} {
    lassign [at $x1 $y1] a b
    lassign [at $x2 $y2] c d
    box values [snap [expr {min($a, $c)}]] [snap [expr {min($b, $d)}]] [snap [expr {max($a, $c)}]] [snap [expr {max($b, $d)}]]
    paint $layer
}
proc around {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# contacts and vias with their pads; a pad's long side is along x unless told
proc poly_contact {x y} {
    around poly $x $y 0.15 0.15
    around pc $x $y 0.08 0.08
}
proc via1 {x y {along x}} {
    # pads of 0.096 um2 meet the metal area rules on their own
    if {$along eq "x"} { around m1 $x $y 0.16 0.15 } else { around m1 $x $y 0.15 0.16 }
    if {$along eq "x"} { around m2 $x $y 0.16 0.105 } else { around m2 $x $y 0.105 0.16 }
    around via1 $x $y 0.1 0.1
}
proc via2 {x y} {
    around m2 $x $y 0.15 0.105
    around m3 $x $y 0.105 0.15
    around via2 $x $y 0.1 0.1
}
proc via3 {x y} {
    around m3 $x $y 0.105 0.15
    around m4 $x $y 0.105 0.15
    around via3 $x $y 0.1 0.1
}
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    around m2 $x $y 0.19 0.19
}

# kit generator devices, one cell for each size, placed by the centre of their
# gate; nf 1 devices are symmetric, so a turned one is the same cell
proc device {type w l x y {options {}}} {
    global kinds drawing
    set key "$type $w $l $options"
    if {![info exists kinds($key)]} {
        load scratch -silent
        box values 0 0 0 0
        set instance k[array size kinds]
        magic::gencell sg13g2::sg13_lv_$type $instance w $w l $l nf 1 m 1 guard 0 topc 0 botc 0 \
            viasrc 0 viadrn 0 viagate 0 full_metal 0 doports 0 {*}$options
        set def [instance list celldef $instance]
        load $def -silent
        select top cell
        set kinds($key) [list $def [box values]]
        load $drawing -silent
    }
    lassign $kinds($key) def bbox
    lassign [at $x $y] cx cy
    set half_x [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.5}]
    set half_y [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.5}]
    box values [snap [expr {$cx - $half_x}]] [snap [expr {$cy - $half_y}]] [snap [expr {$cx - $half_x}]] [snap [expr {$cy - $half_y}]]
    getcell $def
}

# substrate and well taps
proc tap {kind x y} {
    if {$kind eq "ptap"} {
        # pSD.k asks 0.25 um2 of pSD, which grows 0.03 um around the tap
        around psd $x $y 0.22 0.28
        around psc $x $y 0.08 0.08
    } else {
        around nsd $x $y 0.18 0.28
        around nsc $x $y 0.08 0.08
    }
    around m1 $x $y 0.13 0.15
}

# a pin carries a piece of its own metal, so the label stays on a drawn shape
# of the cell that holds it
proc pin {name layer x y} {
    around $layer $x $y 0.1 0.1
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
    port make
}
proc pins_of {cell} {
    load $cell -silent
    select top cell
    select area
    set found {}
    foreach text [setlabel text] place [setlabel box] { dict set found $text [lrange $place 0 1] }
    select clear
    return $found
}

# Device sizes are those of netlist/bitcell.spice, precharge_write.spice and
# sense_amp.spice, where each one's reason is given, and LVS holds the two equal.
# Only the sense amplifier's dummies are added here, each the size of the device
# it flanks.

# bitcell
# Rows from the bottom: bl and the q side's nmos (pull-down and access), the q
# side's pull-up, the qb side's pull-up, and the qb side's nmos with blb. The
# qb half is the q half turned about the cell centre, and the cell is mirrored
# with its neighbours so that the bitline, vssa and vdda contacts on its edges
# are shared.
proc half_cell {} {
    global y_bl y_vssa y_vdda cell_x pitch
    lassign $y_vssa y_vssa1
    lassign $y_vdda y_vdda1
    set y_n $y_bl
    set y_p $y_vdda1

    # pull-down (vssa at x 0, q at 0.51) and access (q at 0.85, bl at the edge)
    device nmos 0.5 0.13 0.255 $y_n
    device nmos 0.3 0.13 1.105 $y_n
    # the two q contacts share one diffusion, narrowed to the access width
    rect ndiff 0.60 [expr {$y_n - 0.15}] 0.76 [expr {$y_n + 0.15}]
    # pull-up (vdda at x 0, q at 0.74)
    device pmos 0.15 0.3 0.37 $y_p
    rect poly 0.19 $y_n 0.32 [expr {$y_p - 0.28}]
    rect poly 0.19 [expr {$y_p - 0.41}] 0.52 [expr {$y_p - 0.28}]
    rect poly 0.22 [expr {$y_p - 0.28}] 0.52 [expr {$y_p - 0.2}]

    # q: both nmos contacts and the pull-up's, up to the other half's gate
    set y_q [expr {$y_p + 0.40}]
    rect m1 0.38 [expr {$y_n - 0.18}] 0.98 [expr {$y_n + 0.18}]
    rect m1 0.66 $y_n 0.82 [expr {$y_q + 0.08}]
    rect m1 0.66 [expr {$y_q - 0.08}] 1.12 [expr {$y_q + 0.08}]
    poly_contact 0.99 $y_q
    rect poly 0.84 $y_q 1.14 [expr {$pitch - $y_p - 0.2}]

    # vssa and vdda to their rails, bl at its contact
    rect m1 -0.15 [expr {$y_n - 0.18}] 0.15 [expr {$y_vssa1 + 0.15}]
    via1 0 $y_vssa1
    via1 0 $y_p y
    via1 $cell_x $y_n

    # wordline: access gate to a Metal3 line across the cell centre
    set y_wl_contact [expr {$y_n - 0.44}]
    poly_contact 1.105 $y_wl_contact
    rect poly 1.04 $y_wl_contact 1.17 $y_n
    rect m1 0.52 0.0 1.265 [expr {$y_wl_contact + 0.08}]
    stack 0.68 0.19
}

proc draw_bitcell {} {
    global turned cell_x pitch y_bl y_blb y_vssa y_vdda drawing
    set drawing bitcell
    load bitcell -silent
    set turned 0
    half_cell
    set turned 1
    half_cell
    set turned 0

    # nwell over both pull-ups, rails and wordline across the cell
    rect nwell 0 [expr {[lindex $y_vdda 0] - 0.46}] $cell_x [expr {[lindex $y_vdda 1] + 0.46}]
    foreach y [list $y_bl $y_blb] { rect m2 0 [expr {$y - 0.105}] $cell_x [expr {$y + 0.105}] }
    foreach y $y_vssa { rect m2 0 [expr {$y - 0.105}] $cell_x [expr {$y + 0.105}] }
    foreach y $y_vdda { rect m2 0 [expr {$y - 0.15}] $cell_x [expr {$y + 0.15}] }
    rect m3 0.575 0 0.785 $pitch

    pin bl m2 0.3 $y_bl
    pin blb m2 0.3 $y_blb
    foreach y $y_vssa { pin vssa m2 0.3 $y }
    foreach y $y_vdda { pin vdda m2 0.3 $y }
    pin wl m3 0.68 [expr {$pitch / 2}]
}

# tap slice: substrate taps under both nmos rows, tied to vss on a Metal3 line
# like a wordline, and a well tap between the two pull-up rows
proc draw_tap {} {
    global cell_x pitch y_bl y_blb y_vssa y_vdda drawing
    set drawing column_tap
    load column_tap -silent
    set middle [expr {$cell_x / 2}]
    foreach {y_tap y_stack} [list $y_bl 0.19 $y_blb [expr {$pitch - 0.19}]] {
        tap ptap $middle $y_tap
        rect m1 [expr {$middle - 0.13}] [expr {min($y_tap, $y_stack)}] [expr {$middle + 0.13}] [expr {max($y_tap, $y_stack)}]
        stack $middle $y_stack
    }
    tap ntap $middle [expr {$pitch / 2}]
    rect m1 [expr {$middle - 0.105}] [lindex $y_vdda 0] [expr {$middle + 0.105}] [lindex $y_vdda 1]
    foreach y $y_vdda { via1 $middle $y y }

    rect nwell 0 [expr {[lindex $y_vdda 0] - 0.46}] $cell_x [expr {[lindex $y_vdda 1] + 0.46}]
    foreach y [list $y_bl $y_blb] { rect m2 0 [expr {$y - 0.105}] $cell_x [expr {$y + 0.105}] }
    foreach y $y_vssa { rect m2 0 [expr {$y - 0.105}] $cell_x [expr {$y + 0.105}] }
    foreach y $y_vdda { rect m2 0 [expr {$y - 0.15}] $cell_x [expr {$y + 0.15}] }
    rect m3 [expr {$middle - 0.105}] 0 [expr {$middle + 0.105}] $pitch
    # vssa rails joined on metal3 beside the vss line
    set x_vssa [expr {$middle - 0.42}]
    rect m3 [expr {$x_vssa - 0.105}] [lindex $y_vssa 0] [expr {$x_vssa + 0.105}] [lindex $y_vssa 1]
    foreach y $y_vssa { via2 $x_vssa $y }
    pin vss m3 $middle [expr {$pitch / 2}]
    pin bl m2 0.3 $y_bl
    pin blb m2 0.3 $y_blb
    foreach y $y_vssa { pin vssa m2 0.3 $y }
    foreach y $y_vdda { pin vdda m2 0.3 $y }
}

# rails through a periphery block, bitlines up to bitline_end, and the ports'
# Metal3 lines across it
proc periphery_rails {width bitline_end lines} {
    global pitch y_bl y_blb y_vss y_vddp
    foreach y [list $y_bl $y_blb] { rect m2 0 [expr {$y - 0.105}] $bitline_end [expr {$y + 0.105}] }
    foreach y [concat $y_vss $y_vddp] { rect m2 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}] }
    foreach {name x} $lines {
        rect m3 [expr {$x - 0.105}] 0 [expr {$x + 0.105}] $pitch
        pin $name m3 $x [expr {$pitch / 2}]
    }
    pin bl m2 0.3 $y_bl
    pin blb m2 0.3 $y_blb
    pin vss m2 0.3 [lindex $y_vss 0]
    pin vddp m2 0.3 $y_vddp
}

# precharge and write driver
# The pmos share one well on the left and the write stacks stand on the right,
# with the din inverter between them on the centre line. The pre_n gate steps
# round the equaliser, which leaves the middle of the well for the inverter.
proc draw_precharge_write {} {
    global pitch y_bl y_blb y_vss y_vddp drawing
    set drawing precharge_write
    load precharge_write -silent
    set width 4.80

    # devices by gate centre
    foreach {type w x y} {
        pmos 1   1.33 0.97   pmos 1   1.33 3.65   pmos 0.5 0.82 2.31   pmos 0.6 1.84 2.31
        nmos 0.3 3.27 2.31   nmos 1.2 3.78 0.87   nmos 1.2 4.29 0.87
        nmos 1.2 3.78 3.75   nmos 1.2 4.29 3.75
    } { device $type $w 0.13 $x $y }

    # gates: pre_n round the equaliser, din along the top, din_n along the bottom
    foreach box {
        {0.755 1.60 1.395 1.90} {0.755 2.72 1.395 3.02}
        {1.775 2.72 3.845 3.02} {3.205 2.60 3.335 2.72}
        {2.465 1.60 3.845 1.80} {2.465 1.60 2.595 2.31} {4.225 1.65 4.355 2.97}
    } { rect poly {*}$box }
    poly_contact 2.53 2.31

    # control inputs up to Metal3, with Metal2 pads grown to the minimum area
    foreach {x y} {1.075 2.87 2.53 2.87 4.29 1.75} {
        poly_contact $x $y
        around m1 $x $y 0.15 0.15
        stack $x $y
        around m2 $x $y 0.21 0.18
    }

    # bl, blb, vddp, din_n and vss
    foreach box {
        {0.945 0.54 1.205 2.49} {0.435 2.13 0.695 3.92} {1.455 0.54 1.715 4.08}
        {1.585 3.57 2.125 3.73} {2.095 2.23 3.015 2.39} {3.395 0.34 3.655 4.28}
    } { rect m1 {*}$box }
    # the ptap sits a little low to keep clear of the well, and its Metal1 is
    # grown to the minimum area
    tap ntap 2.125 3.65
    tap ptap 2.68 1.16
    around m1 2.68 1.19 0.15 0.15
    foreach {x y} {
        1.075 0.70 1.075 3.92 0.565 3.92 1.585 2.31 2.68 1.19
        3.525 1.19 3.525 3.43 4.545 0.70 4.545 3.92
    } { via1 $x $y }

    # well, rails and control lines
    rect nwell 0.105 0.16 2.045 4.46
    rect nwell 2.045 1.70 2.555 4.46
    periphery_rails $width $width {pre_n 1.075 din 2.53 wen 4.29}
}

# sense amplifier
# The bl half is drawn below the centre line and mirrored above it for the blb
# half, and the two cross over in the gap after the pmos well. The set, reset,
# latch and output gates stand on the right in three rows, nmos below and
# above one pmos row that both share.
proc draw_sense_amp {} {
    global pitch y_bl y_blb y_vss y_vddp drawing
    set drawing sense_amp
    load sense_amp -silent
    set width 26.81

    # devices of both halves
    foreach {type w l x options} {
        pmos 1 0.13 1.255 {}   pmos 1 0.3 1.85 {}   pmos 1 0.3 2.53 {}   nmos 1 0.25 5.62 {nf 4}   nmos 1 0.25 8.65 {nf 4}
    } {
        device $type $w $l $x 0.97 $options
        device $type $w $l $x 3.65 $options
    }
    # tail and logic, by row and size
    foreach {type w l y options xs} {
        nmos 1 0.13 0.97 {nf 3} {10.675}
        nmos 1 0.13 0.89 {} {12.555 13.575 14.085}
        nmos 1 0.13 3.73 {} {15.775 16.795 17.305}
        nmos 0.8 0.13 0.99 {} {18.325 18.835 19.345}
        nmos 0.8 0.13 3.63 {} {19.855 20.365}
        nmos 0.3 0.13 1.24 {} {21.385}
        nmos 0.5 0.13 1.14 {} {22.405}
        nmos 0.3 0.13 1.24 {nf 4} {24.70}
        pmos 0.6 0.13 2.31 {} {12.555 15.775 18.325 18.835 19.345 19.855 20.365}
        pmos 0.4 0.13 2.31 {} {13.575 14.085 16.795 17.305}
        pmos 0.3 0.13 2.31 {} {21.385}
        pmos 0.5 0.13 2.31 {nf 2} {22.66}
        pmos 0.6 0.13 2.31 {nf 4} {24.70}
    } { foreach x $xs { device $type $w $l $x $y $options } }

    # lower half, drawn again mirrored: gates up to the cross-coupled straps,
    # vddp, sense, dummy and tail straps
    foreach {layer x1 y1 x2 y2} {
        poly 1.19 1.47 1.32 2.31   poly 1.70 1.47 2.00 2.21   poly 1.70 2.08 9.72 2.21   poly 4.55 1.54 6.69 1.88
        poly 7.58 1.47 7.83 2.21   poly 8.21 1.47 8.46 2.21   poly 8.84 1.47 9.09 2.21   poly 9.47 1.47 9.72 2.21
        m1 0.62 1.58 3.00 1.74   m1 2.06 1.40 2.32 1.74   m1 2.74 1.40 3.00 1.74   m1 2.40 1.58 2.66 1.86
        m1 1.38 0.12 1.64 0.54   m1 7.89 0.12 8.15 0.54   m1 9.15 0.12 9.41 0.54
        m1 4.23 1.04 6.38 1.34   m1 5.49 1.40 5.75 1.86
        m1 7.26 1.40 7.52 1.74   m1 8.52 1.40 8.78 1.74   m1 9.78 1.40 10.04 1.74   m1 7.26 1.58 10.04 1.74
    } {
        rect $layer $x1 $y1 $x2 $y2
        rect $layer $x1 [expr {$pitch - $y2}] $x2 [expr {$pitch - $y1}]
    }
    foreach {what x y} {poly_contact 2.53 1.73   poly_contact 5.62 1.73   via1 1.00 0.70   via1 5.62 1.19} {
        $what $x $y
        $what $x [expr {$pitch - $y}]
    }

    # dummy straps to vss, the lower one beside xmnlat
    foreach box {
        {6.12 1.04 7.01 1.34}
        {6.12 3.28 7.01 3.58}
    } { rect m1 {*}$box }

    # gates
    foreach box {
        {3.21 1.60 3.51 2.21} {3.81 2.41 4.11 3.02}
        {10.10 1.47 10.23 2.46} {10.61 1.47 10.74 2.46} {11.12 1.47 11.25 2.46} {10.10 2.16 11.25 2.46}
        {14.02 2.60 14.15 2.80} {17.24 1.85 17.37 2.00} {20.98 1.60 21.45 1.90} {22.34 2.72 22.98 3.02} {23.87 2.72 25.53 3.02}
    } { rect poly {*}$box }
    foreach {y1 y2 xs} {
        1.39 2.16 {12.555 13.575 14.085 18.325 18.835 19.345 21.385 22.405 23.935 24.445 24.955 25.465}
        2.46 3.23 {15.775 16.795 17.305 19.855 20.365}
    } { foreach x $xs { rect poly [expr {$x - 0.065}] $y1 [expr {$x + 0.065}] $y2 } }
    foreach {x y} {
        1.255 2.31 3.36 1.75 3.96 2.87 10.42 2.31
        12.395 1.75 13.415 1.75 14.085 2.87 15.615 2.87 16.635 2.87 17.305 1.75 18.325 0.37
        18.835 2.87 19.345 0.37 19.855 4.26 20.365 1.75 21.13 1.75 22.245 2.87 24.19 2.87
    } { poly_contact $x $y }

    # vss join, vddp, sae, sense, senseb, tail
    foreach box {
        {0.22 1.04 0.38 3.58} {0.62 1.58 0.88 3.04} {1.105 2.23 11.94 2.39}
        {1.38 0.12 11.94 0.28} {3.88 0.12 4.04 1.90} {1.38 4.34 15.18 4.50} {3.28 2.72 3.44 4.50}
        {9.78 1.58 11.06 1.74} {10.80 1.40 11.06 1.74}
    } { rect m1 {*}$box }
    # logic, net by net
    foreach box {
        {11.78 0.12 11.94 1.83} {11.78 1.67 12.475 1.83} {12.315 1.62 12.475 1.88}
        {12.68 1.32 12.94 2.08} {12.68 1.67 13.495 1.83} {13.335 1.62 13.495 1.88}
        {13.70 1.67 14.47 1.83} {13.70 1.67 13.96 2.18} {14.21 0.12 14.47 1.83} {14.21 0.12 18.455 0.28} {18.195 0.12 18.455 0.45}
        {11.78 2.23 11.94 2.95} {11.78 2.79 14.84 2.95} {14.68 1.67 14.84 2.95} {14.68 1.67 17.435 1.83}
        {15.02 2.79 15.18 4.50} {15.02 2.79 15.695 2.95} {15.535 2.74 15.695 3.00}
        {15.90 2.54 16.16 3.30} {15.90 2.79 16.715 2.95} {16.555 2.74 16.715 3.00}
        {16.92 2.79 17.69 2.95} {16.92 2.44 17.18 2.95} {17.43 2.79 17.69 4.50} {17.43 4.34 19.985 4.50} {19.725 4.18 19.985 4.50}
        {17.94 1.32 18.20 2.08} {18.96 1.67 19.22 2.08} {17.94 1.67 20.495 1.83}
        {18.705 2.79 22.325 2.95} {19.47 2.79 19.73 3.30} {19.98 2.54 20.24 2.95} {22.165 2.74 22.325 3.00}
        {19.215 0.12 21.77 0.28} {19.215 0.12 19.475 0.45} {21.51 0.12 21.77 2.39}
        {22.53 1.32 22.79 2.95} {22.53 2.79 24.32 2.95}
        {24.06 1.32 24.32 2.08} {25.08 1.32 25.34 2.08} {24.06 1.67 25.34 1.83}
    } { rect m1 {*}$box }

    # rails, taps and well
    foreach {x y} {
        0.30 1.19 0.30 3.43 10.42 1.19 11.44 1.19 12.30 1.19 13.32 1.19 19.60 1.19 21.13 1.19
        22.15 1.19 23.68 1.19 24.70 1.19 25.72 1.19 10.93 3.43 15.52 3.43 16.54 3.43 20.62 3.43
        0.75 2.31 12.30 2.31 13.32 2.31 14.34 2.31 15.52 2.31 16.54 2.31 17.56 2.31 18.58 2.31
        19.60 2.31 20.62 2.31 21.13 2.31 22.15 2.31 23.17 2.31 23.68 2.31 24.70 2.31 25.72 2.31 26.27 2.31
    } { via1 $x $y }
    tap ntap 0.75 2.31
    tap ptap 10.93 3.43
    tap ntap 26.27 2.31
    rect nwell 0.25 0.16 3.33 4.46
    rect nwell 11.84 1.70 26.69 2.92

    # crossover, tail and port lines
    foreach {x y} {3.36 1.75 3.36 2.87 3.96 1.75 3.96 2.87 8.65 1.75 8.65 2.87 11.86 2.87 21.13 1.75 24.70 1.75} { stack $x $y }
    foreach x {3.36 3.96 8.65} { rect m3 [expr {$x - 0.105}] 1.60 [expr {$x + 0.105}] 3.02 }
    periphery_rails $width 1.16 {sae 11.86 iso 21.13 q 24.70}
}

draw_bitcell
draw_tap
draw_precharge_write
draw_sense_amp

# column: taps at both ends and after every eight cells, each cell mirrored
# from its neighbour so the two share their edge contacts
proc place {cell x {orientation 0}} {
    box values [snap $x] 0 [snap $x] 0
    getcell $cell $orientation child 0 0
}
load column -silent
set taps {}
set x 0
for {set word 0} {$word < 16} {incr word} {
    if {$word % 8 == 0} {
        place column_tap $x
        lappend taps [expr {$x + $cell_x / 2}]
        set x [expr {$x + $cell_x}]
    }
    place bitcell [expr {$word % 2 ? $x + $cell_x : $x}] [expr {$word % 2 ? "h" : "0"}]
    identify xcell$word
    set x [expr {$x + $cell_x}]
}
place column_tap $x
lappend taps [expr {$x + $cell_x / 2}]
set x [expr {$x + $cell_x}]
set array_end $x

# periphery: precharge and write, then the sense amplifier; the gap keeps the
# array's nwell and rails clear of the periphery's
set periphery {}
foreach cell {precharge_write sense_amp} { if {[cellname list exists $cell] ne "0"} { lappend periphery $cell } }
set x [expr {$x + 0.7}]
foreach {y} [list $y_bl $y_blb] { rect m2 $array_end [expr {$y - 0.105}] $x [expr {$y + 0.105}] }
foreach cell $periphery {
    set labels [pins_of $cell]
    load column -silent
    place $cell $x
    identify x$cell
    dict for {name place} $labels {
        lassign $place px py
        if {$name in {pre_n wen din sae iso q}} { pin $name m3 [expr {$x + $px}] $py }
        if {$name eq "vddp"} { pin $name m2 [expr {$x + $px}] $py }
    }
    load $cell -silent
    select top cell
    set x [expr {$x + [lindex [box values] 2]}]
    load column -silent
}

# the taps' vss lines and the periphery's vss rail joined on Metal4
set y_strap [lindex $y_vss 0]
set x_strap [expr {$array_end + 1.0}]
foreach x_tap $taps { via3 $x_tap $y_strap }
via2 $x_strap $y_strap
via3 $x_strap $y_strap
around m3 $x_strap $y_strap 0.19 0.19
rect m4 [expr {[lindex $taps 0] - 0.15}] [expr {$y_strap - 0.15}] [expr {$x_strap + 0.15}] [expr {$y_strap + 0.15}]

# ports on the array
for {set word 0} {$word < 16} {incr word} {
    set x [expr {(($word / 8) + 1 + $word) * $cell_x + $cell_x / 2}]
    pin wl$word m3 $x [expr {$pitch / 2}]
}
pin vss m3 [expr {$cell_x / 2}] [expr {$pitch / 2}]
pin vdda m2 0.3 [lindex $y_vdda 0]
pin vssa m2 0.3 [lindex $y_vssa 0]

select top cell
writeall force
gds write column.gds
quit -noprompt
