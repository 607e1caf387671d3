package require Tcl 8.6

namespace eval ::deckrun {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # A trim lag of 0.5 ps moves the line delay by 0.025 %, far below the lag's own wander over a trial.
    variable trim_tolerance 0.5e-12

    # delay slope of the line against vctrl, -714 to -1078 ps/V over the corners and crossings
    variable typical_slope -900e-12
}

proc ::deckrun::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc ::deckrun::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# kit standard cells that the given netlist text instantiates but does not define
proc ::deckrun::kit_cells {text} {
    set library [file join [environment PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set defined [defined_cells $text]
    set wanted {}
    foreach {match name} [regexp -all -inline -nocase {\s(sky130_fd_sc_hd__\w+)\M} $text] {
        set name [string tolower $name]
        if {$name ni $defined && $name ni $wanted} {
            lappend wanted $name
        }
    }
    if {[llength $wanted] == 0} {
        return ""
    }
    set kit [slurp $library]
    set result ""
    foreach name $wanted {
        if {![regexp -nocase -- "(?w)^\\.subckt $name .*?^\\.ends" $kit block]} {
            error "the kit has no cell $name"
        }
        append result $block "\n"
    }
    return $result
}

proc ::deckrun::defined_cells {text} {
    set defined {}
    foreach {match name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend defined [string tolower $name]
    }
    return $defined
}

# the deck text around a body: models, the cells signoff gives, every other block of spice/,
# extra files and the kit cells that all of these use
proc ::deckrun::deck {title body {extra {}}} {
    variable root
    set cells [slurp [environment SIGNOFF_NETLIST]]
    set given [defined_cells $cells]
    set blocks ""
    foreach path [lsort [glob -directory [file join $root spice] rt_*.spice]] {
        set text [slurp $path]
        set own [defined_cells $text]
        if {[llength $own] != 1} {
            error "$path defines [llength $own] cells, not one"
        }
        if {[lindex $own 0] ni $given} {
            append blocks $text "\n"
        }
    }
    foreach path $extra {
        append blocks [slurp [file join $root $path]] "\n"
    }
    set text "* $title\n.include [environment SIGNOFF_HEADER]\n$cells\n$blocks\n"
    append text [kit_cells "$cells\n$blocks\n$body"] "\n" $body "\n.end\n"
    return [string map [list {$ROOT} $root] $text]
}

# run one deck in the bench folder, and fail loudly on any ngspice error
proc ::deckrun::run {name text} {
    set folder [environment SIGNOFF_DIR]
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $path > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name: $message (see $log)"
    }
    set output [slurp $log]
    foreach line [split $output \n] {
        if {[regexp {^Error|^\s*Error:|fatal|Fatal} $line]} {
            error "ngspice reported '$line' on $name (see $log)"
        }
    }
    return $output
}

# a 'name = number' line that a measure printed
proc ::deckrun::value {output name} {
    set found [regexp -all -inline -line -- "^$name\\s*=\\s*(\\S+)" $output]
    if {[llength $found] == 0} {
        error "no value of $name"
    }
    set value [lindex $found end]
    if {![string is double -strict $value]} {
        error "$name is '$value'"
    }
    return $value
}

# net names shared by the command benches, and the idle hit branches and phase loads of a run without the slice array
proc ::deckrun::line_nets {} {
    set phases {}
    set taps {}
    for {set index 0} {$index < 16} {incr index} {
        lappend phases ph$index
        lappend taps lt$index
    }
    set hits {}
    foreach kind {lhit lhitb} {
        for {set index 0} {$index < 8} {incr index} {
            lappend hits $kind$index
        }
    }
    set idle_lines {}
    foreach name [lrange $hits 0 7] {
        lappend idle_lines "r$name $name idle 300"
    }
    foreach name [lrange $hits 8 15] {
        lappend idle_lines "r$name $name busy 300"
    }
    set load_lines {}
    foreach phase $phases {
        lappend load_lines "cload$phase $phase 0 60f"
    }
    return [dict create phases $phases taps $taps hits $hits idle_lines $idle_lines load_lines $load_lines]
}

# the 8 fF route wire from the core to the array that rt_analog puts on each of these nets
proc ::deckrun::route_wires {nets} {
    return [lmap net $nets {string cat "cwire$net $net 0 8f"}]
}

# the line with its load and idle hits beside a ring that is not kicked, vctrl driven through rtrim
proc ::deckrun::line_circuit {{ring_load caps}} {
    set nets [line_nets]
    dict with nets {}
    set lines [list \
        "vdd vdd 0 {vdd}" \
        "ven en 0 {vdd}" \
        "vclock clock_source 0 pulse(0 {vdd} 0.3n 50p 50p 0.95n 2n)" \
        "rclock clock_source clk_ref 100" \
        "vhold hold_source 0 {vdd}" \
        "rhold hold_source hold 300" \
        "vkick kick_source 0 pulse(0 0 2n 100p 100p 4n 1u)" \
        "rkick kick_source kick 300"]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "vdac$bit dac${bit}_source 0 0" "rdac$bit dac${bit}_source dac$bit 300"
    }
    lappend lines \
        "xdivider clk_ref en ck_line ck_line_b ck_ref ck_ref_b ck_div vdd 0 rt_ref_divider" \
        "xcore ck_line ck_line_b ck_ref ck_ref_b en hold kick dac0 dac1 dac2 dac3 dac4 vctrl vbref $phases $taps ref_p ref_n vdd 0 rt_core" \
        "xlineload $taps $hits vdd 0 rt_line_load" \
        "vidle idle 0 0" \
        "vbusy busy 0 {vdd}" \
        {*}$idle_lines
    if {$ring_load eq "caps"} {
        lappend lines {*}$load_lines
    } else {
        # the ring's copy of the slice array also carries the route wires from core to array
        lappend lines "xringload $phases $hits vdd 0 rt_line_load"
        lappend lines {*}[route_wires $phases]
    }
    # Tap 8 and the reference carry the converters of the PFD, whose outputs stay open, and every tap
    # carries its route wire to the line load, as in rt_analog. Without them the whole circuit's line
    # ran about 150 ps slower than this one at the trimmed vctrl.
    lappend lines "xpfd lt7 lt15 ref_p ref_n vbref en up up_b dn dn_b lead near vdd 0 rt_pfd"
    lappend lines {*}[route_wires $taps]
    lappend lines \
        "xloop vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=6" \
        "vtrim trim 0 {vdd/2}" \
        "rtrim trim vctrl 1e12"
    return [join $lines \n]
}

# Control lines of one trial, which leave the lag of tap 8 behind the reference crossing near 19 ns in
# the variable lagtext and the mean vctrl of the third cycle in controltext. Each trial starts from a
# fresh operating point. The lag is not settled at 19 ns: over 40 ns it still wanders by up to 3 ps at
# tt and drifts by 8 ps at ss_1v71_0c as the bias settles, so the trial length is part of the result.
# A search trial whose lag in the third cycle lies beyond 40 ps stops there, because the lag moved by
# at most 8 ps from the third to the fifth cycle at any corner and only its sign is used.
proc ::deckrun::lag_trial {{decide_early 0}} {
    set lines {
        "save v(ref_p) v(ref_n) v(lt7) v(lt15) v(vctrl)"
        "stop when time = 14n"
        "tran 0.1n 22n 0 50p"
        "delete all"
        "meas tran reference when v(ref_p)=v(ref_n) rise=3"
        "let window = reference - 2e-9"
        "meas tran tap when v(lt7)=v(lt15) rise=1 from=$&window"
        "meas tran control avg v(vctrl) from=9n to=13n"
        "let lag = tap - reference"
        "set controltext = \"$&control\""
    }
    if {$decide_early} {
        lappend lines "if abs(lag) < 40e-12"
    }
    lappend lines \
        "resume" \
        "meas tran reference when v(ref_p)=v(ref_n) rise=2 from=12n" \
        "let window = reference - 2e-9" \
        "meas tran tap when v(lt7)=v(lt15) rise=1 from=\$&window" \
        "let lag = tap - reference"
    if {$decide_early} {
        lappend lines "end"
    }
    lappend lines {set lagtext = "$&lag"}
    return [join $lines \n]
}

proc ::deckrun::dac_lines {variable supply} {
    set lines {}
    for {set index 0} {$index < 5} {incr index} {
        lappend lines "let volts$index = $supply*(floor($variable/[expr {1 << $index}]) - 2*floor($variable/[expr {2 << $index}]))"
        lappend lines "alter vdac$index dc = \$&volts$index"
    }
    return $lines
}

# DAC search with hold asserted as the start-up logic does it, then vctrl trimmed by secant steps
# until tap 8 crosses with the reference, so the eight line cells delay one bench clock period.
# Hold ties vctrl to vmid, so the trial that kept the searched code is already the first point of the
# trim, and the second is placed by a typical delay slope.
proc ::deckrun::operating_point_control {supply} {
    variable trim_tolerance
    variable typical_slope
    set centre [expr {$supply / 2.0}]
    set lines [list "setplot const" "let code = 0" "let holdlag = 0" "let holdcontrol = $centre"]
    foreach bit {4 3 2 1 0} {
        lappend lines "setplot const" "let trial = code + [expr {1 << $bit}]"
        lappend lines {*}[dac_lines trial $supply]
        lappend lines [lag_trial 1] {echo "search trial $&trial lag $lagtext"}
        lappend lines "setplot const" {let triallag = $lagtext} {let trialcontrol = $controltext}
        lappend lines "if triallag > 0" "let code = trial" "let holdlag = triallag" "let holdcontrol = trialcontrol" "end"
    }
    lappend lines "setplot const"
    lappend lines {*}[dac_lines code $supply]
    lappend lines {echo "search_code = $&code"}

    # no trial kept a bit, so code 0 has no hold point yet
    lappend lines "if code < 0.5" [lag_trial] "setplot const" {let holdlag = $lagtext} {let holdcontrol = $controltext} "end"

    set low [format %.6g [expr {$centre - 0.45}]]
    set high [format %.6g [expr {$centre + 0.45}]]
    lappend lines "alter vhold dc = 0" "alter rtrim 1k"
    lappend lines "setplot const" "let trim0 = holdcontrol" "let lag0 = holdlag"
    lappend lines {echo "hold point $&trim0 lag $&lag0"}
    lappend lines "let step = -lag0/($typical_slope)"
    lappend lines "if abs(step) < 0.01" "let step = 0.01" "if lag0 < 0" "let step = -0.01" "end" "end"
    lappend lines "let trim1 = trim0 + step"
    lappend lines "if trim1 > $high" "let trim1 = $high" "end" "if trim1 < $low" "let trim1 = $low" "end"
    lappend lines "alter vtrim dc = \$&trim1"
    lappend lines [lag_trial] {set lag1text = "$lagtext"} {echo "trim $&const.trim1 lag $lagtext"}
    lappend lines "setplot const" {let lag1 = $lag1text}
    lappend lines "let slope = (lag1 - lag0)/(trim1 - trim0)"
    lappend lines "repeat 5"
    lappend lines "setplot const" {let lag1 = $lag1text}
    lappend lines "if abs(lag1) < $trim_tolerance" "break" "end"
    lappend lines "let trim2 = trim1 - lag1*(trim1 - trim0)/(lag1 - lag0)"
    lappend lines "if trim2 > $high" "let trim2 = $high" "end" "if trim2 < $low" "let trim2 = $low" "end"
    lappend lines "let trim0 = trim1" "let lag0 = lag1" "let trim1 = trim2"
    lappend lines "alter vtrim dc = \$&trim1"
    lappend lines [lag_trial] {set lag1text = "$lagtext"} {echo "trim $&const.trim1 lag $lagtext"}
    lappend lines "end"
    lappend lines "setplot const" {let lag1 = $lag1text}
    lappend lines {echo "trim_vctrl = $&trim1"} {echo "trim_lag = $&lag1"} {echo "trim_slope = $&slope"}
    return [join $lines \n]
}

# searched code, trimmed vctrl, remaining lag and the line's delay slope against vctrl
proc ::deckrun::operating_point {supply} {
    set body "[line_circuit caps]\n.options klu\n.control\n[operating_point_control $supply]\n.endc\n"
    set output [run operating_point [deck "rimtimer operating point" $body]]
    return [operating_values $output]
}

proc ::deckrun::operating_values {output} {
    set code [value $output search_code]
    if {$code != int($code) || $code < 0 || $code > 31} {
        error "search code $code is no DAC code"
    }
    set lag [value $output trim_lag]
    if {abs($lag) > 2e-12} {
        error "the trim left tap 8 [expr {$lag * 1e12}] ps from the reference"
    }
    return [dict create code [expr {int($code)}] vctrl [value $output trim_vctrl] \
        lag $lag slope [value $output trim_slope]]
}

proc ::deckrun::range {count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result $index
    }
    return $result
}

# whether the header signoff wrote for this run draws mismatch, from the kit's switch
proc ::deckrun::mismatch_sample {header} {
    set found [regexp -all -inline -line -nocase {^\s*\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$} [slurp $header]]
    if {[llength $found] != 2} {
        error "$header sets MC_MM_SWITCH [expr {[llength $found] / 2}] times, not once"
    }
    set value [lindex $found 1]
    if {$value ni {0 1}} {
        error "$header sets MC_MM_SWITCH to '$value'"
    }
    return $value
}
