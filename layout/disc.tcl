# Discriminator layout

set out build/layout
file mkdir $out
drc off
load disc -force
puts "disc: placing devices"

# Paint a box or a square in um
proc rect {layer x0 y0 x1 y1} {
    global drawing
    if {!$drawing} return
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

# Place a kit generator with its own origin at x y, upside down if asked
proc place {name device x y flip args} {
    global drawing
    if {!$drawing} return
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$flip} {upsidedown}
    set placed [box values]
    load [instance list celldef $name]
    select top cell
    set bounds [box values]
    load disc
    select cell $name
    set dx [expr {$x - [magic::i2u [expr {[lindex $placed 0] - [lindex $bounds 0]}]]}]
    if {$flip} {
        set dy [expr {$y - [magic::i2u [expr {[lindex $placed 1] + [lindex $bounds 3]}]]}]
    } else {
        set dy [expr {$y - [magic::i2u [expr {[lindex $placed 1] - [lindex $bounds 1]}]]}]
    }
    move ${dx}um ${dy}um
    select clear
}

# Label a port on metal
proc port_label {name layer x0 y0 x1 y1 index} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}

# Map a device-relative height into the current row
# The upper row is drawn upside down, so its gates and pads face the rail channel below it.
set row_base 0.0
set row_sign 1
proc row_y {y} {
    global row_base row_sign
    return [expr {$row_base + $row_sign * $y}]
}

proc row_rect {layer x0 y0 x1 y1} {
    set a [row_y $y0]
    set b [row_y $y1]
    rect $layer $x0 [expr {min($a, $b)}] $x1 [expr {max($a, $b)}]
}

# Collect the pins of each net, each as x, y and row
set pins [dict create]
proc pin {net x y row} {
    global pins
    dict lappend pins $net [list $x $y $row]
}

# ---------------------------------------------------------------------------
# List the runs of one well, each device as name, generator, w, l, nf, d, s, g
# The generators take w a finger. Dummies have every terminal on their well net, so
# they are shorted and LVS drops them. Each run gives its row (0 lower, 1 upper), the
# space before it in its row, and optionally the drains to strap in the row.
set p sky130_fd_pr__pfet_01v8
set n sky130_fd_pr__nfet_01v8
set lvt sky130_fd_pr__pfet_01v8_lvt
set run_gap 4.0

# Lower row gap that puts the second stage under M2a and M2b
set o1_gap 78.5

set runs {}

# Upper row: M9 among its copies, the main tail units around the ib2 diode, the hysteresis source
set devices {}
foreach unit {a b 9 c d e} {
    if {$unit eq "9"} {
        lappend devices XM9 $p 0.42 0.15 1 n9 vdd n9
    } else {
        lappend devices XM10$unit $p 0.42 0.15 1 t2 vdd n9
    }
}
lappend devices XMc2 $p 0.42 0.15 1 n9 vdd en
foreach unit {a b c d e f g h i j k} {lappend devices XMt2$unit $p 1 2 1 t2 vdd ib2}
lappend devices XMb2 $p 1 2 1 ib2 vdd ib2
foreach unit {l m n o p q r s t u v} {lappend devices XMt2$unit $p 1 2 1 t2 vdd ib2}
lappend devices XMh1 $p 1 4 1 vdd nhys ib2
lappend runs [list 1 0.0 p vdd $devices]

# First tail beside its diode, so the first pair stands next to the main pair
set devices [list \
    XMb1 $p 1 2 1 ib1 vdd ib1 \
    XMt1 $p 1 2 1 t1 vdd ib1]
lappend runs [list 1 $run_gap p vdd $devices]

# First pair side by side between dummies
set devices [list \
    XDt1a $lvt 2 1 2 t1 t1 t1 \
    XM11 $lvt 2 1 2 n13 t1 inn \
    XM12 $lvt 2 1 2 n14 t1 inp \
    XDt1b $lvt 2 1 2 t1 t1 t1]
lappend runs [list 1 $run_gap p t1 $devices]

# Main pair in the order ABBA between dummies
set devices [list \
    XDt2a $lvt 2.0 1.5 2 t2 t2 t2 \
    XM1a $lvt 2.0 1.5 2 n3 t2 inp \
    XM2a $lvt 2.0 1.5 2 o1 t2 inn \
    XM2b $lvt 2.0 1.5 2 o1 t2 inn \
    XM1b $lvt 2.0 1.5 2 n3 t2 inp \
    XDt2b $lvt 2.0 1.5 2 t2 t2 t2]
lappend runs [list 1 $run_gap p t2 $devices o1]

# Lower row: ratio mirror with the M14 units spread through it, then the K mirror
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
lappend runs [list 0 6.0 n vss $devices]

# Hysteresis switch in its own well, just left of o1
lappend runs [list 0 $o1_gap p vdd [list XMhs $p 0.42 0.15 1 nhys o1 hit_n]]

# Second stage under the main pair, with the fire inverter's nmos
# Every femtofarad on o1 slows the main stage, so its devices sit under M2a and M2b.
set devices [list \
    XMc4 $n 0.42 0.15 1 o1 vss en_n \
    XM5 $n 0.42 0.5 1 o2 vss o1 \
    XM4 $n 0.42 3.5 1 o1 vss n3 \
    XM3 $n 0.42 3.5 1 n3 vss n3 \
    XMc3 $n 0.42 0.15 1 n3 vss en_n \
    XNf $n 0.42 0.15 1 fire vss o2]
lappend runs [list 0 $run_gap n vss $devices]

# Pull-up and pmos logic, the o2 devices first
set devices [list \
    XMc5 $p 0.42 0.15 1 o2 vdd en \
    XPf $p 0.42 0.35 1 fire vdd o2 \
    XM6a $p 1 2 1 o2 vdd ib2 \
    XM6b $p 1 2 1 o2 vdd ib2 \
    XPg1 $p 0.42 0.35 1 hit_n vdd fire \
    XPh2 $p 0.42 1 1 hold_p vdd fire \
    XPh1 $p 0.42 1 1 hold_p vdd hold \
    XPh3 $p 0.42 1 1 hold_n hold_p blank \
    XPh4 $p 0.42 0.35 1 hold vdd hold_n \
    XPg2 $p 0.42 0.35 1 hit_n vdd hold_n \
    XPg3 $p 0.42 0.35 1 hit_n vdd en \
    XPo $p 0.84 0.35 1 hit vdd hit_n \
    XPen $p 0.42 0.35 1 en_n vdd en]
lappend runs [list 0 $run_gap p vdd $devices]

# Nmos logic, the fire gates first
set devices [list \
    XNg1 $n 0.84 0.15 1 hit_n g1 fire \
    XNh3 $n 0.84 0.15 1 h1 vss fire \
    XNh2 $n 0.84 0.15 1 hold_n h1 hold \
    XNg2 $n 0.84 0.15 1 g1 g2 hold_n \
    XNg3 $n 0.84 0.15 1 g2 vss en \
    XNh1 $n 0.42 0.15 1 hold_n vss blank \
    XNh4 $n 0.42 0.15 1 hold vss hold_n \
    XNo $n 0.42 0.15 1 hit vss hit_n \
    XNen $n 0.42 0.15 1 en_n vss en]
lappend runs [list 0 $run_gap n vss $devices]

# ---------------------------------------------------------------------------
# Place both rows, the upper one with its centre line at upper_base
# Runs stand 4 um apart, which clears the 1.27 um between nwells of different nets and
# leaves room for the tap's own rise.
set device_gap 1.0
proc place_rows {upper_base} {
    global runs device_gap row_base row_sign row_top row_right pins vss_taps
    set row_right {0.0 0.0}
    set pins [dict create]
    set vss_taps {}
    set cursor {0.0 0.0}
    set previous_edge {0.0 0.0}
    set row_top {0.0 0.0}
    foreach run $runs {
        lassign $run row gap well well_net devices strap
        set strapped [dict create]
        set pmos [expr {$well eq "p"}]
        set flip $row
        set row_base [expr {$row ? $upper_base : 0.0}]
        set row_sign [expr {$row ? -1 : 1}]
        set x [lindex $cursor $row]
        set first 1
        set placed {}
        set lowest 0.0
        set highest 0.0

        foreach {name device w l nf drain source gate} $devices {
            set pitch [expr {$l + 0.29}]
            set edge [expr {$nf * $pitch / 2.0 + 0.115}]
            if {$first} {
                set x [expr {$x + [lindex $previous_edge $row] + $edge + $gap}]
                set left_edge [expr {$x - $edge}]
                set first 0
            } else {
                set x [expr {$x + [lindex $previous_edge $row] + $edge + $device_gap}]
            }
            lset previous_edge $row $edge
            place $name $device $x $row_base $flip w $w l $l nf $nf guard 0 botc 0

            if {$pmos} {set shift 0.18; set gate_bottom [expr {$w / 2.0 + 0.025}]} \
            else {set shift 0.155; set gate_bottom [expr {$w / 2.0 + 0.005}]}
            set pad_bottom [expr {-$w / 2.0 - $shift}]
            set pad_top [expr {$w / 2.0 - $shift}]
            set pad_y [expr {($pad_bottom + $pad_top) / 2.0}]
            set lowest [expr {min($lowest, $pad_bottom)}]
            set highest [expr {max($highest, $gate_bottom)}]

            # Take the outer pads out to their vias
            # Pads on the well net are tied to the tap strip and need no rise.
            if {$nf == 1} {set outer [list $drain $source]} else {set outer [list $source $source]}
            foreach side {-1 1} net $outer {
                if {$net eq $well_net} {
                    lappend placed [list [expr {$x + $side * ($edge - 0.115)}] $pad_bottom]
                    continue
                }
                set inner [expr {$x + $side * $edge}]
                set outside [expr {$x + $side * ($edge + 0.35)}]
                row_rect metal1 [expr {min($inner, $outside)}] $pad_bottom [expr {max($inner, $outside)}] $pad_top
                set via_x [expr {$x + $side * ($edge + 0.19)}]
                via1 $via_x [row_y $pad_y]
                pin $net $via_x [row_y $pad_y] $row
            }

            # Take the shared drain of two fingers out of the middle pad
            if {$nf == 2} {
                if {$drain eq $well_net} {
                    lappend placed [list $x $pad_bottom]
                } elseif {$drain in $strap} {
                    via1 $x [row_y $pad_y]
                    dict lappend strapped $drain $x
                } else {
                    via1 $x [row_y $pad_y]
                    pin $drain $x [row_y $pad_y] $row
                }
            }

            # Join the finger gates
            set gate_x [expr {$x - ($nf - 1) * $pitch / 2.0}]
            row_rect metal1 [expr {$gate_x - 0.16}] $gate_bottom [expr {$x + ($nf - 1) * $pitch / 2.0 + 0.16}] [expr {$gate_bottom + 0.32}]
            via1 $gate_x [row_y [expr {$gate_bottom + 0.16}]]
            pin $gate $gate_x [row_y [expr {$gate_bottom + 0.16}]] $row
        }
        set right_edge [expr {$x + [lindex $previous_edge $row]}]

        # Join strapped drains on metal2 in the row and take them out once, from the middle
        dict for {net xs} $strapped {
            set x0 [tcl::mathfunc::min {*}$xs]
            set x1 [tcl::mathfunc::max {*}$xs]
            row_rect metal2 [expr {$x0 - 0.16}] [expr {$pad_y - 0.16}] [expr {$x1 + 0.16}] [expr {$pad_y + 0.16}]
            pin $net [expr {($x0 + $x1) / 2.0}] [row_y $pad_y] $row
        }
        lset cursor $row $x
        lset row_right $row [expr {$right_edge + 0.6}]
        lset row_top $row [expr {max([lindex $row_top $row], $highest + 0.32)}]

        # Draw the tap strip on the far side of the run and tie the well net's pads to it
        set tap_y1 [expr {$lowest - 0.45}]
        set tap_y0 [expr {$tap_y1 - 0.5}]
        set tap_x [expr {$left_edge - 1.2}]
        foreach pad $placed {
            lassign $pad pad_x bottom
            row_rect metal1 [expr {$pad_x - 0.115}] [expr {$tap_y1 - 0.1}] [expr {$pad_x + 0.115}] $bottom
        }
        if {$pmos} {
            row_rect nwell [expr {$tap_x - 0.55}] [expr {$tap_y0 - 0.25}] [expr {$right_edge + 0.6}] [expr {$highest + 0.3}]
        }
        set a [row_y $tap_y0]
        set b [row_y $tap_y1]
        tap [expr {$pmos ? "n" : "p"}] [expr {$tap_x - 0.3}] [expr {min($a, $b)}] [expr {$right_edge + 0.35}] [expr {max($a, $b)}]
        set tap_y [row_y [expr {($tap_y0 + $tap_y1) / 2.0}]]
        via1 $tap_x $tap_y
        if {$well_net eq "vss"} {
            lappend vss_taps [list $tap_x $tap_y]
        } else {
            pin $well_net $tap_x $tap_y $row
        }
    }
}

# Plan the rows without drawing, to learn every pin
set drawing 0
place_rows 0.0

# ---------------------------------------------------------------------------
# Give every net a metal3 rail in the channel from its first to its last pin
# Rails share a track where their spans leave room. Nets of the upper row only fill the
# tracks from the top, every other net fills them from the bottom, so that rises from the
# two rows rarely meet. The fast nets choose first.
puts "disc: assigning tracks"
set priority {h1 g1 g2 o1 n3 o2 fire hit_n t2 n13 n14 n9 nhys hold_n hold hit blank inp inn t1 ib1
    hold_p en en_n ib2 vdd vss}
dict for {net list} $pins {
    if {[lsearch -exact $priority $net] < 0} {error "net $net has no priority"}
}
set span [dict create]
set group [dict create]
set priority [lmap net $priority {expr {[dict exists $pins $net] ? $net : [continue]}}]
foreach net $priority {
    set xs {}
    set rows {}
    foreach item [dict get $pins $net] {
        lassign $item x y row
        lappend xs $x
        if {[lsearch $rows $row] < 0} {lappend rows $row}
    }
    dict set span $net [list [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]]
    if {[llength $rows] == 2} {dict set group $net middle} elseif {$rows == 0} {dict set group $net lower} else {dict set group $net upper}
}

# Say whether rises of two nets would meet if net sits on track and other on other_track
proc meets {net track other other_track} {
    global pins
    foreach item [dict get $pins $net] {
        lassign $item x y row
        foreach item2 [dict get $pins $other] {
            lassign $item2 x2 y2 row2
            if {$row == $row2 || abs($x - $x2) >= 0.5} continue
            if {$row == 0 && $track >= $other_track} {return 1}
            if {$row == 1 && $other_track >= $track} {return 1}
        }
    }
    return 0
}

# Say whether a net fits on a track, given the tracks already filled
proc fits {net index tracks} {
    global span
    lassign [dict get $span $net] x0 x1
    foreach other [lindex $tracks $index] {
        if {$other eq $net} continue
        lassign [dict get $span $other] y0 y1
        if {$x0 < $y1 + 0.6 && $y0 < $x1 + 0.6} {return 0}
    }
    set other_index 0
    foreach track $tracks {
        foreach other $track {
            if {$other ne $net && [meets $net $index $other $other_index]} {return 0}
        }
        incr other_index
    }
    return 1
}

# Fill tracks first come first served
# A net shares the lowest track where it fits, or else gets a new track, as high as its
# rises allow.
proc fill_tracks {nets} {
    set tracks {}
    foreach net $nets {
        set chosen -1
        for {set index 0} {$index < [llength $tracks]} {incr index} {
            if {[fits $net $index $tracks]} {set chosen $index; break}
        }
        if {$chosen >= 0} {
            lset tracks $chosen [concat [lindex $tracks $chosen] $net]
            continue
        }
        for {set index [llength $tracks]} {$index >= 0} {incr index -1} {
            set trial [linsert $tracks $index [list $net]]
            if {[fits $net $index $trial]} {set chosen $index; break}
        }
        if {$chosen < 0} {error "no track for $net"}
        set tracks [linsert $tracks $chosen [list $net]]
    }
    return $tracks
}

set lower {}
set upper {}
set beyond {}
foreach net $priority {
    if {[dict get $group $net] eq "upper"} {
        lappend upper $net
    } elseif {[lindex [dict get $span $net] 0] > [lindex $row_right 1] + 0.5} {
        lappend beyond $net
    } else {
        lappend lower $net
    }
}
set tracks [concat [fill_tracks $lower] [lreverse [fill_tracks $upper]]]

# Leave the tracks beside o1 and inp empty
# Both nets are charged by small currents near the threshold, o1 by the main pair and inp by the
# CSA output, and a neighbouring rail at 0.37 um added about a femtofarad to each for every 4 um.
set quiet {o1 inp}
foreach net $quiet {
    for {set index 0} {$index < [llength $tracks]} {incr index} {
        if {$net in [lindex $tracks $index]} break
    }
    if {$index + 1 < [llength $tracks] && [llength [lindex $tracks [expr {$index + 1}]]]} {
        set tracks [linsert $tracks [expr {$index + 1}] {}]
    }
    if {$index > 0 && [llength [lindex $tracks [expr {$index - 1}]]]} {
        set tracks [linsert $tracks $index {}]
    }
}

# Nets right of the upper row take any track with room, or new ones above the others
set channel_tracks [llength $tracks]
foreach net $beyond {
    lassign [dict get $span $net] x0 x1
    set chosen -1
    for {set index 0} {$index < [llength $tracks]} {incr index} {
        set free 1
        foreach other [lindex $tracks $index] {
            lassign [dict get $span $other] y0 y1
            if {$x0 < $y1 + 0.6 && $y0 < $x1 + 0.6} {set free 0; break}
        }
        if {$free} {set chosen $index; break}
    }
    if {$chosen < 0} {lappend tracks [list $net]} else {lset tracks $chosen [concat [lindex $tracks $chosen] $net]}
}

set track_pitch 0.75
set track_base [expr {[lindex $row_top 0] + 0.8}]
set track_y [dict create]
set index 0
foreach track $tracks {
    set y [expr {$track_base + $track_pitch * $index}]
    foreach net $track {dict set track_y $net $y}
    puts [format "disc: track %2d at %5.2f um: %s" $index $y $track]
    incr index
}

# Draw both rows, the upper one just above the channel
set upper_base [expr {$track_base + $track_pitch * ($channel_tracks - 1) + 0.8 + [lindex $row_top 1]}]
set drawing 1
place_rows $upper_base

# Stop if rises from the two rows would meet in the channel
set clashes {}
dict for {net list} $pins {
    foreach item $list {
        lassign $item x y row
        if {$row} continue
        set top [dict get $track_y $net]
        dict for {other others} $pins {
            if {$other eq $net} continue
            foreach item2 $others {
                lassign $item2 x2 y2 row2
                if {!$row2} continue
                if {abs($x - $x2) < 0.5 && $top + 0.52 > [dict get $track_y $other]} {
                    lappend clashes [format "%s at %.2f against %s at %.2f" $net $x $other $x2]
                }
            }
        }
    }
}
if {[llength $clashes]} {error "rises meet: [join $clashes {; }]"}

# Draw the rises and the rails
puts "disc: drawing rails and ports"
dict for {net list} $pins {
    set rail [dict get $track_y $net]
    set vias {}
    foreach item [lsort -real -index 0 $list] {
        lassign $item x y row
        rect metal2 [expr {$x - 0.16}] [expr {min($y - 0.16, $rail)}] [expr {$x + 0.16}] [expr {max($y + 0.16, $rail)}]

        # Bridge two rises of a net that land closer than the via2 spacing
        set last [lindex $vias end]
        if {$last ne "" && $x - $last < 0.6} {
            rect metal2 $last [expr {$rail - 0.19}] $x [expr {$rail + 0.19}]
            continue
        }
        via2 $x $rail
        lappend vias $x
    }
    lassign [dict get $span $net] x0 x1
    rect metal3 $x0 [expr {$rail - 0.19}] $x1 [expr {$rail + 0.19}]
    puts [format "disc: rail %-7s %6.1f um" $net [expr {$x1 - $x0}]]
}

# Join the substrate taps on a metal2 rail below the lower row
# vss has no pin in the channel, because every vss pad is tied to its tap strip.
set vss_y [expr {[tcl::mathfunc::min {*}[lmap tap $vss_taps {lindex $tap 1}]] - 1.0}]
set vss_xs [lmap tap $vss_taps {lindex $tap 0}]
foreach tap $vss_taps {
    lassign $tap x y
    rect metal2 [expr {$x - 0.16}] [expr {$vss_y - 0.19}] [expr {$x + 0.16}] $y
}
rect metal2 [expr {[tcl::mathfunc::min {*}$vss_xs] - 0.16}] [expr {$vss_y - 0.19}] [tcl::mathfunc::max {*}$vss_xs] [expr {$vss_y + 0.19}]
set vss_x [tcl::mathfunc::min {*}$vss_xs]
via2 $vss_x $vss_y
rect metal3 [expr {$vss_x - 0.19}] [expr {$vss_y - 0.19}] [expr {$vss_x + 0.5}] [expr {$vss_y + 0.19}]
dict set track_y vss $vss_y
dict set span vss [list [expr {$vss_x - 0.4}] [expr {$vss_x + 0.4}]]

# Label the ports on their rails, in subcircuit order
set index 0
foreach net {inp inn hit ib1 ib2 blank en vdd vss} {
    set y [dict get $track_y $net]
    set x [expr {[lindex [dict get $span $net] 0] + 0.4}]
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
