# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/draw_column.tcl
#
# Devices stand in rows, with a channel of Metal2 tracks above each row for the
# gates and one below it for sources, drains and taps, one track per net.
# Metal1 stubs run straight from each terminal to its track, and vertical Metal3
# spines join a net's tracks across channels. bl, blb and the rails have fixed
# spines right of the devices, shared by every block, so they join from block to
# block and bl and blb run side by side with equal length.

# start empty: load would read a previous run's cells back from disk
file delete -force build/column
file mkdir build/column
cd build/column
random seed 1

set track_pitch 0.5
set spine_pitch 0.5
# through spines and their offsets
set through {bl 0 blb 2 vss 4 vssa 4.5 vdda 5 vddp 5.5}
# the bitline pair starts at the sense amplifier's isolation row, not at its foot
set trimmed(sense_amp) {bl blb}

# device rows, bottom row first
# entry: type w l left gate right (left is the generator's drain side); or ntap/ptap net
set block(bitcell) {
    {{ntap vdda} {pmos 0.15 0.3 q qb vdda} {pmos 0.15 0.3 vdda q qb} {ptap vss}
     {nmos 0.5 0.13 q qb vssa} {nmos 0.5 0.13 vssa q qb} {nmos 0.3 0.13 q wl bl} {nmos 0.3 0.13 blb wl qb}}
}
set ports(bitcell) {bl blb wl vdda vssa vss}

set block(precharge_write) {
    {{ptap vss} {nmos 1.2 0.13 vss din_n pull} {nmos 1.2 0.13 pull wen bl} {nmos 1.2 0.13 blb wen pullb}
     {nmos 1.2 0.13 pullb din vss} {nmos 0.3 0.13 din_n din vss}}
    {{ntap vddp} {pmos 1 0.13 vddp pre_n bl} {pmos 0.5 0.13 bl pre_n blb} {pmos 1 0.13 blb pre_n vddp}
     {pmos 0.6 0.13 din_n din vddp}}
}
set ports(precharge_write) {bl blb pre_n wen din vddp vss}

# the sense nodes' devices are mirrored about the row centre, with a dummy
# beside each half of the input pair and of the latch pmos
set block(sense_amp) {
    {{ptap vss} {nmos 0.8 0.13 held set_n h1} {nmos 0.8 0.13 h1 held_n vss} {nmos 0.8 0.13 held_n reset_n hn1}
     {nmos 0.8 0.13 hn1 held hn2} {nmos 0.8 0.13 hn2 iso_n vss} {nmos 0.5 0.13 held_b held vss}
     {nmos 1.2 0.13 q held_b vss}}
    {{ntap vddp} {pmos 0.6 0.13 held set_n vddp} {pmos 0.6 0.13 vddp held_n held} {pmos 0.6 0.13 held_n reset_n vddp}
     {pmos 0.6 0.13 vddp held held_n} {pmos 0.6 0.13 held_n iso_n vddp} {pmos 1 0.13 held_b held vddp}
     {pmos 2.4 0.13 q held_b vddp}}
    {{ptap vss} {nmos 1 0.13 vss lose rst1} {nmos 1 0.13 rst1 sae reset_n} {nmos 1 0.13 set_n sae set1}
     {nmos 1 0.13 set1 loseb vss} {nmos 0.3 0.13 iso_n iso vss}}
    {{ntap vddp} {pmos 0.4 0.13 vddp lose reset_n} {pmos 0.4 0.13 reset_n sae vddp} {pmos 0.4 0.13 vddp sae set_n}
     {pmos 0.4 0.13 set_n loseb vddp} {pmos 0.3 0.13 iso_n iso vddp}}
    {{ptap vss} {nmos 1 0.13 lose sense vss} {nmos 4 0.25 vss vss vss} {nmos 4 0.25 sense senseb tail}
     {nmos 4 0.25 tail sense senseb} {nmos 4 0.25 vss vss vss} {nmos 1 0.13 vss senseb loseb} {nmos 3 0.13 tail sae vss}}
    {{ntap vddp} {pmos 0.6 0.13 lose sense vddp} {pmos 1 0.3 vddp vddp vddp} {pmos 1 0.13 bl sae sense}
     {pmos 1 0.3 sense senseb vddp} {pmos 1 0.3 vddp sense senseb} {pmos 1 0.13 senseb sae blb}
     {pmos 1 0.3 vddp vddp vddp} {pmos 0.6 0.13 vddp senseb loseb}}
}
set ports(sense_amp) {bl blb sae iso q vddp vss}

# The device sizes above are those of netlist/bitcell.spice, precharge_write.spice
# and sense_amp.spice, where each one's reason is given, and LVS holds the two
# equal. Only the dummies are added here, each the size of the device it flanks.

proc snap {value} { format %.3f [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a pin is a short piece of the cell's own metal under the label, so Magic keeps
# the label on metal (a spine on Metal3, a track on Metal2)
proc pin {name x y layer} {
    if {$layer eq "m3"} {
        rect m3 [expr {$x - 0.11}] [expr {$y - 0.2}] [expr {$x + 0.11}] [expr {$y + 0.2}]
    } else {
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
    }
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
}

# generator cells, one for each size
proc device_kind {type w l} {
    global kinds
    set key "$type $w $l"
    if {[info exists kinds($key)]} { return $kinds($key) }
    load scratch -silent
    box values 0 0 0 0
    set instance k[array size kinds]
    magic::gencell sg13g2::sg13_lv_$type $instance w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 full_metal 1 doports 1
    set def [instance list celldef $instance]
    load $def -silent
    select top cell
    set bbox [box values]
    select area
    foreach text [setlabel text] place [setlabel box] { set terminal($text) [lrange $place 0 1] }
    select clear
    set kinds($key) [list $def $bbox $terminal(D) $terminal(G) $terminal(S)]
    return $kinds($key)
}

# the two halves of a differential pair take mirrored places in a channel,
# outermost the bitlines, so both halves see the same neighbours; a signal
# between them sits at the centre, with a free place ("-") if it needs one
set pairs {bl blb pull pullb lose loseb sense senseb q qb}
proc tracks_in_order {nets} {
    global pairs
    set outer {}
    set inner {}
    foreach {true false} $pairs {
        if {$true in $nets && $false in $nets} {
            lappend outer $true
            set inner [linsert $inner 0 $false]
        }
    }
    if {$outer eq ""} { return $nets }
    set rails {}
    set signals {}
    foreach net $nets {
        if {$net in $outer || $net in $inner} { continue }
        if {$net in {vss vssa vdda vddp}} { lappend rails $net } else { lappend signals $net }
    }
    set half [expr {([llength $rails] + 1) / 2}]
    set left [lrange $rails 0 [expr {$half - 1}]]
    set right [lrange $rails $half end]
    if {[llength $signals] > 0 && [llength $left] > [llength $right]} { lappend right - }
    return [concat $outer $left $signals $right $inner]
}

proc by_distance {middle a b} {
    set d [expr {abs($a - $middle) - abs($b - $middle)}]
    return [expr {$d < 0 ? -1 : $d > 0 ? 1 : 0}]
}

proc item_size {item} {
    set type [lindex $item 0]
    if {$type eq "ntap"} { return {pmos 0.98} }
    if {$type eq "ptap"} { return {nmos 0.84} }
    set bbox [lindex [device_kind {*}[lrange $item 0 2]] 1]
    return [list $type [expr {[lindex $bbox 2] - [lindex $bbox 0]}]]
}

# pmos boxes hold 0.31 um of nwell, which neighbouring pmos share
proc spacing {last kind} {
    if {$last eq ""} { return 0 }
    if {$last ne $kind} { return 0.6 }
    return [expr {$kind eq "pmos" ? -0.22 : 0.3}]
}

proc row_width {row} {
    set width 0
    set last ""
    foreach item $row {
        lassign [item_size $item] kind box_width
        set width [expr {$width + [spacing $last $kind] + $box_width}]
        set last $kind
    }
    return $width
}

# placement, bottom row first; records each terminal as {net x y up|down row}
proc place_rows {name} {
    global block track_pitch layout right
    set left $right
    set terminals {}
    set channels {}
    set row_index 0
    set y 0.3
    foreach row $block($name) {
        set down {}
        set up {}
        foreach item $row {
            if {[llength $item] == 2} {
                lappend down [lindex $item 1]
            } else {
                lassign $item type w l left_net gate_net right_net
                lappend down $left_net $right_net
                lappend up $gate_net
            }
        }
        set down [tracks_in_order [lsort -unique $down]]
        set up [tracks_in_order [lsort -unique $up]]

        set below 0.5
        set above 0.5
        foreach item $row {
            if {[llength $item] != 2} {
                lassign [device_kind {*}[lrange $item 0 2]] def bbox left_at gate_at right_at
                set below [expr {max($below, [lindex $left_at 1] - [lindex $bbox 1])}]
                set above [expr {max($above, [lindex $bbox 3] - [lindex $left_at 1])}]
            }
        }

        set tracks_down {}
        foreach net $down { lappend tracks_down $net [expr {$y + 0.4 + [llength $tracks_down] / 2 * $track_pitch}] }
        set y [expr {$y + 0.4 + ([llength $down] - 1) * $track_pitch + 0.4}]
        set centre [expr {$y + $below + 0.1}]
        set y [expr {$centre + $above + 0.1}]
        set tracks_up {}
        foreach net $up { lappend tracks_up $net [expr {$y + 0.4 + [llength $tracks_up] / 2 * $track_pitch}] }
        set y [expr {$y + 0.4 + ([llength $up] - 1) * $track_pitch + 0.4}]
        lappend channels $tracks_down $tracks_up

        # devices left to right, ending at the same edge in every row; the nwell
        # covers every pmos and ntap of the row
        load $name -silent
        set x [expr {$right - [row_width $row]}]
        set left [expr {min($left, $x)}]
        set last ""
        set well {}
        foreach item $row {
            set type [lindex $item 0]
            lassign [item_size $item] kind box_width
            if {$type ne "ntap" && $type ne "ptap"} {
                lassign [device_kind {*}[lrange $item 0 2]] def bbox left_at gate_at right_at
            }
            set half [expr {$box_width / 2.0}]
            set x [expr {$x + [spacing $last $kind]}]
            if {$type eq "ntap" || $type eq "ptap"} {
                set cx [expr {$x + $half}]
                set diffusion [expr {$type eq "ntap" ? "nsd" : "psd"}]
                set contact [expr {$type eq "ntap" ? "nsc" : "psc"}]
                # pSD.k asks 0.25 um2 of pSD, which grows 0.03 um around the tap
                set tap_half [expr {$type eq "ntap" ? 0.18 : 0.22}]
                rect $diffusion [expr {$cx - $tap_half}] [expr {$centre - 0.28}] [expr {$cx + $tap_half}] [expr {$centre + 0.28}]
                rect $contact [expr {$cx - 0.08}] [expr {$centre - 0.08}] [expr {$cx + 0.08}] [expr {$centre + 0.08}]
                rect m1 [expr {$cx - 0.13}] [expr {$centre - 0.15}] [expr {$cx + 0.13}] [expr {$centre + 0.15}]
                lappend terminals [list [lindex $item 1] $cx $centre down $row_index]
                set low [expr {$centre - 0.28 - 0.31}]
                set high [expr {$centre + 0.28 + 0.31}]
            } else {
                set dx [expr {$x - [lindex $bbox 0]}]
                set dy [expr {$centre - [lindex $left_at 1]}]
                box values [snap [expr {$x}]] [snap [expr {$centre - [lindex $left_at 1] + [lindex $bbox 1]}]] \
                    [snap [expr {$x}]] [snap [expr {$centre - [lindex $left_at 1] + [lindex $bbox 1]}]]
                getcell $def
                lassign $item type w l left_net gate_net right_net
                lappend terminals [list $left_net [expr {[lindex $left_at 0] + $dx}] [expr {[lindex $left_at 1] + $dy}] down $row_index]
                lappend terminals [list $right_net [expr {[lindex $right_at 0] + $dx}] [expr {[lindex $right_at 1] + $dy}] down $row_index]
                lappend terminals [list $gate_net [expr {[lindex $gate_at 0] + $dx}] [expr {[lindex $gate_at 1] + $dy}] up $row_index]
                set low [expr {[lindex $bbox 1] + $dy}]
                set high [expr {[lindex $bbox 3] + $dy}]
            }
            if {$kind eq "pmos"} {
                set right_edge [expr {$x + $box_width}]
                if {$well eq ""} {
                    set well [list $x $low $right_edge $high]
                } else {
                    lassign $well wx1 wy1 wx2 wy2
                    set well [list $wx1 [expr {min($wy1, $low)}] $right_edge [expr {max($wy2, $high)}]]
                }
            }
            set x [expr {$x + $box_width}]
            set last $kind
        }
        if {$well ne ""} { rect nwell {*}$well }
        incr row_index
    }
    set layout($name) [list $terminals $channels [expr {$y + 0.3}] $left]
}

# tracks, stubs and spines of one block, its through spines starting at spine_x
proc wire_block {name spine_x} {
    global layout through spine_pitch
    lassign $layout($name) terminals channels height left
    load $name -silent

    # through nets on their fixed spines
    set seen {}
    foreach {down up} $channels {
        foreach {net y} [concat $down $up] { if {$net ne "-"} { dict lappend seen $net $y } }
    }
    set spine [dict create]
    dict for {net offset} $through {
        if {[dict exists $seen $net]} { dict set spine $net [expr {$spine_x + $offset}] }
    }
    # an inner net's spine stands over one of its own terminals, the one nearest
    # their middle that keeps clear of the other inner spines; ports, and nets
    # with no such place, get a spine left of the devices
    global ports trimmed
    set inner {}
    set index 0
    foreach net [lsort [dict keys $seen]] {
        if {[dict exists $spine $net] || [llength [dict get $seen $net]] < 2} { continue }
        set ys [lsort -real [dict get $seen $net]]
        set low [lindex $ys 0]
        set high [lindex $ys end]
        set place ""
        if {$net ni $ports($name)} {
            set xs {}
            foreach terminal $terminals { if {[lindex $terminal 0] eq $net} { lappend xs [lindex $terminal 1] } }
            set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
            foreach x [lsort -real -command [list by_distance $middle] $xs] {
                set clear 1
                foreach {other_x other_low other_high} $inner {
                    if {abs($other_x - $x) < 0.5 && $low < $other_high + 1 && $high > $other_low - 1} { set clear 0 }
                }
                if {$clear} { set place $x; break }
            }
        }
        if {$place eq ""} {
            set place [expr {$left - 0.6 - $index * $spine_pitch}]
            incr index
        } else {
            lappend inner $place $low $high
        }
        dict set spine $net $place
    }

    # one track for each net of a channel; a port on one channel only is
    # labelled at the left end of its track
    set extent [dict create]
    set row 0
    foreach {down up} $channels {
        foreach {direction tracks} [list down $down up $up] {
            foreach {net y} $tracks {
                if {$net eq "-"} { continue }
                set xs {}
                foreach terminal $terminals {
                    lassign $terminal on x ty side on_row
                    if {$on ne $net || $side ne $direction || $on_row != $row} { continue }
                    rect m1 [expr {$x - 0.08}] [expr {min($y, $ty)}] [expr {$x + 0.08}] [expr {max($y, $ty)}]
                    square m1 $x $y 0.3
                    square via1 $x $y 0.2
                    lappend xs $x
                }
                if {[dict exists $spine $net]} {
                    set sx [dict get $spine $net]
                    square via2 $sx $y 0.2
                    lappend xs $sx
                }
                set xs [lsort -real $xs]
                set x1 [expr {[lindex $xs 0] - 0.16}]
                set x2 [expr {max([lindex $xs end] + 0.16, $x1 + 0.7)}]
                if {$net in $ports($name) && ![dict exists $spine $net]} {
                    set x1 [expr {$x1 - 0.4}]
                    pin $net [expr {$x1 + 0.15}] $y m2
                    dict set extent $net [list [expr {$x1 + 0.15}] $y m2]
                }
                rect m2 $x1 [expr {$y - 0.11}] $x2 [expr {$y + 0.11}]
            }
        }
        incr row
    }

    # spines: through nets span the block, so they join across blocks
    set foot 0
    if {[info exists trimmed($name)]} {
        set foot $height
        foreach net $trimmed($name) { set foot [expr {min($foot, [tcl::mathfunc::min {*}[dict get $seen $net]] - 0.35)}] }
    }
    dict for {net sx} $spine {
        if {[dict exists $through $net]} {
            set y1 [expr {[info exists trimmed($name)] && $net in $trimmed($name) ? $foot : 0}]
            set y2 $height
        } else {
            set ys [lsort -real [dict get $seen $net]]
            set y1 [expr {[lindex $ys 0] - 0.35}]
            set y2 [expr {[lindex $ys end] + 0.35}]
        }
        rect m3 [expr {$sx - 0.11}] $y1 [expr {$sx + 0.11}] $y2
        # pins sit at the lower end of a spine, clear of its vias
        if {$net in $ports($name)} { pin $net $sx [expr {$y1 + 0.2}] m3 }
        dict set extent $net [list $sx [expr {$y1 + 0.2}] m3]
    }
    set layout($name) [list $terminals $channels $height $left $extent]
}

set right 0
foreach name {bitcell precharge_write sense_amp} {
    foreach row $block($name) { set right [expr {max($right, [row_width $row])}] }
}
foreach name {bitcell precharge_write sense_amp} { place_rows $name }
foreach name {bitcell precharge_write sense_amp} { wire_block $name [expr {$right + 0.6}] }

# getcell puts a cell's bounding box, not its origin, at the box
proc place {name instance y} {
    global base
    load $name -silent
    select top cell
    lassign [box values] x1 y1
    load column -silent
    box values $x1 [snap [expr {$y + $y1}]] $x1 [snap [expr {$y + $y1}]]
    getcell $name
    identify $instance
    set base($instance) $y
}
# column: sense amplifier at the bottom, then precharge and write, then cells 0 to 15
set y 0
foreach {name instance} {sense_amp xsense_amp precharge_write xprecharge_write} {
    place $name $instance $y
    set y [expr {$y + [lindex $layout($name) 2]}]
}
for {set word 0} {$word < 16} {incr word} {
    place bitcell xcell$word $y
    set y [expr {$y + [lindex $layout(bitcell) 2]}]
}

# ports of the column, over the blocks' spines and tracks
load column -silent
foreach {instance net port} {
    xsense_amp vss vss xsense_amp vddp vddp xsense_amp sae sae xsense_amp iso iso xsense_amp q q
    xprecharge_write pre_n pre_n xprecharge_write wen wen xprecharge_write din din xcell0 vdda vdda xcell0 vssa vssa
} {
    set name [expr {[string match xcell* $instance] ? "bitcell" : [string range $instance 1 end]}]
    lassign [dict get [lindex $layout($name) 4] $net] x y layer
    pin $port $x [expr {$base($instance) + $y}] $layer
}
for {set word 0} {$word < 16} {incr word} {
    lassign [dict get [lindex $layout(bitcell) 4] wl] x y layer
    pin wl$word $x [expr {$base(xcell$word) + $y}] $layer
}

cellname delete scratch
select top cell
writeall force
gds write column.gds
quit -noprompt
