# mux_slice layout

# Device sizes in um, from the leaf schematics (w is the total width)
set force_nfet_w 12
set force_nfet_l 2
set force_nfet_nf 2
set force_pfet_w 1
set force_pfet_l 1
set sense_nfet_w 1
set sense_nfet_l 2
set sense_pfet_w 1
set sense_pfet_l 1
set input_pfet_w 1
set input_pfet_l 0.15
set input_nfet_w 0.5
set input_nfet_l 0.15
set pulldown_w 4
set pulldown_l 0.5
set latch_w 0.42
set latch_l 4

# Spacing and widths; gaps are measured between guard-ring centre lines
set ring_gap 0.6
set edge_gap 0.3
set rail_width 0.4
set bus_width 0.4
set track_pitch 0.8

set output_dir build/layout

# Read the generator's contact offsets; its pfet procedures set 0.32 um for the gate row
set diff_contact_offset [dict get $sky130::ruleset gate_to_diffcont]
set gate_row_offset(n) [dict get $sky130::ruleset gate_to_polycont]
set gate_row_offset(p) 0.32

if {$force_nfet_nf != 2} {
    error "mux_slice.tcl draws the force nfet with two fingers only"
}

# Snap to the 5 nm grid
proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return [format "%.3fum" [on_grid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Via from metal1 to metal2, its metal1 pad along a strip (v) or a gate row (h)
proc via1 {x y {direction v}} {
    if {$direction eq "v"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Generate one device cell, once for each set of parameters, and measure it
proc device_cell {type w l nf options} {
    global cell_cache geometry
    set key [list $type $w $l $nf $options]
    if {[info exists cell_cache($key)]} {
        return $cell_cache($key)
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf {*}$options]
    set cell_cache($key) $cell
    set saved_units [units]

    # Find the channel from the gate layer. The generator centres the cell on its
    # guard ring, so with one gate contact row the channel sits off the origin.
    # Set microns only here, because the generator draws in the default units.
    set gate_layer [dict get {nfet_g5v0d10v5 mvnfet pfet_g5v0d10v5 mvpfet nfet_01v8 nfet pfet_01v8 pfet} $type]
    load $cell
    units microns
    box values -50um -50um 50um 50um
    select clear
    select area $gate_layer
    lassign [select bbox] x1 y1 x2 y2
    select clear
    load mux_slice
    units internal
    lassign [cellname list property $cell FIXED_BBOX] r1 r2 r3 r4
    units {*}$saved_units
    set x0 [expr {($x1 + $x2) / 2.0}]
    set y0 [expr {($y1 + $y2) / 2.0}]
    set geometry($cell) [list $x0 $y0 \
        [expr {$r1 * 0.005 - $x0}] [expr {$r2 * 0.005 - $y0}] \
        [expr {$r3 * 0.005 - $x0}] [expr {$r4 * 0.005 - $y0}]]
    return $cell
}

# Guard-ring centre lines from the channel centre: left bottom right top
proc ring_of {cell} {
    global geometry
    return [lrange $geometry($cell) 2 5]
}

proc ring_height {cell} {
    lassign [ring_of $cell] left bottom right top
    return [expr {$top - $bottom}]
}

proc ring_half_width {cell} {
    lassign [ring_of $cell] left bottom right top
    return [expr {($right - $left) / 2.0}]
}

# Place a device with its channel centred on x and its guard ring on y_row
proc place {name type w l nf x y_row options} {
    global dev geometry diff_contact_offset gate_row_offset
    set cell [device_cell $type $w $l $nf $options]
    lassign $geometry($cell) x0 y0 left bottom right top
    set y [expr {$y_row - $bottom}]
    box [um [expr {$x - $x0}]] [um [expr {$y - $y0}]] [um [expr {$x - $x0}]] [um [expr {$y - $y0}]]
    getcell $cell child 0 0
    identify $name
    set dev($name,x) $x
    set dev($name,y) $y
    set dev($name,w) $w
    set dev($name,nf) $nf
    set dev($name,pitch) [expr {$l + 2 * $diff_contact_offset}]
    set dev($name,ring_bottom) [expr {$y + $bottom}]
    set dev($name,ring_top) [expr {$y + $top}]
    set dev($name,gate_row) [expr {$w / 2.0 + $gate_row_offset([string index $type 0])}]
}

# Terminal positions of a placed device
proc strip_x {name index} {
    global dev
    return [expr {$dev($name,x) + ($index - $dev($name,nf) / 2.0) * $dev($name,pitch)}]
}

proc finger_x {name index} {
    global dev
    return [expr {$dev($name,x) + ($index + 0.5 - $dev($name,nf) / 2.0) * $dev($name,pitch)}]
}

proc strip_top {name} {
    global dev
    return [expr {$dev($name,y) + $dev($name,w) / 2.0}]
}

proc strip_bottom {name} {
    global dev
    return [expr {$dev($name,y) - $dev($name,w) / 2.0}]
}

proc gate_top {name} {
    global dev
    return [expr {$dev($name,y) + $dev($name,gate_row)}]
}

proc gate_bottom {name} {
    global dev
    return [expr {$dev($name,y) - $dev($name,gate_row)}]
}

proc ring_top {name} {
    global dev
    return $dev($name,ring_top)
}

proc ring_bottom {name} {
    global dev
    return $dev($name,ring_bottom)
}

# Join a source strip to the ring metal above or below it
proc tie_to_ring {name index side} {
    set x [strip_x $name $index]
    if {$side eq "top"} {
        vwire metal1 $x [strip_top $name] [ring_top $name] 0.23
    } else {
        vwire metal1 $x [ring_bottom $name] [strip_bottom $name] 0.23
    }
}

# Gate contact rows and guard-ring sides with metal1
set switch_options {topc 0 botc 1 viagb 100}
set latch_top_options {topc 1 botc 0 viagb 100 viagt 100}
set latch_bottom_options {topc 0 botc 1 viagb 100 viagt 100}
set pulldown_options {topc 0 botc 1 viagt 100}
set input_nfet_options {topc 1 botc 0 viagb 100}
set input_pfet_options {topc 0 botc 1 viagt 100}

# Start the top cell
cellname create mux_slice
load mux_slice

# Measure every device kind
puts "mux_slice: generating devices"
set force_nfet_cell [device_cell nfet_g5v0d10v5 [expr {$force_nfet_w / $force_nfet_nf}] \
    $force_nfet_l $force_nfet_nf $switch_options]
set force_pfet_cell [device_cell pfet_g5v0d10v5 $force_pfet_w $force_pfet_l 1 $switch_options]
set sense_nfet_cell [device_cell nfet_g5v0d10v5 $sense_nfet_w $sense_nfet_l 1 $switch_options]
set sense_pfet_cell [device_cell pfet_g5v0d10v5 $sense_pfet_w $sense_pfet_l 1 $switch_options]
set latch_cell [device_cell pfet_g5v0d10v5 $latch_w $latch_l 1 $latch_top_options]
set pulldown_cell [device_cell nfet_g5v0d10v5 $pulldown_w $pulldown_l 1 $pulldown_options]
set input_nfet_cell [device_cell nfet_01v8 $input_nfet_w $input_nfet_l 1 $input_nfet_options]
set input_pfet_cell [device_cell pfet_01v8 $input_pfet_w $input_pfet_l 1 $input_pfet_options]
foreach kind {force_nfet force_pfet sense_nfet sense_pfet latch pulldown input_nfet input_pfet} {
    set half_width($kind) [ring_half_width [set ${kind}_cell]]
    set height($kind) [ring_height [set ${kind}_cell]]
}
set pitch(force_pfet) [expr {$force_pfet_l + 2 * $diff_contact_offset}]
set pitch(sense_pfet) [expr {$sense_pfet_l + 2 * $diff_contact_offset}]
set pitch(pulldown) [expr {$pulldown_l + 2 * $diff_contact_offset}]
set pitch(input) [expr {$input_nfet_l + 2 * $diff_contact_offset}]

# Rows, bottom up: inverter nfet, inverter pfet, pull-downs, latch pfets,
# gate jogs, switch nfets, group buses, switch pfets, line wires.
# The 2 um above the inverter pfet keeps its VDD well clear of the thick-oxide area,
# and the 1.3 um between an nfet ring and a pfet ring keeps the n-tap off the p-tap.
set y_input_nfet 0.5
set y_input_pfet [expr {$y_input_nfet + $height(input_nfet) + 1.0}]
set y_pulldown [expr {$y_input_pfet + $height(input_pfet) + 2.0}]
set y_latch [expr {$y_pulldown + $height(pulldown) + 1.3}]
set y_jog [expr {$y_latch + $height(latch)}]
set y_nswitch [expr {$y_jog + 3 * $track_pitch}]
set nswitch_height [expr {max($height(force_nfet), $height(sense_nfet))}]
set y_bus [expr {$y_nswitch + $nswitch_height}]
set y_pswitch [expr {$y_bus + 3 * $track_pitch}]
set pswitch_height [expr {max($height(force_pfet), $height(sense_pfet))}]
set y_line [expr {$y_pswitch + $pswitch_height + 0.8}]
set y_edge [expr {$y_line + 0.6}]

set y_on_jog [expr {$y_jog + $track_pitch}]
set y_on_b_jog [expr {$y_jog + 2 * $track_pitch}]
set y_force_group [expr {$y_bus + $track_pitch}]
set y_sense_group [expr {$y_bus + 2 * $track_pitch}]

# Column widths
set force_width [expr {2 * $half_width(force_nfet) + $ring_gap}]
set sense_width [expr {2 * $half_width(sense_nfet) + $ring_gap}]
set shifter_width [expr {4 * $half_width(latch) + $ring_gap + 2 * $edge_gap}]
proc column_width {force_count} {
    global force_width sense_width shifter_width edge_gap ring_gap
    set switches [expr {$force_count * $force_width + $sense_width - $ring_gap + 2 * $edge_gap}]
    return [expr {max($switches, $shifter_width)}]
}
set line_pitch [column_width 1]

# Level shifter of one column
proc shifter {column x_left width} {
    global dev pitch half_width height ring_gap edge_gap
    global latch_w latch_l pulldown_w pulldown_l
    global input_nfet_w input_nfet_l input_pfet_w input_pfet_l
    global latch_top_options latch_bottom_options pulldown_options
    global input_nfet_options input_pfet_options
    global y_input_nfet y_input_pfet y_pulldown y_latch

    set x0 [expr {$x_left + ($width - 4 * $half_width(latch) - $ring_gap) / 2.0}]

    # Place the latch pfets, ON_B side left, and the pull-downs under their drains
    set x_latch_b [expr {$x0 + $half_width(latch)}]
    set x_latch [expr {$x_latch_b + 2 * $half_width(latch) + $ring_gap}]
    set y $y_latch
    place latch_b$column pfet_g5v0d10v5 $latch_w $latch_l 1 $x_latch_b $y $latch_top_options
    place latch$column pfet_g5v0d10v5 $latch_w $latch_l 1 $x_latch $y $latch_bottom_options
    set x_on_b [strip_x latch_b$column 1]
    set x_on [strip_x latch$column 0]

    set y $y_pulldown
    place pulldown_b$column nfet_g5v0d10v5 $pulldown_w $pulldown_l 1 \
        [expr {$x_on_b - $pitch(pulldown) / 2.0}] $y $pulldown_options
    place pulldown$column nfet_g5v0d10v5 $pulldown_w $pulldown_l 1 \
        [expr {$x_on + $pitch(pulldown) / 2.0}] $y $pulldown_options
    set x_in $dev(pulldown_b$column,x)
    set x_in_b $dev(pulldown$column,x)

    # Place the inverter under the ON pull-down, its drains on the IN_B line
    set x_input [expr {$x_in_b - $pitch(input) / 2.0}]
    place input_n$column nfet_01v8 $input_nfet_w $input_nfet_l 1 $x_input \
        $y_input_nfet $input_nfet_options
    place input_p$column pfet_01v8 $input_pfet_w $input_pfet_l 1 $x_input \
        $y_input_pfet $input_pfet_options

    # Tie sources to their rings
    tie_to_ring latch_b$column 0 bottom
    tie_to_ring latch$column 1 top
    tie_to_ring pulldown_b$column 0 top
    tie_to_ring pulldown$column 1 top
    tie_to_ring input_n$column 0 bottom
    tie_to_ring input_p$column 0 top

    # Cross-couple the latch through its gate rows
    set y_gate [gate_top latch_b$column]
    hwire metal1 $dev(latch_b$column,x) [expr {$x_on + 0.16}] $y_gate 0.23
    via1 $x_on $y_gate h
    set y_gate [gate_bottom latch$column]
    hwire metal1 [expr {$x_on_b - 0.16}] $dev(latch$column,x) $y_gate 0.23
    via1 $x_on_b $y_gate h

    # Contact the drains on the ON and ON_B lines
    via1 $x_on_b $dev(latch_b$column,y)
    via1 $x_on $dev(latch$column,y)
    set y_drain [expr {[strip_top pulldown_b$column] - 0.16}]
    via1 $x_on_b $y_drain
    via1 $x_on $y_drain

    # Join the inverter gates and bring IN out to the left
    set y_low [gate_top input_n$column]
    set y_high [gate_bottom input_p$column]
    vwire metal1 $x_input $y_low $y_high 0.29
    set y_mid [expr {([ring_top input_n$column] + [ring_bottom input_p$column]) / 2.0}]
    hwire metal1 [expr {$x_in - 0.16}] [expr {$x_input + 0.145}] $y_mid 0.23
    via1 $x_in $y_mid h

    # Wire the inverter drains and both pull-down gates
    via1 $x_in_b $dev(input_n$column,y)
    via1 $x_in_b $dev(input_p$column,y)
    set y_in_b_gate [gate_bottom pulldown$column]
    via1 $x_in_b $y_in_b_gate h
    vwire metal2 $x_in_b $dev(input_n$column,y) $y_in_b_gate 0.26
    set y_in_gate [gate_bottom pulldown_b$column]
    via1 $x_in $y_in_gate h
    vwire metal2 $x_in 0 $y_in_gate 0.26

    return [list $x_in $x_on $x_on_b $y_drain]
}

# Drop one source-drain strip of a switch device on a group bus in metal3: an nfet strip from its
# top end, a pfet strip from its bottom end
proc drop_on_bus {name index y_bus end} {
    set x_strip [strip_x $name $index]
    if {$end eq "top"} {
        set y_via [expr {[strip_top $name] - 0.16}]
    } else {
        set y_via [expr {[strip_bottom $name] + 0.16}]
    }
    via1 $x_strip $y_via
    vwire metal2 $x_strip $y_via $y_bus 0.26
    via2 $x_strip $y_bus
}

# Switches of one column: force transmission gates, then one sense gate
proc switches {column x_left width force_count} {
    global dev pitch half_width height ring_gap edge_gap
    global force_nfet_w force_nfet_l force_nfet_nf force_pfet_w force_pfet_l
    global sense_nfet_w sense_nfet_l sense_pfet_w sense_pfet_l switch_options
    global force_width sense_width y_nswitch y_pswitch y_bus y_line
    global y_force_group y_sense_group

    set used [expr {$force_count * $force_width + $sense_width - $ring_gap}]
    set x [expr {$x_left + ($width - $used) / 2.0}]
    set force_wires {}
    set nfets {}
    set pfets {}

    # Place each force gate with the pfet's left strip over the nfet's middle strip
    for {set i 0} {$i < $force_count} {incr i} {
        set n force_n$column$i
        set p force_p$column$i
        set x_n [expr {$x + $half_width(force_nfet)}]
        place $n nfet_g5v0d10v5 [expr {$force_nfet_w / $force_nfet_nf}] $force_nfet_l \
            $force_nfet_nf $x_n $y_nswitch $switch_options
        place $p pfet_g5v0d10v5 $force_pfet_w $force_pfet_l 1 \
            [expr {$x_n + $pitch(force_pfet) / 2.0}] \
            $y_pswitch $switch_options
        lappend nfets $n
        lappend pfets $p

        # Run the line side up through the pfet
        set x_wire [strip_x $n 1]
        via1 $x_wire [expr {[strip_top $n] - 0.16}]
        via1 $x_wire $dev($p,y)
        vwire metal2 $x_wire [expr {[strip_top $n] - 0.16}] $y_line 0.26
        lappend force_wires $x_wire

        # Drop the group side on the force group bus
        foreach index {0 2} {
            drop_on_bus $n $index $y_force_group top
        }
        drop_on_bus $p 1 $y_force_group bottom
        set x [expr {$x + $force_width}]
    }
    set x_force_edge [expr {max([strip_x $n 2], [strip_x $p 1])}]

    # Place the sense gate with both left strips on the line side
    set n sense_n$column
    set p sense_p$column
    set x_n [expr {$x + $half_width(sense_nfet)}]
    place $n nfet_g5v0d10v5 $sense_nfet_w $sense_nfet_l 1 $x_n \
        $y_nswitch $switch_options
    set x_sense [strip_x $n 0]
    place $p pfet_g5v0d10v5 $sense_pfet_w $sense_pfet_l 1 \
        [expr {$x_sense + $pitch(sense_pfet) / 2.0}] \
        $y_pswitch $switch_options
    lappend nfets $n
    lappend pfets $p

    # Run the line side up, and drop the group side on the sense group bus
    via1 $x_sense [expr {[strip_top $n] - 0.16}]
    via1 $x_sense $dev($p,y)
    vwire metal2 $x_sense [expr {[strip_top $n] - 0.16}] $y_line 0.26

    drop_on_bus $n 1 $y_sense_group top
    drop_on_bus $p 1 $y_sense_group bottom

    # Join the gate rows, ON along the nfets and ON_B along the pfets
    set first [lindex $nfets 0]
    set x1 [expr {[finger_x $first 0] - $force_nfet_l / 2.0 + 0.02}]
    set x2 [expr {$dev($n,x) + $sense_nfet_l / 2.0 - 0.02}]
    set y_on_row [gate_bottom $n]
    hwire metal1 $x1 $x2 $y_on_row 0.23
    set first [lindex $pfets 0]
    set x1 [expr {$dev($first,x) - $force_pfet_l / 2.0 + 0.02}]
    set x2 [expr {$dev($p,x) + $sense_pfet_l / 2.0 - 0.02}]
    set y_on_b_row [gate_bottom $p]
    hwire metal1 $x1 $x2 $y_on_b_row 0.23

    # Bring the gate lines in between the last force gate and the sense gate
    set x_on_b [expr {($x_force_edge + $x_sense) / 2.0}]
    return [list $force_wires $x_sense $x_on_b $y_on_row $y_on_b_row]
}

# One column: level shifter, switches, and the gate lines between them
proc column {column x_left width force_count} {
    global y_on_jog y_on_b_jog y_nswitch y_pswitch track_pitch
    lassign [shifter $column $x_left $width] x_in x_on_shifter x_on_b_shifter y_shifter
    lassign [switches $column $x_left $width $force_count] \
        force_wires x_sense x_on_b y_on_row y_on_b_row

    # Jog ON and ON_B across in metal3. ON lands beside ON_B, on the side away
    # from the ON_B line below, which passes its track.
    set x_on [expr {$x_on_b + $track_pitch}]
    if {abs($x_on - $x_on_b_shifter) < 0.6} {
        set x_on [expr {$x_on_b - $track_pitch}]
    }
    if {abs($x_on - $x_on_b_shifter) < 0.6} {
        error "mux_slice.tcl: no room for the ON line in column $column"
    }
    vwire metal2 $x_on_shifter $y_shifter $y_on_jog 0.26
    vwire metal2 $x_on_b_shifter $y_shifter $y_on_b_jog 0.26
    via2 $x_on_shifter $y_on_jog
    via2 $x_on $y_on_jog
    hwire metal3 $x_on_shifter $x_on $y_on_jog 0.4
    via2 $x_on_b_shifter $y_on_b_jog
    via2 $x_on_b $y_on_b_jog
    hwire metal3 $x_on_b_shifter $x_on_b $y_on_b_jog 0.4
    vwire metal2 $x_on $y_on_jog $y_on_row 0.26
    via1 $x_on $y_on_row h
    vwire metal2 $x_on_b $y_on_b_jog $y_on_b_row 0.26
    via1 $x_on_b $y_on_b_row h

    return [list $x_in $force_wires $x_sense]
}

# Label a port on a metal rectangle
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# Draw the bit-line columns. The line pin is the Kelvin junction, the one
# place where the force and sense wires meet.
puts "mux_slice: drawing eight bit-line columns and the level-2 column"
set pin_half 0.3
for {set k 0} {$k < 8} {incr k} {
    set x_left [expr {$k * $line_pitch}]
    lassign [column $k $x_left $line_pitch 1] x_in force_wires x_sense
    set x_force [lindex $force_wires 0]
    set x_pin [expr {($x_force + $x_sense) / 2.0}]
    hwire metal2 [expr {$x_force - 0.13}] [expr {$x_sense + 0.13}] $y_line 0.4
    pin LINE$k metal2 [expr {$x_pin - $pin_half}] [expr {$y_line - 0.2}] \
        [expr {$x_pin + $pin_half}] $y_edge
    pin SEL1_$k metal2 [expr {$x_in - 0.13}] 0 [expr {$x_in + 0.13}] 0.5
}

# Draw the level-2 column, two force gates in parallel and one sense gate
set x_left [expr {8 * $line_pitch}]
set group_width [column_width 2]
lassign [column 8 $x_left $group_width 2] x_in force_wires x_sense
set x1 [lindex $force_wires 0]
set x2 [lindex $force_wires end]
hwire metal2 [expr {$x1 - 0.13}] [expr {$x2 + 0.13}] $y_line 0.4
set x_pin [expr {($x1 + $x2) / 2.0}]
pin FORCE_BUS metal2 [expr {$x_pin - $pin_half}] [expr {$y_line - 0.2}] \
    [expr {$x_pin + $pin_half}] $y_edge
pin SENSE_BUS metal2 [expr {$x_sense - $pin_half}] [expr {$y_line - 0.2}] \
    [expr {$x_sense + $pin_half}] $y_edge
pin SEL2 metal2 [expr {$x_in - 0.13}] 0 [expr {$x_in + 0.13}] 0.5
set x_right [expr {$x_left + $group_width}]

# Run the group buses
hwire metal3 0 $x_right $y_force_group $bus_width
hwire metal3 0 $x_right $y_sense_group $bus_width

# Lay rails on the guard-ring metal, strapped at the left end
set x_vss_strap -0.6
set x_vddh_strap -1.4
set vss_rails [list $y_input_nfet [expr {$y_pulldown + $height(pulldown)}] $y_nswitch]
set vddh_rails [list $y_latch [expr {$y_latch + $height(latch)}] $y_pswitch]
foreach y $vss_rails {
    hwire metal1 [expr {$x_vss_strap - 0.2}] $x_right $y $rail_width
    via1 $x_vss_strap $y
}
foreach y $vddh_rails {
    hwire metal1 [expr {$x_vddh_strap - 0.2}] $x_right $y $rail_width
    via1 $x_vddh_strap $y
}
set y_vdd [expr {$y_input_pfet + $height(input_pfet)}]
hwire metal1 -0.2 $x_right $y_vdd $rail_width
pin VSS metal2 [expr {$x_vss_strap - 0.2}] [lindex $vss_rails 0] \
    [expr {$x_vss_strap + 0.2}] [lindex $vss_rails end]
pin VDDH metal2 [expr {$x_vddh_strap - 0.2}] [lindex $vddh_rails 0] \
    [expr {$x_vddh_strap + 0.2}] [lindex $vddh_rails end]
pin VDD metal1 -0.2 [expr {$y_vdd - $rail_width / 2.0}] 0.6 [expr {$y_vdd + $rail_width / 2.0}]

# Merge the wells, VDD under the inverter pfets and VDDH under each pfet row
set margin 0.265
hwire nwell [expr {-$margin}] [expr {$x_right + $margin}] \
    [expr {$y_input_pfet + $height(input_pfet) / 2.0}] \
    [expr {$height(input_pfet) + 2 * $margin}]
set margin 0.475
hwire nwell [expr {-$margin}] [expr {$x_right + $margin}] \
    [expr {$y_latch + $height(latch) / 2.0}] [expr {$height(latch) + 2 * $margin}]
hwire nwell [expr {-$margin}] [expr {$x_right + $margin}] \
    [expr {$y_pswitch + $pswitch_height / 2.0}] [expr {$pswitch_height + 2 * $margin}]

# Write the layout
select top cell
puts "mux_slice: bit-line pitch [format %.3f $line_pitch] um, level-2 column [format %.3f $group_width] um"
puts "mux_slice: [format %.3f [expr {$x_right - $x_vddh_strap + 0.2}]] um by [format %.3f $y_edge] um"
file mkdir $output_dir
gds write $output_dir/mux_slice.gds
puts "mux_slice: wrote $output_dir/mux_slice.gds"
quit -noprompt
