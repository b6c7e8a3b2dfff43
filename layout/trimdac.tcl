# Trim DAC layout

set out build/layout
file mkdir $out
drc off
load trimdac -force
puts "trimdac: placing devices"

# Paint a box or a square in um
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.38
    square metal3 $x $y 0.38
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.38
    square metal4 $x $y 0.38
    square via3 $x $y 0.32
}

# Draw a tap strip up to metal1
proc tap {kind x0 y0 x1 y1} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x0 $y0 $x1 $y1
    rect $cont [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect locali [expr {$x0 + 0.04}] [expr {$y0 + 0.04}] [expr {$x1 - 0.04}] [expr {$y1 - 0.04}]
    rect viali [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect metal1 [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}]
}

# Place a kit generator with its own origin at x y
# Most cells land with their lower left corner at the cursor, but MIM arrays do not.
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set placed [box values]
    load [instance list celldef $name]
    select top cell
    set bounds [box values]
    load trimdac
    select cell $name
    set dx [expr {$x - [magic::i2u [expr {[lindex $placed 0] - [lindex $bounds 0]}]]}]
    set dy [expr {$y - [magic::i2u [expr {[lindex $placed 1] - [lindex $bounds 1]}]]}]
    move ${dx}um ${dy}um
    select clear
}

# Label a port on metal
proc port_label {name layer x0 y0 x1 y1 index} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}

# Stack one metal3 rail a net above the device row
# Keep the gate line ilsb and the kick node between quiet rails. With kick beside the s rail,
# every code change put 1 to 3 mV on the gate line through 1 fF, and only the 40 nA diode
# took it off again, over microseconds.
set rail_nets {vss ilsb vdd kick en b x sn s vth vthr d0 d1 d2 d3}
set rail_base 2.0
set rail_pitch 1.0
proc rail_y {net} {
    global rail_nets rail_base rail_pitch
    set track [lindex [split $net .] 0]
    if {[string match {b[0-3]} $track]} {set track b}
    set index [lsearch -exact $rail_nets $track]
    if {$index < 0} {error "no rail for net $net"}
    return [expr {$rail_base + $rail_pitch * $index + 0.25}]
}

# Rise on metal2 from a via to the rail of a net
proc rise {x y net} {
    set rail [rail_y $net]
    rect metal2 [expr {$x - 0.16}] [expr {min($y - 0.16, $rail)}] [expr {$x + 0.16}] [expr {max($y + 0.16, $rail)}]
    via2 $x $rail
}

# Drop on metal4 to the rail of a net
proc drop {x y net} {
    set bottom [rail_y $net]
    rect metal4 [expr {$x - 0.2}] [expr {$bottom - 0.19}] [expr {$x + 0.2}] $y
    via3 $x $bottom
}

# Step down from metal1 to a metal4 drop
proc stack_drop {x y net} {
    via1 $x $y
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.89}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    via2 $x [expr {$y - 0.7}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 1.59}] [expr {$x + 0.19}] [expr {$y - 0.51}]
    via3 $x [expr {$y - 1.4}]
    drop $x [expr {$y - 1.4}] $net
}

# Collect the connections along each rail
set segments [dict create]
proc note {net x} {
    global segments
    dict lappend segments $net $x
}

# ---------------------------------------------------------------------------
# Place the reference and 15 units in one column, a dummy at each end
# The order 3 2 3 1 3 2 3 R 0 3 2 3 1 3 2 3 is symmetric about the centre for
# bits 1 to 3, and puts the reference and bit 0 on either side of it.
set array_x 6.0
set array_y 19.0
set array_pitch 1.8
set array_order {dummy 3 2 3 1 3 2 3 ref 0 3 2 3 1 3 2 3 dummy}
set track_x [dict create 0 12.6 1 13.3 2 14.0 3 14.7]
set unit_names [dict create 0 {u0} 1 {u1a u1b} 2 {u2a u2b u2c u2d} \
    3 {u3a u3b u3c u3d u3e u3f u3g u3h}]
set dummy_count 0
set group_top [dict create]

set vss_left [expr {$array_x - 7.5}]
set vss_right [expr {$array_x - 6.1}]
set array_top [expr {$array_y + $array_pitch * ([llength $array_order] - 1)}]

for {set k 0} {$k < [llength $array_order]} {incr k} {
    set role [lindex $array_order $k]
    set y [expr {$array_y + $array_pitch * $k}]
    switch $role {
        dummy {set name "dummy[incr dummy_count]"}
        ref {set name ref}
        default {
            set name [lindex [dict get $unit_names $role] 0]
            dict set unit_names $role [lrange [dict get $unit_names $role] 1 end]
        }
    }
    place $name sky130_fd_pr__nfet_01v8 $array_x $y w 1 l 10 nf 1 guard 0 botc 0

    # Take the source to the vss bus
    rect metal1 $vss_right [expr {$y - 0.655}] [expr {$array_x - 5.03}] [expr {$y + 0.345}]

    # Join drain and gate strip on the dummies and the reference diode
    if {$role eq "dummy" || $role eq "ref"} {
        rect metal1 [expr {$array_x + 4.9}] [expr {$y + 0.2}] [expr {$array_x + 5.26}] [expr {$y + 0.735}]
    }

    # Tie dummy gates to vss, land the others on the gate line
    if {$role eq "dummy"} {
        rect metal1 $vss_right [expr {$y + 0.505}] [expr {$array_x - 4.9}] [expr {$y + 0.735}]
    } else {
        rect metal1 [expr {$array_x - 0.16}] [expr {$y + 0.505}] [expr {$array_x + 0.16}] [expr {$y + 0.825}]
        via1 $array_x [expr {$y + 0.665}]
    }

    # Take the drain to its bit track
    if {[string is integer $role]} {
        set x [dict get $track_x $role]
        rect metal1 [expr {$array_x + 5.03}] [expr {$y - 0.655}] [expr {$x + 0.16}] [expr {$y + 0.345}]
        via1 $x [expr {$y - 0.155}]
        dict set group_top $role [expr {$y - 0.155}]
    }
}

# Draw the vss bus over a substrate tap
tap p [expr {$vss_left - 0.1}] [expr {$array_y - 0.655}] [expr {$vss_left + 0.5}] [expr {$array_top + 0.735}]
rect metal1 $vss_left [expr {$array_y - 1.5}] $vss_right [expr {$array_top + 0.735}]
via1 [expr {$vss_left + 0.3}] [expr {$array_y - 1.2}]
rise [expr {$vss_left + 0.3}] [expr {$array_y - 1.2}] vss
note vss [expr {$vss_left + 0.3}]

# Run the gate line down to the ilsb rail
set gate_top [expr {$array_top - $array_pitch + 0.825}]
rect metal2 [expr {$array_x - 0.16}] [rail_y ilsb] [expr {$array_x + 0.16}] $gate_top
via2 $array_x [rail_y ilsb]
note ilsb $array_x

# Run the bit tracks down to their rails
foreach group {0 1 2 3} {
    set x [dict get $track_x $group]
    rise $x [dict get $group_top $group] d$group
    note d$group $x
}

# ---------------------------------------------------------------------------
# Place one slice per bit with its switches and gating, then the kick switches
puts "trimdac: placing the switch and gating row"

# List pad and gate positions of each device kind, as its generator draws them
#   kind {generator parameters pad_edge pad_bottom pad_top gate_bottom pmos}
set kinds {
    logic_n {sky130_fd_pr__nfet_01v8 {w 0.42 l 0.35} 0.435 -0.365 0.055 0.215 0}
    logic_p {sky130_fd_pr__pfet_01v8 {w 0.42 l 0.35} 0.435 -0.39 0.03 0.235 1}
    switch  {sky130_fd_pr__nfet_01v8 {w 0.42 l 0.5} 0.51 -0.365 0.055 0.215 0}
    kick_n  {sky130_fd_pr__nfet_01v8 {w 1 l 0.5} 0.51 -0.655 0.345 0.505 0}
    kick_p  {sky130_fd_pr__pfet_01v8 {w 0.42 l 4} 2.26 -0.39 0.03 0.235 1}
}

# List one slice: device, kind, left pad, right pad, gate
# Keep bit nets off the slice ends, where a mirrored neighbour would join them.
set slice {
    Ms switch  d   vthr s
    Mt switch  d   vth  sn
    Ni logic_n s   vss  sn
    Nn logic_n sn  x    b
    Ne logic_n x   vss  en
    Pe logic_p vdd sn   en
    Pi logic_p s   vdd  sn
    Pn logic_p sn  vdd  b
}

# Expand the slices into the row, with the nets of each bit
set row {}
for {set bit 0} {$bit < 4} {incr bit} {
    set devices {}
    foreach {device kind left right gate} $slice {
        set nets {}
        foreach net [list $left $right $gate] {
            if {$net in {d b}} {
                set net $net$bit
            } elseif {$net in {s sn x}} {
                set net $net.$bit
            }
            lappend nets $net
        }
        lassign $nets left right gate
        lappend devices [list X$device$bit $kind $left $right $gate]
    }
    # Mirror every second slice so that the pmos of two bits share one nwell
    if {$bit % 2} {
        set mirrored {}
        foreach device [lreverse $devices] {
            lassign $device name kind left right gate
            lappend mirrored [list $name $kind $right $left $gate]
        }
        set devices $mirrored
    }
    foreach device $devices {lappend row {*}$device}
}
lappend row XMkick_sw kick_n ilsb kick en XMkick_pre kick_p kick vdd en

set tap_y0 -1.85
set tap_y1 -1.35
set x 20.0
set previous_edge ""
set runs {}
foreach {name kind left right gate} $row {
    lassign [dict get $kinds $kind] device parameters edge pad_bottom pad_top gate_bottom pmos
    if {$previous_edge ne ""} {
        set x [expr {$x + $previous_edge + $edge + 1.0}]
    }
    set previous_edge $edge
    place $name $device $x 0 {*}$parameters nf 1 guard 0 botc 0

    # Take the pads out to their vias and up to the rails
    set pad_y [expr {($pad_bottom + $pad_top) / 2.0}]
    foreach side {-1 1} net [list $left $right] {
        set inner [expr {$x + $side * $edge}]
        set outer [expr {$x + $side * ($edge + 0.35)}]
        rect metal1 [expr {min($inner, $outer)}] $pad_bottom [expr {max($inner, $outer)}] $pad_top
        set via_x [expr {$x + $side * ($edge + 0.19)}]
        via1 $via_x $pad_y
        rise $via_x $pad_y $net
        note $net $via_x

        # Tie supply pads down to the tap strip
        if {($pmos && $net eq "vdd") || (!$pmos && $net eq "vss")} {
            set pad_x [expr {$x + $side * ($edge - 0.115)}]
            rect metal1 [expr {$pad_x - 0.115}] [expr {$tap_y1 - 0.1}] [expr {$pad_x + 0.115}] $pad_bottom
        }
    }

    # Take the gate up to its rail
    rect metal1 [expr {$x - 0.16}] $gate_bottom [expr {$x + 0.16}] [expr {$gate_bottom + 0.32}]
    via1 $x [expr {$gate_bottom + 0.16}]
    rise $x [expr {$gate_bottom + 0.16}] $gate
    note $gate $x

    # Group neighbours of one well type
    set left_edge [expr {$x - $edge}]
    set right_edge [expr {$x + $edge}]
    if {[llength $runs] && [lindex $runs end 0] == $pmos} {
        lset runs end 2 $right_edge
    } else {
        lappend runs [list $pmos $left_edge $right_edge]
    }
}
set row_right [expr {$x + $previous_edge + 0.35}]

# Draw taps under the nmos, nwell and taps under the pmos
foreach run $runs {
    lassign $run pmos left_edge right_edge
    if {$pmos} {
        rect nwell [expr {$left_edge - 0.21}] -2.1 [expr {$right_edge + 0.21}] 0.7
        tap n $left_edge $tap_y0 $right_edge $tap_y1
    } else {
        tap p [expr {$left_edge - 0.35}] $tap_y0 [expr {$right_edge + 0.35}] $tap_y1
    }
}

# ---------------------------------------------------------------------------
# Place R_t as an eight-finger serpentine
# Fingers of 44.66 um extract as l = 351.97 um, because the bends count short.
puts "trimdac: placing R_t, its dummies and the capacitors"
set rt_x 30.0
set rt_y 42.5
place XRt sky130_fd_pr__res_high_po_1p41 $rt_x $rt_y l 44.66 nx 8 snake 1 guard 0

# Contact both ends, vth on the left and vthr on the right
foreach side {-1 1} net {vth vthr} {
    set x [expr {$rt_x + $side * 6.615}]
    rect viali [expr {$x - 0.625}] [expr {$rt_y - 23.53}] [expr {$x + 0.625}] [expr {$rt_y - 21.65}]
    rect metal1 [expr {$x - 0.655}] [expr {$rt_y - 23.62}] [expr {$x + 0.655}] [expr {$rt_y - 21.56}]
    stack_drop $x [expr {$rt_y - 22.59}] $net
    note $net $x
}

# Add a dummy strip as long as the serpentine on each side, both ends on vss
foreach side {-1 1} name {XRdummy1 XRdummy2} {
    set x [expr {$rt_x + $side * 8.505}]
    place $name sky130_fd_pr__res_high_po_1p41 $x $rt_y l 43.18 nx 1 guard 0
    via1 $x [expr {$rt_y + 22.59}]
    rect metal2 [expr {$x - 0.16}] [expr {$rt_y - 22.59}] [expr {$x + 0.16}] [expr {$rt_y + 22.59}]
    stack_drop $x [expr {$rt_y - 22.59}] vss
    note vss $x
}

# ---------------------------------------------------------------------------
# Place Cf as four 16 um plates
set cf_x 62.0
set cf_y 36.0
place XCf sky130_fd_pr__cap_mim_m3_1 $cf_x $cf_y w 16 l 16 nx 2 ny 2

# Join the top plates below on vthr
foreach tab {-10.52 8.54} {
    rect metal4 [expr {$cf_x + $tab}] [expr {$cf_y - 18.0}] [expr {$cf_x + $tab + 0.52}] [expr {$cf_y - 17.6}]
}
rect metal4 [expr {$cf_x - 10.52}] [expr {$cf_y - 18.5}] [expr {$cf_x + 9.06}] [expr {$cf_y - 18.0}]
drop [expr {$cf_x - 5.0}] [expr {$cf_y - 18.25}] vthr
note vthr [expr {$cf_x - 5.0}]

# Join the bottom plates above on vss
foreach tab {-1.12 17.94} {
    rect metal4 [expr {$cf_x + $tab}] [expr {$cf_y + 17.6}] [expr {$cf_x + $tab + 0.52}] [expr {$cf_y + 18.0}]
}
rect metal4 [expr {$cf_x - 1.12}] [expr {$cf_y + 18.0}] [expr {$cf_x + 19.31}] [expr {$cf_y + 18.5}]
rect metal4 [expr {$cf_x + 18.91}] [expr {$cf_y - 17.0}] [expr {$cf_x + 19.31}] [expr {$cf_y + 18.0}]
drop [expr {$cf_x + 19.11}] [expr {$cf_y - 17.0}] vss
note vss [expr {$cf_x + 19.11}]

# Place the kick capacitor, top plate on vss
set ck_x [expr {$cf_x + 27.0}]
set ck_y 24.0
place XCkick sky130_fd_pr__cap_mim_m3_1 $ck_x $ck_y w 11.8 l 11.8
drop [expr {$ck_x - 3.0}] [expr {$ck_y - 5.705}] vss
drop [expr {$ck_x + 6.57}] [expr {$ck_y - 6.04}] kick
note vss [expr {$ck_x - 3.0}]
note kick [expr {$ck_x + 6.57}]

# ---------------------------------------------------------------------------
# Draw each rail from its first to its last connection
puts "trimdac: drawing rails and ports"
dict for {net xs} $segments {
    set y [rail_y $net]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
    rect metal3 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
}

# Label the ports on their rails, in subcircuit order
set index 0
foreach net {vth vthr b0 b1 b2 b3 ilsb en vdd vss} {
    set y [rail_y $net]
    set x [tcl::mathfunc::min {*}[dict get $segments $net]]
    port_label $net metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] [incr index]
}

# ---------------------------------------------------------------------------
# Report the size and write the GDS
select top cell
set bounds [box values]
puts [format "trimdac: %.2f x %.2f um" [magic::i2u [expr {[lindex $bounds 2] - [lindex $bounds 0]}]] \
    [magic::i2u [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]]
gds write $out/trimdac.gds
puts "trimdac: wrote $out/trimdac.gds"
quit -noprompt
