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
set y_vssa {1.19 3.43}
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
    around m2 $x $y 0.105 0.15
    around m3 $x $y 0.105 0.15
    around via2 $x $y 0.1 0.1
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
    foreach text [setlabel text] place [setlabel box] layer [setlabel layer] {
        lappend found $text [lindex $place 0] [lindex $place 1] $layer
    }
    select clear
    return $found
}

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
    rect m1 -0.15 [expr {$y_n - 0.18}] 0.15 [expr {$y_vssa1 + 0.16}]
    via1 0 $y_vssa1 y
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
    foreach y [concat $y_vssa $y_vdda] { rect m2 0 [expr {$y - 0.15}] $cell_x [expr {$y + 0.15}] }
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
    foreach y [concat $y_vssa $y_vdda] { rect m2 0 [expr {$y - 0.15}] $cell_x [expr {$y + 0.15}] }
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
    foreach y [list $y_bl $y_blb] { rect m2 0 [expr {$y - 0.105}] $width [expr {$y + 0.105}] }
    foreach y [concat $y_vss $y_vddp] { rect m2 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}] }
    foreach {name x} {pre_n 1.075 din 2.53 wen 4.29} {
        rect m3 [expr {$x - 0.105}] 0 [expr {$x + 0.105}] $pitch
        pin $name m3 $x [expr {$pitch / 2}]
    }
    pin bl m2 0.3 $y_bl
    pin blb m2 0.3 $y_blb
    pin vss m2 0.3 [lindex $y_vss 0]
    pin vddp m2 0.3 $y_vddp
}

draw_bitcell
draw_tap
draw_precharge_write

# column: taps at both ends and after every eight cells, each cell mirrored
# from its neighbour so the two share their edge contacts
proc place {cell x {orientation 0}} {
    box values [snap $x] 0 [snap $x] 0
    getcell $cell $orientation child 0 0
}
load column -silent
set x 0
for {set word 0} {$word < 16} {incr word} {
    if {$word % 8 == 0} {
        place column_tap $x
        set x [expr {$x + $cell_x}]
    }
    place bitcell [expr {$word % 2 ? $x + $cell_x : $x}] [expr {$word % 2 ? "h" : "0"}]
    identify xcell$word
    set x [expr {$x + $cell_x}]
}
place column_tap $x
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
    foreach {name px py layer} $labels {
        if {$name in {pre_n wen din sae iso q vddp}} { pin $name $layer [expr {$x + $px}] $py }
    }
    load $cell -silent
    select top cell
    set x [expr {$x + [lindex [box values] 2]}]
    load column -silent
}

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
