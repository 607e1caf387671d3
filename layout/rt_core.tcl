set out [file join [pwd] build layout]
file mkdir $out
cd $out
drc off
snap internal
crashbackups stop
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# geometry helpers, um

proc q {v} { return [expr {round($v / 0.005)}] }

proc rect {layer x0 y0 x1 y1} {
    box values [q $x0] [q $y0] [q $x1] [q $y1]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.4
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.36}] [expr {$x + 0.17}] [expr {$y + 0.36}]
    square via2 $x $y 0.28
}

# m3 pads lie along a track when horizontal, m4 pads always along the riser
proc via3 {x y {horizontal 0}} {
    if {$horizontal} {
        rect m3 [expr {$x - 0.36}] [expr {$y - 0.17}] [expr {$x + 0.36}] [expr {$y + 0.17}]
    } else {
        rect m3 [expr {$x - 0.17}] [expr {$y - 0.36}] [expr {$x + 0.17}] [expr {$y + 0.36}]
    }
    rect m4 [expr {$x - 0.17}] [expr {$y - 0.36}] [expr {$x + 0.17}] [expr {$y + 0.36}]
    square via3 $x $y 0.32
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

# a mirrored instance is flipped in place about the centre of its bounding box
proc place {cell x y {mirror 0}} {
    box values [q $x] [q $y] [q $x] [q $y]
    getcell $cell child 0 0
    if {$mirror} { sideways }
}

proc port_label {name layer x0 y0 x1 y1 index} {
    box values [q $x0] [q $y0] [q $x1] [q $y1]
    label $name c $layer
    port make $index
}

# devices from the kit generators

proc device {name type params} {
    load $name -silent
    box values 0 0 0 0
    set defaults [sky130::sky130_fd_pr__${type}_defaults]
    sky130::sky130_fd_pr__${type}_draw [dict merge $defaults $params]
    save $name
}

device rt_pair_dev nfet_01v8 {w 4 l 0.15 nf 1 guard 0 topc 0 botc 1}
device rt_tail_dev nfet_01v8 {w 4 l 0.5 nf 2 guard 0 topc 1 botc 0}
device rt_load_dev pfet_01v8 {w 4 l 0.15 nf 1 guard 0 topc 0 botc 1}
device rt_start_dev pfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1}
device rt_mim_dev cap_mim_m3_1 {w 5 l 5 bconnect 0}

# delay cell

set cell_width 8.4
set cell_height 17.6
set band_base 18.3
set track_pitch 0.7
set cell_pins {outn 0.72 13.15 inp 1.5 6.48 inn 4.5 6.48 outp 5.28 13.15 pull_b 7.2 11.88}

proc delay_cell {name variant} {
    set w $::cell_width
    load $name -silent

    # substrate tap and vss rail
    rect psd 0 0 $w 0.6
    rect psc 0.3 0.215 [expr {$w - 0.3}] 0.385
    rect li 0.22 0.13 [expr {$w - 0.22}] 0.47
    rect mcon 0.35 0.215 [expr {$w - 0.35}] 0.385
    rect m1 0 0 $w 0.6

    # well tap and vdd rail
    rect nwell 0 11.3 $w 17.6
    rect nsd 0.18 16.8 [expr {$w - 0.18}] 17.4
    rect nsc 0.3 17.015 [expr {$w - 0.3}] 17.185
    rect li 0.22 16.93 [expr {$w - 0.22}] 17.27
    rect mcon 0.35 17.015 [expr {$w - 0.35}] 17.185
    rect m1 0 16.8 $w 17.4

    # tail source, gates joined above
    place rt_tail_dev 3.0 3.355
    rect m1 2.095 0.3 2.325 1.3
    rect m1 3.675 0.3 3.905 1.3
    rect m1 2.375 5.36 3.625 5.59

    # input pair
    place rt_pair_dev 1.5 8.645
    place rt_pair_dev 4.5 8.645

    # tail node
    via1 3.0 4.0
    rect m2 2.87 3.87 3.13 7.3
    via1 1.72 7.15
    via1 4.28 7.15
    rect m2 1.59 7.0 4.41 7.3

    # drains up to the loads
    rect m1 1.165 10.7 1.395 13.3
    rect m1 4.605 10.7 4.835 13.3

    # loads: diode, biased, biased, diode, then the start switch
    place rt_load_dev 0.5 14.02
    place rt_load_dev 2.2 14.02
    place rt_load_dev 3.8 14.02
    place rt_load_dev 5.5 14.02
    place rt_start_dev 7.2 12.23
    rect m1 0.605 11.765 0.835 12.2
    rect m1 5.165 11.765 5.395 12.2
    foreach x {0.165 2.305 3.465 5.605 7.305} {
        rect m1 $x 12.6 [expr {$x + 0.23}] 16.9
    }
    rect m1 6.865 12.6 7.095 13.3

    # output nodes
    foreach x {0.72 1.28 1.98} { via1 $x 13.15 }
    rect m2 0.56 13.0 2.14 13.3
    foreach x {4.02 4.72 5.28 6.98} { via1 $x 13.15 }
    rect m2 3.86 13.0 7.14 13.3

    # vbp gates to their rail
    rect m1 2.055 11.765 3.945 11.995
    via1 3.0 11.88
    rect m2 2.8 10.65 3.2 12.05
    via2 3.0 10.85
    rect m3 0 10.6 $w 11.1

    # vbn rail
    rect m3 0 5.2 $w 5.75

    if {$variant eq "dummy"} {
        # tail, inputs and tail gate tied to vss, so the cell draws no current
        rect m1 2.095 5.2 2.325 5.59
        rect m1 1.355 5.36 4.645 5.59
        rect m1 1.355 5.59 1.645 6.5
        rect m1 4.355 5.59 4.645 6.5
    } else {
        rect m1 1.65 5.36 2.375 5.59
        via1 1.8 5.475
        via2 1.8 5.4
        rect m1 1.355 6.32 1.645 6.64
        rect m1 4.355 6.32 4.645 6.64
        stack 1.5 6.48
        stack 4.5 6.48
        via2 0.72 13.15
        via3 0.72 13.15
        via2 5.28 13.15
        via3 5.28 13.15
    }

    if {$variant eq "kick"} {
        rect m1 7.055 11.72 7.345 12.04
        stack 7.2 11.88
    } else {
        # start switch held off
        rect m1 7.055 11.765 8.0 11.995
        rect m1 7.75 11.765 8.0 16.9
    }
    save $name
}

delay_cell rt_cell plain
delay_cell rt_cell_kick kick
delay_cell rt_cell_dummy dummy

# top cell

load rt_core -silent

# Line and ring share the folded order 0 7 1 6 2 5 3 4, so every stage wire of
# both spans one or two cells and the ring's wrap is no longer than the others.
# The line's pre-cell and end cell sit two cells from cells 0 and 7, and the
# reference path mirrors the line's entry at the far end of the row.
set fold {0 7 1 6 2 5 3 4}
set line_row {
    dl0 rt_cell_dummy {} {} {} {}
    xsl rt_cell ck_line ck_line_b sl_p sl_n
    xpl rt_cell sl_p sl_n lp_p lp_n
    xel rt_cell lt7 lt15 el_p el_n
}
foreach k $fold {
    set in [expr {$k == 0 ? {lp_p lp_n} : [list lt[expr {$k - 1}] lt[expr {$k + 7}]]}]
    lappend line_row xl[expr {$k + 1}] rt_cell {*}$in lt$k lt[expr {$k + 8}]
}
lappend line_row \
    xer rt_cell ref_p ref_n er_p er_n \
    dl1 rt_cell_dummy {} {} {} {} \
    xpr rt_cell sr_p sr_n ref_p ref_n \
    xsr rt_cell ck_ref ck_ref_b sr_p sr_n \
    dl2 rt_cell_dummy {} {} {} {}
set mirrored {xer dl1 xpr xsr dl2}

set ring_row {
    dr0 rt_cell_dummy {} {} {} {}
}
foreach k $fold {
    set prev [expr {($k + 7) % 8}]
    if {$k == 0} {
        set in {ph15 ph7}
        set type rt_cell_kick
    } else {
        set in [list ph$prev ph[expr {$prev + 8}]]
        set type rt_cell
    }
    lappend ring_row xr$k $type {*}$in ph$k ph[expr {$k + 8}]
}
lappend ring_row dr3 rt_cell_dummy {} {} {} {}

# pins of each net, as {x y}
proc add_pin {net x y} {
    if {$net eq ""} return
    lappend ::pins($net) [list $x $y]
}

proc place_row {row y0 band column} {
    foreach {inst type inp inn outp outn} $row {
        set x0 [expr {$column * $::cell_width}]
        set flip [expr {$inst in $::mirrored}]
        if {$flip} {
            place $type $x0 $y0 1
        } else {
            place $type $x0 $y0
        }
        set ::column_of($inst) $column
        if {$type ne "rt_cell_dummy"} {
            foreach {pin px py} $::cell_pins {
                if {$pin eq "pull_b" && $type ne "rt_cell_kick"} continue
                set net [dict get [list inp $inp inn $inn outp $outp outn $outn pull_b kick_b] $pin]
                set x [expr {$flip ? $x0 + $::cell_width - $px : $x0 + $px}]
                add_pin $net $x [expr {$y0 + $py}]
                set ::band_of($net) $band
            }
        }
        incr column
    }
    return $column
}

set row_pitch 26.0
set ring_y 0.0
set line_y $row_pitch
set ring_columns [place_row $ring_row $ring_y ring 3]
set line_columns [place_row $line_row $line_y line 0]

# rails past the row ends
set rows_right [expr {$line_columns * $cell_width}]
foreach y0 [list $ring_y $line_y] columns [list $ring_columns $line_columns] {
    set x1 [expr {$columns * $cell_width}]
    rect m1 -2.6 $y0 $x1 [expr {$y0 + 0.6}]
    rect m1 -4.6 [expr {$y0 + 16.8}] $x1 [expr {$y0 + 17.4}]
    rect m3 -6.8 [expr {$y0 + 5.2}] $x1 [expr {$y0 + 5.75}]
    rect m3 -8.6 [expr {$y0 + 10.6}] $x1 [expr {$y0 + 11.1}]
}

# supply and bias straps left of the rows
set top_y [expr {$line_y + 60.0}]
rect m2 -2.6 0 -2.0 $top_y
rect m2 -4.6 0 -4.0 $top_y
rect m4 -6.8 0 -6.2 $top_y
rect m4 -8.6 0 -8.0 $top_y
foreach y0 [list $ring_y $line_y] {
    via1 -2.3 [expr {$y0 + 0.3}]
    via1 -4.3 [expr {$y0 + 17.1}]
    via3 -6.5 [expr {$y0 + 5.475}]
    via3 -8.3 [expr {$y0 + 10.85}]
}

# kick inverter and its tap, in the free corner of the ring row
set kick_x 12.0
set kick_y 2.0
place sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {$kick_x - 0.46}] $kick_y
place sky130_fd_sc_hd__inv_1 $kick_x $kick_y
rect m1 [expr {$kick_x - 0.46}] 0.3 [expr {$kick_x + 1.38}] [expr {$kick_y + 0.24}]
rect m1 [expr {$kick_x - 0.46}] [expr {$kick_y + 2.48}] [expr {$kick_x + 1.38}] 17.1
square mcon [expr {$kick_x + 0.485}] [expr {$kick_y + 1.195}] 0.17
square mcon [expr {$kick_x + 0.935}] [expr {$kick_y + 1.2}] 0.17
rect m1 [expr {$kick_x + 0.27}] [expr {$kick_y + 1.05}] [expr {$kick_x + 0.6}] [expr {$kick_y + 1.34}]
rect m1 [expr {$kick_x + 0.82}] [expr {$kick_y + 1.05}] [expr {$kick_x + 1.05}] [expr {$kick_y + 1.35}]
via1 [expr {$kick_x + 0.4}] [expr {$kick_y + 1.195}]
via1 [expr {$kick_x + 0.935}] [expr {$kick_y + 1.2}]
rect m2 [expr {$kick_x - 1.6}] [expr {$kick_y + 1.035}] [expr {$kick_x + 0.56}] [expr {$kick_y + 1.355}]
rect m2 [expr {$kick_x + 0.775}] [expr {$kick_y + 1.04}] [expr {$kick_x + 2.0}] [expr {$kick_y + 1.36}]
via2 [expr {$kick_x + 2.0}] [expr {$kick_y + 1.2}]
via3 [expr {$kick_x + 2.0}] [expr {$kick_y + 1.2}]
add_pin kick_b [expr {$kick_x + 2.0}] [expr {$kick_y + 1.2}]
set band_of(kick_b) ring
port_label kick m2 [expr {$kick_x - 1.6}] [expr {$kick_y + 1.035}] [expr {$kick_x - 1.2}] [expr {$kick_y + 1.355}] 1

# tap loads of the entry and end cells, a pair above each driving cell
set cap_nets {xsl {sl_p sl_n} xpl {lp_p lp_n} xel {el_p el_n} xer {er_p er_n} xpr {ref_p ref_n} xsr {sr_p sr_n}}

# stage wires: one m3 track per net in the band above its row, with m4 risers
# from the pins; tracks are shared where the nets' spans do not overlap
proc assign_tracks {band} {
    set spans {}
    foreach net [array names ::pins] {
        if {$::band_of($net) ne $band} continue
        set xs [lmap pin $::pins($net) {lindex $pin 0}]
        if {[info exists ::cap_x($net)]} { lappend xs {*}$::cap_x($net) }
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set ends {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x0 x1
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] > $x0 - 1.0} { incr track }
        if {$track == [llength $ends]} { lappend ends $x1 } else { lset ends $track $x1 }
        set ::track_of($net) $track
    }
    return [llength $ends]
}

# cap risers join the line band from above, beside the pins of their column
set cap_pitch 6.0
set cap_risers {}
foreach {inst nets} $cap_nets {
    set x0 [expr {$column_of($inst) * $cell_width}]
    set flip [expr {$inst in $mirrored}]
    set sign [expr {$flip ? -1 : 1}]
    set center [expr {$flip ? $x0 + $cell_width - 3.8 : $x0 + 3.8}]
    foreach net $nets level {0 1} {
        set riser [expr {$center + $sign * ($level ? 2.25 : -0.8)}]
        lappend cap_risers [list $net $riser $center $level $flip $sign]
        lappend cap_x($net) $riser
    }
}

set ring_tracks [assign_tracks ring]
set line_tracks [assign_tracks line]
set band_y(ring) [expr {$ring_y + $band_base}]
set band_y(line) [expr {$line_y + $band_base}]
set cap_base [expr {$band_y(line) + $line_tracks * $track_pitch + 1.2}]

foreach cap $cap_risers {
    lassign $cap net riser center level flip sign
    set cy [expr {$cap_base + 2.7 + $level * $cap_pitch}]
    place rt_mim_dev $center $cy $flip
    if {$level} {
        # the upper cap passes the lower one beside its top plate contact
        set xa [expr {$center + $sign * 1.0}]
        set xb [expr {$riser + $sign * 0.15}]
        rect m4 [expr {min($xa, $xb)}] [expr {$cy - 2.0}] [expr {max($xa, $xb)}] [expr {$cy - 1.4}]
    } else {
        # bottom plates joined
        rect m3 [expr {$center - 3.43}] $cap_base [expr {$center + 3.43}] [expr {$cap_base + $cap_pitch + 5.4}]
    }
    rect m4 [expr {$riser - 0.15}] [expr {$cap_base - 0.5}] [expr {$riser + 0.15}] [expr {$cy - 1.4}]
    add_pin $net $riser [expr {$cap_base - 0.5}]
}
set cap_top [expr {$cap_base + $cap_pitch + 5.4}]
rect m3 -2.6 [expr {$cap_top - 1.0}] [expr {$rows_right}] $cap_top
via2 -2.3 [expr {$cap_top - 0.5}]

foreach net [lsort -dictionary [array names pins]] {
    set y [expr {$band_y($band_of($net)) + $track_of($net) * $track_pitch}]
    set xs [lmap pin $pins($net) {lindex $pin 0}]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $x0 + 1.0)}]
    rect m3 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    foreach pin $pins($net) {
        lassign $pin x py
        rect m4 [expr {$x - 0.15}] [expr {min($py, $y)}] [expr {$x + 0.15}] [expr {max($py, $y)}]
        via3 $x $y 1
    }
    set track_y($net) $y
    set track_x($net) $x0
}

# ports
set index 2
foreach net {ck_line ck_line_b ck_ref ck_ref_b ref_p ref_n} {
    set x $track_x($net)
    port_label $net m3 $x [expr {$track_y($net) - 0.15}] [expr {$x + 0.4}] [expr {$track_y($net) + 0.15}] $index
    incr index
}
for {set k 0} {$k < 16} {incr k} {
    foreach net [list ph$k lt$k] {
        set x $track_x($net)
        port_label $net m3 $x [expr {$track_y($net) - 0.15}] [expr {$x + 0.4}] [expr {$track_y($net) + 0.15}] $index
        incr index
    }
}
port_label vdd m2 -4.6 1.0 -4.0 1.6 [incr index]
port_label vss m2 -2.6 1.0 -2.0 1.6 [incr index]
port_label vbn m4 -6.8 1.0 -6.2 1.6 [incr index]
port_label vbp m4 -8.6 1.0 -8.0 1.6 [incr index]

select top cell
save rt_core
gds write rt_core.gds
quit -noprompt
