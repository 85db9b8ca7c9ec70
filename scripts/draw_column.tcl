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
    if {$along eq "x"} { around m1 $x $y 0.15 0.105 } else { around m1 $x $y 0.105 0.15 }
    if {$along eq "x"} { around m2 $x $y 0.15 0.105 } else { around m2 $x $y 0.105 0.15 }
    around via1 $x $y 0.1 0.1
}
proc via2 {x y} {
    around m2 $x $y 0.105 0.15
    around m3 $x $y 0.105 0.15
    around via2 $x $y 0.1 0.1
}
proc stack {x y} { via1 $x $y y; via2 $x $y }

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

proc pin {name layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
    port make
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
    rect poly 0.19 $y_n 0.32 [expr {$y_p - 0.2}]

    # q: both nmos contacts and the pull-up's, up to the other half's gate
    set y_q [expr {$y_p + 0.40}]
    rect m1 0.38 [expr {$y_n - 0.08}] 0.98 [expr {$y_n + 0.08}]
    rect m1 0.66 $y_n 0.82 [expr {$y_q + 0.08}]
    rect m1 0.66 [expr {$y_q - 0.08}] 1.12 [expr {$y_q + 0.08}]
    poly_contact 0.99 $y_q
    rect poly 0.84 $y_q 1.14 [expr {$pitch - $y_p - 0.2}]

    # vssa and vdda to their rails, bl at its contact
    rect m1 -0.08 $y_n 0.08 $y_vssa1
    via1 0 $y_vssa1 y
    via1 0 $y_p y
    via1 $cell_x $y_n

    # wordline: access gate to a Metal3 line across the cell centre
    set y_wl_contact [expr {$y_n - 0.42}]
    poly_contact 1.105 $y_wl_contact
    rect m1 0.945 [expr {$y_wl_contact - 0.08}] 1.265 [expr {$y_wl_contact + 0.08}]
    rect poly 1.04 $y_wl_contact 1.17 $y_n
    rect m1 0.535 0.0 1.185 0.26
    rect m1 1.025 0.0 1.185 $y_wl_contact
    stack 0.68 0.15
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
    pin vssa m2 0.3 [lindex $y_vssa 0]
    pin vdda m2 0.3 [lindex $y_vdda 0]
    pin wl m3 0.68 [expr {$pitch / 2}]
}

# tap slice: substrate taps under both nmos rows, tied to vss on a Metal3 line
# like a wordline, and a well tap between the two pull-up rows
proc draw_tap {} {
    global cell_x pitch y_bl y_blb y_vssa y_vdda drawing
    set drawing column_tap
    load column_tap -silent
    set middle [expr {$cell_x / 2}]
    foreach {y_tap y_stack} [list $y_bl 0.15 $y_blb [expr {$pitch - 0.15}]] {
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
    pin vss m3 $middle [expr {$pitch / 2}]
    pin vdda m2 0.3 [lindex $y_vdda 0]
}

draw_bitcell
draw_tap
load bitcell
select top cell
writeall force
gds write column.gds
quit -noprompt
