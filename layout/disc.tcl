# Discriminator layout

set out build/layout
file mkdir $out
drc off
load disc -force
puts "disc: placing devices"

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
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set placed [box values]
    load [instance list celldef $name]
    select top cell
    set bounds [box values]
    load disc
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
# The high-impedance nodes take the lowest rails, where their rises are shortest, and
# inp and inn stay below the logic. An empty track keeps o1 off n3.
set rail_nets {o1 - n3 n13 n14 n9 t1 t2 o2 nhys inn inp ib1 ib2 vss vdd fire en en_n
    hold_p hold_n hold h1 g1 g2 hit_n hit blank}
set rail_base 3.0
set rail_pitch 0.9
proc rail_y {net} {
    global rail_nets rail_base rail_pitch
    set index [lsearch -exact $rail_nets $net]
    if {$index < 0} {error "no rail for net $net"}
    return [expr {$rail_base + $rail_pitch * $index + 0.25}]
}

# Rise on metal2 from a via to the rail of a net
proc rise {x y net} {
    set rail [rail_y $net]
    rect metal2 [expr {$x - 0.16}] [expr {min($y - 0.16, $rail)}] [expr {$x + 0.16}] [expr {max($y + 0.16, $rail)}]
    via2 $x $rail
}

# Collect the connections along each rail
set segments [dict create]
proc note {net x} {
    global segments
    dict lappend segments $net $x
}

# ---------------------------------------------------------------------------
# List the row in runs of one well, each device as name, generator, w, l, nf, d, s, g
# The generators take w a finger. Dummies have every terminal on their well net, so
# they are shorted and LVS drops them.
set p sky130_fd_pr__pfet_01v8
set n sky130_fd_pr__nfet_01v8
set lvt sky130_fd_pr__pfet_01v8_lvt

set runs {}

# First tail beside its diode
set devices [list \
    XMb1 $p 1 2 1 ib1 vdd ib1 \
    XMt1 $p 1 2 1 t1 vdd ib1]
lappend runs [list p vdd $devices]

# First pair side by side between dummies
set devices [list \
    XDt1a $lvt 2 1 2 t1 t1 t1 \
    XM11 $lvt 2 1 2 n13 t1 inn \
    XM12 $lvt 2 1 2 n14 t1 inp \
    XDt1b $lvt 2 1 2 t1 t1 t1]
lappend runs [list p t1 $devices]

# Ratio mirror with the M14 units spread through it, then the K mirror
set devices [list XMc6 $n 0.42 0.15 1 n14 vss en_n]
set ratio_units {15a 15b 14a 15c 15d 15e 14b 15f 15g 14c 15h 15i 15j 14d 15k 15l}
foreach unit $ratio_units {
    if {[string match 14* $unit]} {
        lappend devices XM$unit $n 0.42 1 1 n14 vss n14
    } else {
        lappend devices XM$unit $n 0.42 1 1 n13 vss n14
    }
}
lappend devices XMc1 $n 0.42 0.15 1 n13 vss en_n
foreach unit {a b 13 c d} {
    if {$unit eq "13"} {
        lappend devices XM13 $n 0.42 0.15 1 n13 vss n13
    } else {
        lappend devices XM8$unit $n 0.42 0.15 1 n9 vss n13
    }
}
lappend runs [list n vss $devices]

# M9 among its copies, the main tail units around the ib2 diode, then the hysteresis source
set devices {}
foreach unit {a b 9 c d e} {
    if {$unit eq "9"} {
        lappend devices XM9 $p 0.42 0.15 1 n9 vdd n9
    } else {
        lappend devices XM10$unit $p 0.42 0.15 1 t2 vdd n9
    }
}
lappend devices XMc2 $p 0.42 0.15 1 n9 vdd en
foreach unit {a b c d e} {lappend devices XMt2$unit $p 1 2 1 t2 vdd ib2}
lappend devices XMb2 $p 1 2 1 ib2 vdd ib2
foreach unit {f g h i j k} {lappend devices XMt2$unit $p 1 2 1 t2 vdd ib2}
lappend devices \
    XMh1 $p 1 4 1 vdd nhys ib2 \
    XMhs $p 0.42 0.15 1 nhys o1 hit_n
lappend runs [list p vdd $devices]

# Main pair in the order ABBA between dummies
set devices [list \
    XDt2a $lvt 2.7 1.5 2 t2 t2 t2 \
    XM1a $lvt 2.7 1.5 2 n3 t2 inp \
    XM2a $lvt 2.7 1.5 2 o1 t2 inn \
    XM2b $lvt 2.7 1.5 2 o1 t2 inn \
    XM1b $lvt 2.7 1.5 2 n3 t2 inp \
    XDt2b $lvt 2.7 1.5 2 t2 t2 t2]
lappend runs [list p t2 $devices]

# Second stage and load right beside the pair
# Every femtofarad on o1 slows the main stage, so its devices come first.
set devices [list \
    XMc4 $n 0.42 0.15 1 o1 vss en_n \
    XM5 $n 0.42 0.5 1 o2 vss o1 \
    XM4 $n 0.42 3.5 1 o1 vss n3 \
    XM3 $n 0.42 3.5 1 n3 vss n3 \
    XMc3 $n 0.42 0.15 1 n3 vss en_n]
lappend runs [list n vss $devices]

# Pull-up and pmos logic
set devices [list \
    XM6 $p 1 4 1 o2 vdd ib2 \
    XMc5 $p 0.42 0.15 1 o2 vdd en \
    XPf $p 0.42 0.35 1 fire vdd o2 \
    XPen $p 0.42 0.35 1 en_n vdd en \
    XPh1 $p 0.42 1 1 hold_p vdd hold \
    XPh2 $p 0.42 1 1 hold_p vdd fire \
    XPh3 $p 0.42 1 1 hold_n hold_p blank \
    XPh4 $p 0.42 0.35 1 hold vdd hold_n \
    XPg1 $p 0.42 0.35 1 hit_n vdd fire \
    XPg2 $p 0.42 0.35 1 hit_n vdd hold_n \
    XPg3 $p 0.42 0.35 1 hit_n vdd en \
    XPo $p 0.84 0.35 1 hit vdd hit_n]
lappend runs [list p vdd $devices]

# Nmos logic
set devices [list \
    XNf $n 0.42 0.15 1 fire vss o2 \
    XNen $n 0.42 0.15 1 en_n vss en \
    XNh1 $n 0.42 0.15 1 hold_n vss blank \
    XNh2 $n 0.84 0.15 1 hold_n h1 hold \
    XNh3 $n 0.84 0.15 1 h1 vss fire \
    XNh4 $n 0.42 0.15 1 hold vss hold_n \
    XNg1 $n 0.84 0.15 1 hit_n g1 fire \
    XNg2 $n 0.84 0.15 1 g1 g2 hold_n \
    XNg3 $n 0.84 0.15 1 g2 vss en \
    XNo $n 0.42 0.15 1 hit vss hit_n]
lappend runs [list n vss $devices]

# ---------------------------------------------------------------------------
# Place the row, one run after another
# Runs stand 4 um apart, which clears the 1.27 um between nwells of different nets and
# leaves room for the tap's own rise.
set x 0.0
set previous_edge 0.0
set device_gap 1.0
set run_gap 4.0

foreach run $runs {
    lassign $run well well_net devices
    set pmos [expr {$well eq "p"}]
    set first 1
    set placed {}
    set lowest 0.0
    set highest 0.0

    foreach {name device w l nf drain source gate} $devices {
        set pitch [expr {$l + 0.29}]
        set edge [expr {$nf * $pitch / 2.0 + 0.115}]
        if {$first} {
            set x [expr {$x + $previous_edge + $edge + $run_gap}]
            set left_edge [expr {$x - $edge}]
            set first 0
        } else {
            set x [expr {$x + $previous_edge + $edge + $device_gap}]
        }
        set previous_edge $edge
        place $name $device $x 0 w $w l $l nf $nf guard 0 botc 0

        if {$pmos} {set shift 0.18; set gate_bottom [expr {$w / 2.0 + 0.025}]} \
        else {set shift 0.155; set gate_bottom [expr {$w / 2.0 + 0.005}]}
        set pad_bottom [expr {-$w / 2.0 - $shift}]
        set pad_top [expr {$w / 2.0 - $shift}]
        set pad_y [expr {($pad_bottom + $pad_top) / 2.0}]
        set lowest [expr {min($lowest, $pad_bottom)}]
        set highest [expr {max($highest, $gate_bottom)}]

        # Take the outer pads out to their vias and up to the rails
        if {$nf == 1} {set outer [list $drain $source]} else {set outer [list $source $source]}
        foreach side {-1 1} net $outer {
            set inner [expr {$x + $side * $edge}]
            set outside [expr {$x + $side * ($edge + 0.35)}]
            rect metal1 [expr {min($inner, $outside)}] $pad_bottom [expr {max($inner, $outside)}] $pad_top
            set via_x [expr {$x + $side * ($edge + 0.19)}]
            via1 $via_x $pad_y
            rise $via_x $pad_y $net
            note $net $via_x
            if {$net eq $well_net} {
                lappend placed [list [expr {$x + $side * ($edge - 0.115)}] $pad_bottom]
            }
        }

        # Take the shared drain of two fingers straight up
        if {$nf == 2} {
            via1 $x $pad_y
            rise $x $pad_y $drain
            note $drain $x
            if {$drain eq $well_net} {lappend placed [list $x $pad_bottom]}
        }

        # Join the finger gates and take them up to their rail
        set gate_x [expr {$x - ($nf - 1) * $pitch / 2.0}]
        rect metal1 [expr {$gate_x - 0.16}] $gate_bottom [expr {$x + ($nf - 1) * $pitch / 2.0 + 0.16}] [expr {$gate_bottom + 0.32}]
        via1 $gate_x [expr {$gate_bottom + 0.16}]
        rise $gate_x [expr {$gate_bottom + 0.16}] $gate
        note $gate $gate_x
    }
    set right_edge [expr {$x + $previous_edge}]

    # Draw the tap strip below the run and tie the well net's pads down to it
    set tap_y1 [expr {$lowest - 0.45}]
    set tap_y0 [expr {$tap_y1 - 0.5}]
    set tap_x [expr {$left_edge - 1.2}]
    foreach pad $placed {
        lassign $pad pad_x bottom
        rect metal1 [expr {$pad_x - 0.115}] [expr {$tap_y1 - 0.1}] [expr {$pad_x + 0.115}] $bottom
    }
    if {$pmos} {
        rect nwell [expr {$tap_x - 0.55}] [expr {$tap_y0 - 0.25}] [expr {$right_edge + 0.6}] [expr {$highest + 0.3}]
        tap n [expr {$tap_x - 0.3}] $tap_y0 [expr {$right_edge + 0.35}] $tap_y1
    } else {
        tap p [expr {$tap_x - 0.3}] $tap_y0 [expr {$right_edge + 0.35}] $tap_y1
    }
    set tap_y [expr {($tap_y0 + $tap_y1) / 2.0}]
    via1 $tap_x $tap_y
    rise $tap_x $tap_y $well_net
    note $well_net $tap_x
}

# ---------------------------------------------------------------------------
# Draw each rail from its first to its last connection
puts "disc: drawing rails and ports"
dict for {net xs} $segments {
    set y [rail_y $net]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
    rect metal3 $x0 [expr {$y - 0.19}] $x1 [expr {$y + 0.19}]
}

# Label the ports on their rails, in subcircuit order
set index 0
foreach net {inp inn hit ib1 ib2 blank en vdd vss} {
    set y [rail_y $net]
    set x [tcl::mathfunc::min {*}[dict get $segments $net]]
    port_label $net metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] [incr index]
}

# ---------------------------------------------------------------------------
# Report the size and write the GDS
select top cell
set bounds [box values]
puts [format "disc: %.2f x %.2f um" [magic::i2u [expr {[lindex $bounds 2] - [lindex $bounds 0]}]] \
    [magic::i2u [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]]
gds write $out/disc.gds
puts "disc: wrote $out/disc.gds"
quit -noprompt
