file mkdir build/layout
cd build/layout
foreach stale [glob -nocomplain *.mag preamp.gds] { file delete $stale }

drc off
units internal
snap internal
load preamp
box values 0 0 0 0

proc grid {value} { expr {round($value * 200.0)} }

proc paint_box {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half_x {half_y ""}} {
    if {$half_y eq ""} { set half_y $half_x }
    paint_box $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16 0.13
    square metal2 $x $y 0.16 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.15 0.185
    square metal3 $x $y 0.2 0.2
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.2 0.2
    square metal4 $x $y 0.2 0.2
    square via3 $x $y 0.16
}

# metal2 risers are kept for the spacing check at the end
set risers {}

proc riser {net x y1 y2} {
    global risers
    paint_box metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    lappend risers [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

# place a generated cell with its origin at x y, upside down if asked; left is the
# distance from the origin to the cell's left edge where the cell is not centred
proc place {name x y flip {left ""}} {
    select cell $name
    if {$flip} { upsidedown }
    lassign [instance list abutment $name] ax1 ay1 ax2 ay2
    lassign [box values] bx1 by1
    if {$left eq ""} {
        set dx [expr {[grid $x] - ($ax1 + $ax2) / 2}]
    } else {
        set dx [expr {[grid $x] - $ax1 - [grid $left]}]
    }
    set dy [expr {[grid $y] - ($ay1 + $ay2) / 2}]
    move to [expr {$bx1 + $dx}] [expr {$by1 + $dy}]
    select clear
}

# channel tracks, metal3, one per net
array set track {}
array set reach {}

proc channel {name base nets} {
    global track
    set index 0
    foreach net $nets {
        set track($name,$net) [expr {$base + 1.0 + 0.8 * $index}]
        incr index
    }
}

proc touch {name net x} {
    global reach
    lappend reach($name,$net) $x
}

proc drop {name net x y} {
    global track
    set level $track($name,$net)
    riser $net $x $y $level
    via2 $x $level
    touch $name $net $x
}

# transistors from the kit generator: stripes and gates name a net each;
# a stripe or gate on the body net is tied to the guard ring
array set device {}
array set bar_order {}

proc mos {name model w l nf x y flip body stripes gates} {
    global device bar_order
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::$model $name w $w l $l nf $nf topc 1 botc 0 viagb 100 viagt 100
    place $name $x $y $flip

    set pitch [expr {$l + 0.29}]
    if {[string match *pfet* $model]} {
        set offset 0.18; set pad_gap 0.205; set ring 0.77
    } else {
        set offset 0.155; set pad_gap 0.16; set ring 0.745
    }
    set sign [expr {$flip ? -1 : 1}]
    set stripe_low [expr {-$w / 2.0 - $offset}]
    set stripe_high [expr {$w / 2.0 - $offset}]
    set pad_low [expr {$stripe_high + $pad_gap}]
    set half_height [expr {$w / 2.0 + $ring}]
    set device($name) [list $x $y $sign $pitch $nf $l $stripe_low $stripe_high $pad_low $half_height $body]

    # contacts on all four sides of the ring collide at its corners, so the generator puts metal on
    # the top and bottom sides only, and the left and right sides get bare metal here to close the frame
    set half_width [expr {$nf * $pitch / 2.0 + 0.685}]
    foreach cx [list [expr {$x - $half_width}] [expr {$x + $half_width - 0.23}]] {
        paint_box metal1 $cx [expr {$y - $half_height}] [expr {$cx + 0.23}] [expr {$y + $half_height}]
    }

    # source rails into the ring
    for {set k 0} {$k <= $nf} {incr k} {
        if {[lindex $stripes $k] ne $body} continue
        set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
        paint_box metal1 [expr {$sx - 0.115}] [expr {$y - $sign * $half_height}] \
            [expr {$sx + 0.115}] [expr {$y + $sign * ($stripe_low + 0.1)}]
    }

    # gate bars, and dummy gates into the ring
    for {set k 0} {$k < $nf} {incr k} {
        set net [lindex $gates $k]
        set fx [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}]
        set half [expr {$l / 2.0 - 0.02}]
        if {$net eq $body} {
            paint_box metal1 [expr {$fx - $half}] [expr {$y + $sign * $pad_low}] \
                [expr {$fx + $half}] [expr {$y + $sign * $half_height}]
        } elseif {$k > 0 && [lindex $gates [expr {$k - 1}]] eq $net} {
            set px [expr {$fx - $pitch}]
            paint_box metal1 $px [expr {$y + $sign * $pad_low}] $fx [expr {$y + $sign * ($pad_low + 0.23)}]
        }
    }

    # drain and source bars in metal2, one level per net; where bar_order names the nets, each
    # takes its own level in that order, so that a riser from a lower bar passes the bars above
    set order {}
    foreach net $stripes {
        if {$net ne $body && [lsearch $order $net] < 0} { lappend order $net }
    }
    set ordered [info exists bar_order($name)]
    if {$ordered} { set order $bar_order($name) }
    set level 0
    foreach net $order {
        set count [llength [lsearch -all -exact $stripes $net]]
        if {$w < 1.2} {
            set ly [expr {($stripe_low + $stripe_high) / 2.0}]
        } else {
            set ly [expr {$stripe_low + 0.35 + 0.7 * $level}]
            if {$count > 1 || $ordered} { incr level }
        }
        set xs {}
        for {set j 0} {$j <= $nf} {incr j} {
            if {[lindex $stripes $j] ne $net} continue
            set sx [expr {$x + ($j - $nf / 2.0) * $pitch}]
            via1 $sx [expr {$y + $sign * $ly}]
            lappend xs $sx
        }
        if {[llength $xs] > 1} {
            paint_box metal2 [lindex $xs 0] [expr {$y + $sign * $ly - 0.16}] [lindex $xs end] [expr {$y + $sign * $ly + 0.16}]
        }
        dict set device(levels,$name) $net $ly
    }
}

# a stripe's net leaves through a metal2 riser to its channel track

proc stripe_out {name k channel} {
    global device stripe_nets
    lassign $device($name) x y sign pitch nf
    set net [lindex $stripe_nets($name) $k]
    set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
    drop $channel $net $sx [expr {$y + $sign * [dict get $device(levels,$name) $net]}]
}

# a gate bar leaves at offset dx from the device centre, the bar stretched to reach it
proc gate_out {name net dx channel} {
    global device
    lassign $device($name) x y sign pitch nf l stripe_low stripe_high pad_low half_height body
    set gx [expr {$x + $dx}]
    set gy [expr {$y + $sign * ($pad_low + 0.115)}]
    paint_box metal1 [expr {$gx - 0.16}] [expr {$y + $sign * $pad_low}] [expr {$gx + 0.16}] [expr {$y + $sign * ($pad_low + 0.23)}]
    set nearest ""
    for {set k 0} {$k < $nf} {incr k} {
        set fx [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}]
        if {$nearest eq "" || abs($fx - $gx) < abs($nearest - $gx)} { set nearest $fx }
    }
    paint_box metal1 $nearest [expr {$y + $sign * $pad_low}] $gx [expr {$y + $sign * ($pad_low + 0.23)}]
    via1 $gx $gy
    drop $channel $net $gx $gy
}

array set stripe_nets {}

proc transistor {name model w l nf x y flip body stripes gates} {
    global stripe_nets
    set stripe_nets($name) $stripes
    mos $name $model $w $l $nf $x $y $flip $body $stripes $gates
}

proc repeat {count net} { lrepeat $count $net }

# fingers with one dummy at each end, sources on the body net
proc dummied {body drain count gate} {
    set stripes [list $body]
    for {set k 0} {$k <= $count} {incr k} {
        lappend stripes [expr {$k % 2 ? $drain : $body}]
    }
    lappend stripes $body
    return [list $stripes [concat [list $body] [lrepeat $count $gate] [list $body]]]
}

# ring bridges between neighbours in a row
proc bridge {x1 x2 y1 y2} { paint_box metal1 $x1 $y1 $x2 $y2 }

# rows and channels
set nmos sky130_fd_pr__nfet_01v8
set nmos_lvt sky130_fd_pr__nfet_01v8_lvt
set pmos sky130_fd_pr__pfet_01v8
set pmos_lvt sky130_fd_pr__pfet_01v8_lvt

channel one 4.49 {sink sink_quiet fold gain_sink pcascode_gate}
channel two 21.67 {vss sink_quiet cascode_gate fold mirror gain_sink gain out in pcascode_gate load_source filter sink cascode_raw}
# the input device's well is on vin_ref, so the rows around it stand off by n-well spacing;
# everything from the mirror row up is lifted for it
set lift 0.8
proc up {y} { global lift; expr {$y + $lift} }

channel three [up 58.65] {vss cascode_raw sink pdiode pcascode_gate gain mirror load_source vbp out}
# in and fb kept two tracks apart under the array
channel right 0.0 {in spare t8 t4 t2 t1 spare fb}
# code lines below the trim switches, and vdda from the supply bar for their well
channel codes -12.8 {vdda code0 codeb0 code1 codeb1 code2 codeb2 code3 codeb3}

# folding sinks, two rows facing channel one
lassign [dummied vss fold 10 sink_quiet] sink_stripes sink_gates
foreach {row y flip} {A 2.245 0 B 11.935 1} {
    transistor XM8$row $nmos 3 10 1 5.83 $y $flip vss {vss gain_sink} {sink_quiet}
    stripe_out XM8$row 1 one
    gate_out XM8$row sink_quiet 0 one
    transistor XM2$row $nmos 3 10 12 75.085 $y $flip vss $sink_stripes $sink_gates
    stripe_out XM2$row 2 one
    gate_out XM2$row sink_quiet -25.725 one
    if {$row eq "A"} {
        transistor XM12 $nmos 3 10 1 144.34 $y $flip vss {vss sink} {sink}
        gate_out XM12 sink 0 one
        stripe_out XM12 1 one
    } else {
        transistor XM19 $nmos 3 10 1 144.34 $y $flip vss {vss pcascode_gate} {sink_quiet}
        gate_out XM19 sink_quiet 0 one
        stripe_out XM19 1 one
    }
}
foreach {y1 y2} {0 4.49 9.69 14.18} {
    bridge 11.66 12.66 $y1 $y2
    bridge 137.51 138.51 $y1 $y2
}
paint_box metal1 0 14.18 150.17 15.18

# gate filter capacitors, folding and gain node cascodes, output sink
transistor XM15 $nmos 5 5 20 88.675 18.425 0 vss [repeat 21 vss] [repeat 20 sink_quiet]
gate_out XM15 sink_quiet -2.645 two
transistor XM17 $nmos 5 5 4 22.825 18.425 0 vss [repeat 5 vss] [repeat 4 cascode_gate]
gate_out XM17 cascode_gate -2.645 two
transistor XM3 $nmos_lvt 5 0.5 2 1.475 18.425 0 vss {fold mirror fold} {cascode_gate cascode_gate}
stripe_out XM3 0 two
stripe_out XM3 1 two
gate_out XM3 cascode_gate 0.94 two
transistor XM7 $nmos_lvt 5 0.5 2 5.425 18.425 0 vss {gain_sink gain gain_sink} {cascode_gate cascode_gate}
stripe_out XM7 0 two
stripe_out XM7 1 two
gate_out XM7 cascode_gate 0.94 two
transistor XM9 $nmos 3 1 1 9.23 17.425 0 vss {vss out} {gain}
stripe_out XM9 1 two
gate_out XM9 gain 0 two
bridge 2.95 3.95 15.18 21.67
bridge 6.9 7.9 15.18 19.67
bridge 10.56 11.56 15.18 19.67
bridge 34.09 35.09 15.18 21.67
via1 30.0 21.555
drop two vss 30.0 21.555

# input device, pmos cascode and gate filters, facing channel two
lassign [dummied vin_ref fold 40 in] input_stripes input_gates
transistor XM1 $pmos_lvt 12.5 0.7 42 27.805 41.09 1 vin_ref $input_stripes $input_gates
stripe_out XM1 20 two
gate_out XM1 in 4.455 two
transistor XM6 $pmos_lvt 8 0.5 4 2.265 43.34 1 vdda {load_source gain load_source gain load_source} [repeat 4 pcascode_gate]
stripe_out XM6 0 two
stripe_out XM6 3 two
gate_out XM6 pcascode_gate -0.395 two
foreach {name x source drain} {XM13 61.91 sink filter XM14 84.57 filter sink_quiet XM16 107.23 cascode_raw cascode_gate} {
    transistor $name $pmos_lvt 0.42 20 1 $x 47.13 1 vdda [list $source $drain] {vss}
    stripe_out $name 0 two
    stripe_out $name 1 two
    gate_out $name vss 0 two
}
bridge 72.74 73.74 46.15 48.11
bridge 95.4 96.4 46.15 48.11
# the filters' rings reach vdda over the input device's ring, clear of it
paint_box metal1 51.08 48.11 118.06 [up 49.11]
paint_box metal1 30.0 48.6 51.5 [up 49.11]

# pmos mirror with its diode, output source and cascode reference source
set mirror_stripes {vdda vdda mirror vdda mirror vdda load_source vdda load_source vdda pdiode vdda vdda}
set mirror_gates [concat vdda [repeat 8 mirror] {pdiode pdiode vdda}]
transistor MIR $pmos_lvt 8 1 12 8.425 [up 53.88] 0 vdda $mirror_stripes $mirror_gates
stripe_out MIR 2 three
stripe_out MIR 6 three
stripe_out MIR 10 three
gate_out MIR mirror -1.935 three
gate_out MIR pdiode 5.805 three
set source_stripes {vdda vdda}
for {set k 2} {$k <= 12} {incr k} { lappend source_stripes [expr {$k % 2 ? "vdda" : "out"}] }
lappend source_stripes vdda cascode_raw vdda vdda
transistor XM10 $pmos 8 1 16 28.855 [up 53.88] 0 vdda $source_stripes [concat vdda [repeat 14 vbp] vdda]
stripe_out XM10 8 three
stripe_out XM10 14 three
gate_out XM10 vbp -5.805 three
touch three vbp 25.0
bridge 16.85 17.85 [up 49.11] [up 58.65]

# supply bars and wells
paint_box metal1 -1.5 0 0.23 21.67
paint_box metal1 -1.5 34.07 0.23 [up 58.65]
paint_box nwell -0.15 [up 48.96] 118.21 [up 58.8]
paint_box nwell -0.15 38.42 4.68 [up 48.96]
paint_box nwell 50.93 46.0 118.21 [up 48.96]
paint_box nwell 6.18 33.92 49.43 48.26

# reference resistors and the miller network above channel three
# the wider units come from the 0.69 um generator with its width limit lifted; metal goes on two
# opposite sides of the ring only, because two adjacent sides put their contacts too close at the corner
proc resistor {name w l count x y sides} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    set extra [expr {$w > 0.69 ? [list wmax $w] : {}}]
    set vias [expr {$sides eq "ends" ? {viagb 100 viagt 100} : {viagl 100 viagr 100}}]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name w $w l $l nx $count {*}$extra {*}$vias
    place $name $x $y 0
}

resistor RN 1 30 2 16.0 [up 85.61] ends
resistor RP 1 38 2 20.84 [up 89.61] ends
resistor RZ 0.69 30 1 12.0 [up 85.61] ends
foreach {x y top bottom_left bottom_right} [list \
    16.0 [up 85.61] 14.945 cascode_raw sink \
    20.84 [up 89.61] 18.945 pdiode pcascode_gate \
] {
    paint_box metal1 [expr {$x - 1.19}] [expr {$y + $top}] [expr {$x + 1.19}] [expr {$y + $top + 2.105}]
    via1 [expr {$x - 0.74}] [expr {$y - $top - 1.0}]
    drop three $bottom_left [expr {$x - 0.74}] [expr {$y - $top - 1.0}]
    via1 [expr {$x + 0.74}] [expr {$y - $top - 1.0}]
    drop three $bottom_right [expr {$x + 0.74}] [expr {$y - $top - 1.0}]
}
via1 12.0 [up 69.665]
drop three gain 12.0 [up 69.665]
foreach {x bottom} [list 11.175 [up 67.96] 17.6 [up 67.96] 19.22 [up 67.96]] {
    via1 $x $bottom
    drop three vss $x $bottom
}

# miller capacitor, its zero resistor on the top plate
box values [grid 35.0] [grid [up 97.0]] [grid 35.0] [grid [up 97.0]]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCC w 11.3 l 11.3
place XCC 35.0 [up 97.0] 0 6.58
via1 12.0 [up 101.0]
paint_box metal2 11.85 [up 101.0] 12.15 [up 102.0]
via2 12.0 [up 102.0]
paint_box metal3 12.0 [up 101.8] 12.9 [up 102.2]
via3 12.9 [up 102.0]
paint_box metal4 12.9 [up 101.8] 31.0 [up 102.2]
paint_box metal4 41.12 [up 91.3] 41.52 $track(three,out)
via3 41.32 $track(three,out)
touch three out 41.32

# feedback resistor array: R1 from fb to in, then R2 from in through its code segments to fb,
# in one row of units with a dummy at each end
set unit_l 59.9
set r1_units 12
set unit_count [expr {$r1_units + 27 + 2}]
set unit_pitch 1.17
set half_units [expr {($unit_count - 1) / 2}]
set array_x [expr {160.0 + $half_units * $unit_pitch + 1.025}]
set array_half [expr {$unit_l / 2.0 + 2.76}]
set array_y [expr {9.0 + $array_half}]
set head_inner [expr {$unit_l / 2.0 - 0.055}]
resistor FBR 0.69 $unit_l $unit_count $array_x $array_y sides
proc unit_x {k} { global unit_pitch array_x half_units; expr {$array_x + ($k - $half_units) * $unit_pitch} }
proc strap {k side} {
    global array_y head_inner
    if {$side eq "top"} {
        set y1 [expr {$array_y + $head_inner}]
    } else {
        set y1 [expr {$array_y - $head_inner - 2.105}]
    }
    paint_box metal1 [expr {[unit_x $k] - 0.295}] $y1 [expr {[unit_x [expr {$k + 1}]] + 0.295}] [expr {$y1 + 2.105}]
}
for {set k 1} {$k < $r1_units} {incr k} { strap $k [expr {($k - 1) % 2 ? "bottom" : "top"}] }
strap $r1_units bottom
set r2_first [expr {$r1_units + 1}]
for {set k $r2_first} {$k < $r2_first + 26} {incr k} { strap $k [expr {($k - $r2_first) % 2 ? "bottom" : "top"}] }
set ring_edge [expr {$half_units * $unit_pitch + 1.025}]
foreach {k edge} [list 0 -$ring_edge [expr {$unit_count - 1}] $ring_edge] {
    foreach y1 [list [expr {$array_y - $head_inner - 2.105}] [expr {$array_y + $head_inner}]] {
        paint_box metal1 [unit_x $k] $y1 [expr {$array_x + $edge}] [expr {$y1 + 2.105}]
    }
}
set head_low [expr {$array_y - $head_inner - 1.05}]
foreach {k net} [list 1 fb $r1_units in [expr {$r1_units + 12}] t8 [expr {$r1_units + 20}] t4 \
        [expr {$r1_units + 24}] t2 [expr {$r1_units + 26}] t1] {
    via1 [unit_x $k] $head_low
    drop right $net [unit_x $k] $head_low
}
set fb_unit [expr {$r1_units + 27}]
set fb_top [expr {$array_y + $head_inner + 1.05}]
set fb_over [expr {$array_y + $array_half + 0.6}]
set fb_x 210.0
via1 [unit_x $fb_unit] $fb_top
paint_box metal2 [expr {[unit_x $fb_unit] - 0.15}] $fb_top [expr {[unit_x $fb_unit] + 0.15}] [expr {$fb_over + 0.15}]
paint_box metal2 [expr {[unit_x $fb_unit] - 0.15}] [expr {$fb_over - 0.15}] [expr {$fb_x + 0.15}] [expr {$fb_over + 0.15}]
drop right fb $fb_x $fb_over

# substrate ring of the array joined to the sink row
paint_box metal1 149.94 1.5 160.23 2.5
paint_box metal1 160.0 1.5 160.23 10.0

# trim switches below the array's output end, the pmos halves in one well on vdda and the nmos
# halves beside it; a bit's switch fingers and its dummy fingers share one device
# bit, finger width, stripes, fingers that switch (the rest are the dummy), bar order
set switch_devices {
    3 1 {t4 t8 t8} 1 {}
    2 2 {t2 t4 t4} 1 {t2 t4}
    1 2 {t2 t1 t2 t2 t2} 2 {t1 t2}
    0 2 {t1 fb t1 fb t1 t1 t1 t1 t1} 4 {fb t1}
}
set switch_gap 1.0
set switch_top -0.6
set left 171.8
foreach half {p n} {
    if {$half eq "p"} {
        set model $pmos_lvt; set body vdda; set on code; set off codeb; set ring 0.77
    } else {
        set model $nmos_lvt; set body vss; set on codeb; set off code; set ring 0.745
    }
    set row_left($half) $left
    set previous ""
    foreach {bit w stripes switched order} $switch_devices {
        set nf [expr {[llength $stripes] - 1}]
        set name [string toupper $half]S$bit
        set gates [concat [lrepeat $switched $on$bit] [lrepeat [expr {$nf - $switched}] $off$bit]]
        set half_width [expr {$nf * 0.64 / 2.0 + 0.685}]
        set half_height [expr {$w / 2.0 + $ring}]
        if {$order ne ""} { set bar_order($name) $order }
        transistor $name $model $w 0.35 $nf [expr {$left + $half_width}] [expr {$switch_top - $half_height}] 1 \
            $body $stripes $gates
        stripe_out $name 0 right
        if {[lindex $stripes 1] ne [lindex $stripes 0]} { stripe_out $name 1 right }
        gate_out $name $on$bit [expr {($switched / 2 - ($nf - 1) / 2.0) * 0.64}] codes
        gate_out $name $off$bit [expr {($nf - 1) / 2.0 * 0.64}] codes
        set bottom [expr {$switch_top - 2 * $half_height}]
        if {$previous ne ""} {
            lassign $previous previous_right previous_bottom
            bridge $previous_right $left [expr {max($previous_bottom, $bottom)}] $switch_top
            set gap($half,$bit) [expr {$left - $switch_gap / 2.0}]
        }
        set previous [list [expr {$left + 2 * $half_width}] $bottom]
        set left [expr {$left + 2 * $half_width + $switch_gap}]
    }
    set row_right($half) [expr {$left - $switch_gap}]
    # the nmos rings keep well clear of the pmos well
    set left [expr {$row_right($half) + 2.5}]
}
paint_box nwell [expr {$row_left(p) - 0.15}] -4.29 [expr {$row_right(p) + 0.15}] -0.45

# well tap into vdda through the bridge ahead of bit 0, and the nmos rings up to the array's substrate ring
set well_tap $gap(p,0)
via1 $well_tap -3.9
drop codes vdda $well_tap -3.9
set ring_tie $gap(n,2)
paint_box metal1 [expr {$ring_tie - 0.3}] $switch_top [expr {$ring_tie + 0.3}] 9.2

# vdda down the left edge to the switches' well
paint_box metal1 -3.2 44.8 -1.5 45.2
via1 -3.0 45.0
drop codes vdda -3.0 45.0
set code_pin_x [expr {$row_left(p) - 2.0}]
foreach net {code0 codeb0 code1 codeb1 code2 codeb2 code3 codeb3} { touch codes $net $code_pin_x }

# cf (five units) and cinj (four) interleaved in one row, dummy units all around
set cap_x0 218.0
set cap_unit 4.8
set cap_pitch 8.4
set row_bottom 12.0
set row_active 20.8
set row_top 29.6
set cf_count 0
set cinj_count 0
for {set c 0} {$c <= 10} {incr c} {
    set cx [expr {$cap_x0 + $c * $cap_pitch}]
    foreach row {bottom active top} {
        set cy [set row_$row]
        if {$row ne "active" || $c == 0 || $c == 10} {
            set name CD${row}$c
        } elseif {$c % 2} {
            set name XCF[incr cf_count]
        } else {
            set name XCINJ[incr cinj_count]
        }
        box values [grid $cx] [grid $cy] [grid $cx] [grid $cy]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $cap_unit l $cap_unit
        place $name $cx $cy 0 3.43
        if {[string match XCF* $name]} {
            paint_box metal4 [expr {$cx - 2.4}] [expr {$cy + 2.0}] [expr {$cx - 0.8}] [expr {$cy + 5.6}]
            paint_box metal3 [expr {$cx - 0.2}] [expr {$cy - 4.6}] [expr {$cx + 0.8}] [expr {$cy - 2.6}]
        } elseif {[string match XCINJ* $name]} {
            paint_box metal4 [expr {$cx - 2.4}] [expr {$cy - 5.6}] [expr {$cx - 0.8}] [expr {$cy - 2.0}]
            paint_box metal3 [expr {$cx - 0.2}] [expr {$cy + 2.6}] [expr {$cx + 0.8}] [expr {$cy + 4.6}]
        }
    }
}

# both in buses above the row, fb and inj below it, so that in and fb never run side by side
set last_cf [expr {$cap_x0 + 9 * $cap_pitch}]
set last_cinj [expr {$cap_x0 + 8 * $cap_pitch}]
set first_cinj [expr {$cap_x0 + 2 * $cap_pitch}]
set cap_right [expr {$cap_x0 + 10 * $cap_pitch + 4.6}]
set in_riser 214.0
set fb_riser 212.0
paint_box metal4 [expr {$in_riser - 0.2}] [expr {$row_active + 5.2}] [expr {$last_cf - 0.8}] [expr {$row_active + 5.6}]
paint_box metal3 [expr {$in_riser - 0.2}] [expr {$row_active + 4.2}] [expr {$last_cinj + 0.8}] [expr {$row_active + 4.6}]
paint_box metal3 [expr {$fb_riser - 0.2}] [expr {$row_active - 4.6}] [expr {$last_cf + 0.8}] [expr {$row_active - 4.2}]
paint_box metal4 [expr {$first_cinj - 2.4}] [expr {$row_active - 5.6}] [expr {$cap_right + 2.0}] [expr {$row_active - 5.2}]
paint_box metal4 [expr {$in_riser - 0.2}] $track(right,in) [expr {$in_riser + 0.2}] [expr {$row_active + 5.6}]
via3 $in_riser $track(right,in)
via3 $in_riser [expr {$row_active + 4.4}]
touch right in $in_riser
paint_box metal4 [expr {$fb_riser - 0.2}] $track(right,fb) [expr {$fb_riser + 0.2}] [expr {$row_active - 4.2}]
via3 $fb_riser $track(right,fb)
via3 $fb_riser [expr {$row_active - 4.4}]
touch right fb $fb_riser

# dummy units: both plates on vss through the top plate, the bottom plate strip and row bars
foreach cy [list $row_bottom $row_top] {
    paint_box metal4 [expr {$cap_x0 - 3.035}] [expr {$cy - 0.5}] [expr {$cap_right + 0.4}] [expr {$cy + 0.5}]
    via3 $cap_right $cy
}
paint_box metal3 [expr {$cap_right - 0.2}] [expr {$row_bottom - 0.2}] [expr {$cap_right + 0.2}] [expr {$row_top + 0.2}]
foreach {c y1 y2} [list 0 $row_bottom $row_active 10 $row_active $row_top] {
    set cx [expr {$cap_x0 + $c * $cap_pitch}]
    paint_box metal4 [expr {$cx - 3.035}] [expr {$row_active - 0.5}] [expr {$cx + 3.41}] [expr {$row_active + 0.5}]
    paint_box metal4 [expr {$cx - 1.2}] $y1 [expr {$cx + 0.4}] $y2
}
set ring_right [expr {$array_x + $ring_edge - 0.115}]
via1 $ring_right $row_top
paint_box metal2 $ring_right [expr {$row_top - 0.15}] 209.4 [expr {$row_top + 0.15}]
via2 209.4 $row_top
paint_box metal3 209.4 [expr {$row_top - 0.2}] 210.6 [expr {$row_top + 0.2}]
via3 210.6 $row_top
paint_box metal4 210.6 [expr {$row_top - 0.5}] [expr {$cap_x0 - 3.035}] [expr {$row_top + 0.5}]

# spines in metal4 join a net's tracks across channels
set spines {
    mirror 2.0 {two three} load_source 4.0 {two three} gain_sink 8.0 {one two}
    gain 10.0 {two three} out 11.0 {two three} pcascode_gate 20.0 {one two three}
    fold 30.0 {one two} vss 32.0 {two three} cascode_raw 40.0 {two three}
    sink 50.0 {one two three} sink_quiet 86.0 {one two}
}
foreach {net spine_x channels} $spines {
    set levels {}
    foreach name $channels {
        via3 $spine_x $track($name,$net)
        touch $name $net $spine_x
        lappend levels $track($name,$net)
    }
    paint_box metal4 [expr {$spine_x - 0.2}] [expr {[tcl::mathfunc::min {*}$levels] - 0.2}] \
        [expr {$spine_x + 0.2}] [expr {[tcl::mathfunc::max {*}$levels] + 0.2}]
}
via3 156.0 $track(two,in)
via3 156.0 $track(right,in)
touch two in 156.0
touch right in 156.0
paint_box metal4 155.8 [expr {$track(right,in) - 0.2}] 156.2 [expr {$track(two,in) + 0.2}]

# tracks
foreach key [array names reach] {
    lassign [split $key ,] name net
    set low [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.2}]
    set high [expr {max([tcl::mathfunc::max {*}$reach($key)] + 0.2, $low + 0.8)}]
    paint_box metal3 $low [expr {$track($key) - 0.2}] $high [expr {$track($key) + 0.2}]
}

# ports, in the order of the schematic
proc pin {name layer x y index} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}
foreach {net x y} {vbn -5.0 26.0 vbnc -5.0 28.0 vbpc -5.0 30.0} {
    paint_box metal3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}
set index 0
foreach {net layer x y} [list \
    in metal3 157.0 $track(right,in) \
    inj metal4 [expr {$cap_right + 1.7}] [expr {$row_active - 5.4}] \
    out metal3 40.0 $track(three,out) \
    fb metal3 170.0 $track(right,fb) \
    code0 metal3 $code_pin_x $track(codes,code0) \
    code1 metal3 $code_pin_x $track(codes,code1) \
    code2 metal3 $code_pin_x $track(codes,code2) \
    code3 metal3 $code_pin_x $track(codes,code3) \
    codeb0 metal3 $code_pin_x $track(codes,codeb0) \
    codeb1 metal3 $code_pin_x $track(codes,codeb1) \
    codeb2 metal3 $code_pin_x $track(codes,codeb2) \
    codeb3 metal3 $code_pin_x $track(codes,codeb3) \
    vbn metal3 -5.0 26.0 \
    vbnc metal3 -5.0 28.0 \
    vbp metal3 23.05 $track(three,vbp) \
    vbpc metal3 -5.0 30.0 \
    vin_ref metal1 6.445 41.0 \
    vdda metal1 -0.7 45.0 \
    vss metal1 -0.7 10.0] {
    pin $net $layer $x $y [incr index]
}

# risers of different nets must not come closer than metal2 spacing; a clash leaves no GDS behind
set clashes 0
set count [llength $risers]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $risers $i] net x y1 y2
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $risers $j] other ox oy1 oy2
        if {$net eq $other || abs($x - $ox) >= 0.46} continue
        if {$y2 + 0.2 < $oy1 || $oy2 + 0.2 < $y1} continue
        puts stderr "riser clash: $net at $x ($y1 $y2) and $other at $ox ($oy1 $oy2)"
        incr clashes
    }
}

if {$clashes == 0} {
    select top cell
    gds write preamp.gds
}
quit -noprompt
