set out [file join [pwd] build layout]
file mkdir $out
cd $out
drc off
snap internal
crashbackups stop
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# geometry helpers, um

proc grid {v} { return [expr {round($v / 0.005)}] }

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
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
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell child 0 0
    if {$mirror} { sideways }
}

proc port_label {name layer x0 y0 x1 y1 {index ""}} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    label $name c $layer
    if {$index ne ""} { port make $index }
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
device rt_mim_dev cap_mim_m3_1 {w 5 l 5}
device rt_mim_long_dev cap_mim_m3_1 {w 5 l 18}

# delay cell

set cell_width 8.4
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
    rect m3 0 10.68 $w 11.02
    if {$variant ne "dummy"} {
        via1 3.0 11.88
        rect m2 2.8 10.65 3.2 12.05
        via2 3.0 10.85
    }

    # vbn rail
    rect m3 0 5.3 $w 5.64

    if {$variant eq "dummy"} {
        # tail, inputs and tail gate at vss and load gates at vdd, so the cell
        # draws no current and adds no load to vbn or vbp
        rect m1 2.305 11.995 2.535 12.2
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

# line and ring share the folded order 0 7 1 6 2 5 3 4, so every stage wire of
# both spans one or two cells and the ring's wrap is no longer than the others.
# the line's pre-cell and end cell sit two cells from cells 0 and 7, and the
# reference path mirrors the line's entry at the far end of the row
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
lappend ring_row dr1 rt_cell_dummy {} {} {} {}

# a pin with no height meets its track where it stands
proc add_pin {net x y {via via3}} {
    if {$net eq ""} return
    lappend ::pins($net) [list $x $y $via]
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
    rect m3 -6.8 [expr {$y0 + 5.3}] $x1 [expr {$y0 + 5.64}]
    rect m3 -8.6 [expr {$y0 + 10.68}] $x1 [expr {$y0 + 11.02}]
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

# every net gets an m3 track in the band above its row, reached by m4 risers
# from its pins, and nets whose spans do not overlap share a track
proc assign_tracks {band} {
    set spans {}
    foreach net [array names ::pins] {
        if {$::band_of($net) ne $band} continue
        set xs [lmap pin $::pins($net) {lindex $pin 0}]
        if {[info exists ::cap_x($net)]} { lappend xs {*}$::cap_x($net) }
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    # the start-up node charges from a 1 uA source, so it takes the lowest track
    set first {}
    set rest {}
    foreach span [lsort -real -index 1 $spans] {
        if {[lindex $span 0] in {nst vbref}} { lappend first $span } else { lappend rest $span }
    }
    set ends {}
    foreach span [concat $first $rest] {
        lassign $span net x0 x1
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] > $x0 - 1.0} { incr track }
        if {$track == [llength $ends]} { lappend ends $x1 } else { lset ends $track $x1 }
        set ::track_of($net) $track
    }
    return [llength $ends]
}

# cap risers join the line band from above, beside the pins of their column
set cap_gap 1.0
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

# replica bias, from this list of rt_replica_bias in placing order, so that
# each bit's switches sit by its sources and the replica loop stays short.
# a line is an inverter (name, in, out), a mos (name, type, w, l, m, drain,
# gate, source), a row of separate single-finger mos (name, count, type, w, l,
# drain, gate, source), a resistor (name, l, top, bottom) or a mim cap (name,
# w, l, top, bottom)
set bias_parts {
    inv xien en en_b
    inv xid0 dac0 dac0_b
    inv xid1 dac1 dac1_b
    inv xid2 dac2 dac2_b
    inv xid3 dac3 dac3_b
    inv xid4 dac4 dac4_b
    mos xmsw0 pfet 0.5 0.15 1 vbn dac0_b nd0
    mos xmdump0 pfet 0.5 0.15 1 vss dac0 nd0
    fingers xmd0 1 pfet 0.42 2 nd0 nu vdd
    mos xmsw1 pfet 0.5 0.15 2 vbn dac1_b nd1
    mos xmdump1 pfet 0.5 0.15 2 vss dac1 nd1
    fingers xmd1 2 pfet 0.42 2 nd1 nu vdd
    mos xmsw2 pfet 0.5 0.15 4 vbn dac2_b nd2
    mos xmdump2 pfet 0.5 0.15 4 vss dac2 nd2
    fingers xmd2 4 pfet 0.42 2 nd2 nu vdd
    mos xmsw3 pfet 0.5 0.15 8 vbn dac3_b nd3
    mos xmdump3 pfet 0.5 0.15 8 vss dac3 nd3
    fingers xmd3 8 pfet 0.42 2 nd3 nu vdd
    mos xmsw4 pfet 0.5 0.15 16 vbn dac4_b nd4
    mos xmdump4 pfet 0.5 0.15 16 vss dac4 nd4
    fingers xmd4 16 pfet 0.42 2 nd4 nu vdd
    fingers xmb0 24 pfet 0.42 2 vbn nu vdd
    fingers xmu 27 pfet 0.42 2 nux nu vdd
    mos xmp6 pfet 0.42 0.15 1 nu en vdd
    mos xmk3 nfet 1 0.5 1 nu nk vss
    mos xmua5 pfet 2 1 1 nu nua vdd
    mos xmua4 pfet 2 1 1 nua nua vdd
    mos xmua2 nfet 4 0.5 1 nu vmid nut
    mos xmua1 nfet 4 0.5 1 nua nux nut
    mos xmua3 nfet 4 1 1 nut vbref vss
    mos xmk2 nfet 1 0.5 1 nk nux vss
    mos xmk1 pfet 0.42 4 1 nk en_b vdd
    mos xmp7 nfet 0.42 0.15 1 nk en_b vss
    mos xmr3 pfet 4 1 1 nr2 nr2 vdd
    mos xmr4 pfet 4 1 1 vbref nr2 vdd
    mos xmp1 pfet 0.42 0.15 1 nr2 en vdd
    mos xms1 pfet 0.42 4 1 nst en_b vdd
    mos xms3 nfet 0.42 0.5 1 nr2 nst vss
    mos xms2 nfet 2 0.5 1 nst vbref vss
    mos xmp3 nfet 0.42 0.15 1 nst en_b vss
    mos xmr1 nfet 2 1 1 vbref vbref vss
    mos xmr2 nfet 8 1 1 nr2 vbref rs
    mos xmp2 nfet 0.42 0.15 1 vbref en_b vss
    mos xmg1 nfet 8 0.5 1 ng1 vctrl sg1
    mos xmg5 pfet 2 1 1 ng1 ng1 vdd
    mos xmg6 pfet 2 1 1 vbn ng1 vdd
    mos xmn nfet 1.25 0.5 1 vbn vbn vss
    mos xmp4 nfet 0.42 0.15 1 vbn en_b vss
    mos xmv1 pfet 1 0.15 1 ndiv en_b vdd
    mos xmh nfet 1 0.15 1 vctrl hold vmid
    mos xmq1 nfet 2 0.15 1 vrep vdd nqt
    mos xmq2 nfet 4 0.5 1 nqt vbn vss
    mos xmq3 pfet 2 0.15 1 vrep vrep vdd
    mos xmq4 pfet 2 0.15 1 vrep vbp vdd
    mos xma1 nfet 4 0.5 1 na1 vrep nat
    mos xma2 nfet 4 0.5 1 vbp vmid nat
    mos xma3 nfet 2 1 1 nat vbref vss
    mos xma4 pfet 4 0.5 1 na1 na1 vdd
    mos xma5 pfet 4 0.5 1 vbp na1 vdd
    mos xmp5 nfet 0.42 0.15 1 vbp en_b vss
    res xrs 5 rs vss
    res xru 31 nux vss
    res xrg 33 sg1 vss
    res xrv1 40 ndiv vmid
    res xrv2 40 vmid vss
    mim xcu 26 26 nu vdd
}

proc bias_pin {net x y {via via3}} {
    add_pin $net $x $y $via
    set ::band_of($net) bias
}

# one device in its slot: every finger's drain and source strip runs down to its
# own m2 bar, the gates join on an m1 bar above, and each terminal rises on m4
proc bias_mos {type w l nf nets x0 y0} {
    lassign $nets drain gate source
    set name [string map {. p} "rt_${type}_w${w}_l${l}_f${nf}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        device $name ${type}_01v8 [list w $w l $l nf $nf guard 0 topc 1 botc 0]
        load rt_core
    }
    set pitch [expr {$l + 0.29}]
    set offset [expr {$type eq "pfet" ? 0.18 : 0.155}]
    set yc [expr {$y0 + 2.5 + $w / 2.0 + $offset}]
    set pad_bottom [expr {$yc + $w / 2.0 + ($type eq "pfet" ? 0.025 : 0.005)}]
    set pad_top [expr {$pad_bottom + 0.23}]
    set pin_a [expr {$x0 + ($type eq "pfet" ? 1.2 : 0.3)}]
    set first [expr {$pin_a + 0.75}]
    set xc [expr {$first + $nf * $pitch / 2.0}]
    set last [expr {$first + $nf * $pitch}]
    set pin_b [expr {$last + 0.75}]
    set ya [expr {$y0 + 1.9}]
    set yb [expr {$y0 + 1.3}]
    place $name $xc $yc

    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$first + $i * $pitch}]
        set y [expr {$i % 2 ? $yb : $ya}]
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] [expr {$y0 + 2.6}]
        via1 $x $y
    }
    set last_a [expr {$first + 2 * ($nf / 2) * $pitch}]
    rect m2 [expr {$pin_a - 0.16}] [expr {$ya - 0.16}] [expr {$last_a + 0.16}] [expr {$ya + 0.16}]
    rect m2 [expr {$first + $pitch - 0.16}] [expr {$yb - 0.16}] [expr {$pin_b + 0.16}] [expr {$yb + 0.16}]
    via2 $pin_a $ya
    via3 $pin_a $ya
    via2 $pin_b $yb
    via3 $pin_b $yb
    bias_pin $drain $pin_a $ya
    bias_pin $source $pin_b $yb

    set half_pad [expr {max(0.145, $l / 2.0 - 0.02)}]
    rect m1 [expr {$first + $pitch / 2.0 - $half_pad}] $pad_bottom [expr {$last - $pitch / 2.0 + $half_pad}] $pad_top
    rect m1 [expr {$xc - 0.13}] $pad_bottom [expr {$xc + 0.13}] [expr {$pad_top + 0.2}]
    set yg [expr {$pad_top + 0.04}]
    via1 $xc $yg
    via2 $xc $yg
    via3 $xc $yg
    bias_pin $gate $xc $yg

    set x1 [expr {$pin_b + 0.5}]
    rect psd $x0 $y0 $x1 [expr {$y0 + 0.6}]
    rect psc [expr {$x0 + 0.3}] [expr {$y0 + 0.215}] [expr {$x1 - 0.3}] [expr {$y0 + 0.385}]
    rect li [expr {$x0 + 0.22}] [expr {$y0 + 0.13}] [expr {$x1 - 0.22}] [expr {$y0 + 0.47}]
    rect mcon [expr {$x0 + 0.35}] [expr {$y0 + 0.215}] [expr {$x1 - 0.35}] [expr {$y0 + 0.385}]
    if {$type eq "pfet"} {
        rect nwell $x0 [expr {$y0 + 0.9}] $x1 [expr {$y0 + max(3.9, 2.5 + $w + 0.5)}]
        rect nsd [expr {$x0 + 0.25}] [expr {$y0 + 2.5}] [expr {$x0 + 0.75}] [expr {$y0 + 3.7}]
        rect nsc [expr {$x0 + 0.415}] [expr {$y0 + 2.7}] [expr {$x0 + 0.585}] [expr {$y0 + 3.5}]
        rect li [expr {$x0 + 0.33}] [expr {$y0 + 2.62}] [expr {$x0 + 0.67}] [expr {$y0 + 3.58}]
        rect mcon [expr {$x0 + 0.415}] [expr {$y0 + 2.7}] [expr {$x0 + 0.585}] [expr {$y0 + 3.5}]
        rect m1 [expr {$x0 + 0.36}] [expr {$y0 + 2.62}] [expr {$x0 + 0.64}] [expr {$y0 + 3.58}]
        stack [expr {$x0 + 0.5}] [expr {$y0 + 3.1}]
        bias_pin vdd [expr {$x0 + 0.5}] [expr {$y0 + 3.1}]
    }
    return $x1
}

proc bias_inv {in out x0 y0} {
    set x [expr {$x0 + 1.46}]
    set y [expr {$y0 + 0.3}]
    place sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {$x - 0.46}] $y
    place sky130_fd_sc_hd__inv_1 $x $y
    square mcon [expr {$x + 0.485}] [expr {$y + 1.195}] 0.17
    square mcon [expr {$x + 0.935}] [expr {$y + 1.2}] 0.17
    rect m1 [expr {$x + 0.27}] [expr {$y + 1.05}] [expr {$x + 0.6}] [expr {$y + 1.34}]
    rect m1 [expr {$x + 0.82}] [expr {$y + 1.05}] [expr {$x + 1.05}] [expr {$y + 1.35}]
    via1 [expr {$x + 0.4}] [expr {$y + 1.195}]
    via1 [expr {$x + 0.935}] [expr {$y + 1.2}]
    rect m2 [expr {$x0 + 0.3}] [expr {$y + 1.035}] [expr {$x + 0.56}] [expr {$y + 1.355}]
    rect m2 [expr {$x + 0.775}] [expr {$y + 1.04}] [expr {$x0 + 3.7}] [expr {$y + 1.36}]
    foreach {net px py} [list $in [expr {$x0 + 0.5}] [expr {$y + 1.2}] $out [expr {$x0 + 3.5}] [expr {$y + 1.2}] vdd [expr {$x + 0.69}] [expr {$y + 2.72}]] {
        if {$net ne "vdd"} {
            via2 $px $py
            via3 $px $py
        } else {
            stack $px $py
        }
        bias_pin $net $px $py
    }
    return [expr {$x0 + 4.4}]
}

# mos slots hold at most four fingers of at most 4 um, and a short device is
# drawn as one wider finger, since the generator staggers the gate contacts of
# short multi-finger devices
proc bias_slots {w l m} {
    if {$l < 0.26} {
        set total [expr {$w * $m}]
        set count [expr {int(ceil($total / 4.0 - 1e-9))}]
        return [lrepeat $count [list [expr {$total / $count}] 1]]
    }
    set fingers $m
    while {$w > 4.0} {
        set w [expr {$w / 2.0}]
        set fingers [expr {$fingers * 2}]
    }
    set slots {}
    while {$fingers > 0} {
        set nf [expr {min(4, $fingers)}]
        lappend slots [list $w $nf]
        incr fingers -$nf
    }
    return $slots
}

set bias_x0 -12.0
set bias_y 4.0
set bias_channel_tracks 27
set resistors {}
set mims {}
set x 0.0
foreach part [split [string trim $bias_parts] \n] {
    set part [string trim $part]
    switch [lindex $part 0] {
        inv {
            lassign $part kind name in out
            lappend inverters [list $in $out]
        }
        mos {
            lassign $part kind name type w l m drain gate source
            foreach slot [bias_slots $w $l $m] {
                lappend slots [list $type {*}$slot $l [list $drain $gate $source]]
            }
        }
        fingers {
            lassign $part kind name count type w l drain gate source
            for {set i 0} {$i < $count} {incr i} {
                lappend slots [list $type $w 1 $l [list $drain $gate $source]]
            }
        }
        res {
            lappend resistors [lrange $part 1 end]
        }
        mim {
            lappend mims [lrange $part 1 end]
        }
    }
}

# slots run leftwards from the straps, so widths are found before placing
proc slot_width {slot} {
    lassign $slot type w nf l nets
    return [expr {($type eq "pfet" ? 1.2 : 0.3) + 1.5 + $nf * ($l + 0.29) + 0.5}]
}
set width [expr {4.4 * [llength $inverters]}]
foreach slot $slots { set width [expr {$width + [slot_width $slot]}] }
set x [expr {$bias_x0 - $width}]
set bias_left $x
rect m1 [expr {$x - 1.0}] $bias_y $bias_x0 [expr {$bias_y + 0.6}]
stack [expr {$x - 0.6}] [expr {$bias_y + 0.3}]
bias_pin vss [expr {$x - 0.6}] [expr {$bias_y + 0.3}]
foreach inverter $inverters {
    set x [bias_inv {*}$inverter $x $bias_y]
}
foreach slot $slots {
    lassign $slot type w nf l nets
    set x [bias_mos $type $w $l $nf $nets $x $bias_y]
}

# mim caps left of the row, below the channel so that their bottom plates clear
# its m3 tracks, each plate rising on m4
set cap_right [expr {$bias_left - 3.0}]
foreach mim $mims {
    lassign $mim name w l top bottom
    set cell [string map {. p} "rt_mim_w${w}_l${l}"]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        device $cell cap_mim_m3_1 [list w $w l $l]
        load rt_core
    }
    set half_x [expr {$w / 2.0 + 0.93}]
    set half_y [expr {$l / 2.0 + 0.2}]
    set cx [expr {$cap_right - $half_x}]
    set cy [expr {$bias_y + 7.0 - $half_y}]
    place $cell $cx $cy
    bias_pin $top $cx [expr {$cy + $l / 2.0 - 1.0}]
    bias_pin $bottom [expr {$cx + $half_x - 0.26}] [expr {$cy + $l / 2.0 - 0.5}]
    set cap_right [expr {$cx - $half_x - 2.0}]
}

# resistors stand above the channel, and their risers fall between the
# risers of the device row
set row_pins {}
foreach net [array names pins] {
    foreach pin $pins($net) { lappend row_pins [lindex $pin 0] }
}
proc clear_of_row {x} {
    foreach other $::row_pins {
        if {abs($other - $x) < 0.8} { return 0 }
    }
    return 1
}
set res_y [expr {$bias_y + 8.0 + ($bias_channel_tracks + 1) * $track_pitch}]
set placed {}
foreach resistor $resistors {
    lassign $resistor name l top bottom
    set cell rt_res_l$l
    if {[lsearch [cellname list allcells] $cell] < 0} {
        device $cell res_high_po_0p35 [list w 0.35 l $l guard 0]
        load rt_core
    }

    # nearest free place to the device that the resistor's first end serves
    set start [tcl::mathfunc::min {*}[lmap pin $pins($top) {lindex $pin 0}]]
    for {set step 0} {1} {incr step} {
        set res_x [expr {$start + ($step % 2 ? 1 : -1) * ($step / 2) * 0.1}]
        if {$step > 40000} { error "no place for $name" }
        if {$res_x < $cap_right + 1.0 || $res_x > $bias_x0 - 2.0} continue
        if {![clear_of_row $res_x] || ![clear_of_row [expr {$res_x + 0.8}]]} continue
        if {[lsearch -exact [lmap other $placed {expr {abs($other - $res_x) < 2.0}}] 1] < 0} break
    }
    lappend placed $res_x
    set half [expr {$l / 2.0 - 0.08 + 2.16}]
    place $cell $res_x [expr {$res_y + $half}]
    set lower [expr {$res_y + 1.08}]
    set upper [expr {$res_y + 2.0 * $half - 1.08}]
    stack $res_x $lower
    stack $res_x $upper
    rect m4 [expr {$res_x - 0.15}] [expr {$upper - 0.15}] [expr {$res_x + 0.95}] [expr {$upper + 0.15}]
    bias_pin $bottom $res_x $lower
    bias_pin $top [expr {$res_x + 0.8}] $upper
}

# bias rails reach the straps
bias_pin vbn -6.5 {}
bias_pin vbp -8.3 {}
bias_pin vdd -4.3 {} via2
bias_pin vss -2.3 {} via2

set ring_tracks [assign_tracks ring]
set line_tracks [assign_tracks line]
set band_y(ring) [expr {$ring_y + $band_base}]
set band_y(line) [expr {$line_y + $band_base}]
set bias_tracks [assign_tracks bias]
set band_y(bias) [expr {$bias_y + 8.0}]
puts "tracks: ring $ring_tracks, line $line_tracks, bias $bias_tracks"

# the bias channel must stay below the resistors and clear of the line row's
# rails, which its supply and bias tracks cross on their way to the straps
if {$bias_tracks > $bias_channel_tracks} { error "bias channel needs $bias_tracks tracks" }
set cap_base [expr {$band_y(line) + $line_tracks * $track_pitch + 1.2}]

# the pre-cell outputs carry longer caps, so each column stacks its own pair
set long_caps {lp_p lp_n ref_p ref_n}
set cap_top [expr {$cap_base + 11.4}]
foreach cap $cap_risers {
    lassign $cap net riser center level flip sign
    set length [expr {$net in $long_caps ? 18.0 : 5.0}]
    set cap_pitch [expr {$length + $cap_gap}]
    set cap_top [expr {max($cap_top, $cap_base + $cap_pitch + $length + 0.4)}]
}
foreach cap $cap_risers {
    lassign $cap net riser center level flip sign
    set length [expr {$net in $long_caps ? 18.0 : 5.0}]
    set cap_pitch [expr {$length + $cap_gap}]
    set cy [expr {$cap_base + 0.2 + $length / 2.0 + $level * $cap_pitch}]
    place [expr {$net in $long_caps ? "rt_mim_long_dev" : "rt_mim_dev"}] $center $cy $flip
    if {$level} {
        # the upper cap passes the lower one beside its top plate contact
        set xa [expr {$center + $sign * 1.0}]
        set xb [expr {$riser + $sign * 0.15}]
        rect m4 [expr {min($xa, $xb)}] [expr {$cy - 2.0}] [expr {max($xa, $xb)}] [expr {$cy - 1.4}]
    } else {
        # bottom plates joined
        rect m3 [expr {$center - 3.43}] $cap_base [expr {$center + 3.43}] $cap_top
    }
    rect m4 [expr {$riser - 0.15}] [expr {$cap_base - 0.5}] [expr {$riser + 0.15}] [expr {$cy - 1.4}]
    add_pin $net $riser [expr {$cap_base - 0.5}]
}
rect m3 -2.6 [expr {$cap_top - 1.0}] [expr {$rows_right}] $cap_top
via2 -2.3 [expr {$cap_top - 0.5}]

# supply and bias straps left of the rows
rect m2 -2.6 0 -2.0 $cap_top
rect m2 -4.6 0 -4.0 $cap_top
rect m4 -6.8 0 -6.2 $cap_top
rect m4 -8.6 0 -8.0 $cap_top
foreach y0 [list $ring_y $line_y] {
    via1 -2.3 [expr {$y0 + 0.3}]
    via1 -4.3 [expr {$y0 + 17.1}]
    via3 -6.5 [expr {$y0 + 5.475}]
    via3 -8.3 [expr {$y0 + 10.85}]
}

foreach net [lsort -dictionary [array names pins]] {
    set y [expr {$band_y($band_of($net)) + $track_of($net) * $track_pitch}]
    set xs [lmap pin $pins($net) {lindex $pin 0}]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $x0 + 1.0)}]
    rect m3 $x0 [expr {$y - 0.17}] $x1 [expr {$y + 0.17}]
    foreach pin $pins($net) {
        lassign $pin x py via
        if {$via eq "via2"} {
            square m2 $x $y 0.4
            rect m3 [expr {$x - 0.36}] [expr {$y - 0.17}] [expr {$x + 0.36}] [expr {$y + 0.17}]
            square via2 $x $y 0.28
            continue
        }
        if {$py ne ""} {
            rect m4 [expr {$x - 0.15}] [expr {min($py, $y)}] [expr {$x + 0.15}] [expr {max($py, $y)}]
        }
        via3 $x $y 1
    }
    set track_y($net) $y
    set track_x($net) $x0
}

# ports
set index 2
foreach net {ck_line ck_line_b ck_ref ck_ref_b ref_p ref_n en hold dac0 dac1 dac2 dac3 dac4 vctrl vbref} {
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
port_label vdd m2 -4.6 1.0 -4.0 1.6 $index
port_label vss m2 -2.6 1.0 -2.0 1.6 [incr index]

# inner nets named for probes
port_label vbn m4 -6.8 1.0 -6.2 1.6
port_label vbp m4 -8.6 1.0 -8.0 1.6

select top cell
save rt_core
gds write rt_core.gds
quit -noprompt
