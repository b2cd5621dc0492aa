# Procs shared by the leaf cells' scripts (test_mux.tcl, level_shifter.tcl, pin_pulldown.tcl), in the
# way of layout/ldo_core.tcl: kit devices in rows, each pin on stacked vias to a Metal4 drop, the drop
# to a Metal5 track of its net in the channel below the row (drain, source) or above it (gate, body),
# and a Metal4 spine at the left joining the tracks of a net that meets several channels.
# A script sets mos, gap, matchgap and plan, sources this file and calls leaf.
# pass_array.tcl uses the drawing and placement procs alone, and ilimit.tcl adds its own resistors and routing.

set track 0.55
set margin 0.6
set spinepitch 0.55

set grid 0.005
proc snap {v} { return [expr {round($v / $::grid) * $::grid}] }
proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}
proc centre {r dx dy} {
    lassign $r a b c d
    return [list [expr {($a + $c) / 2.0 + $dx}] [expr {($b + $d) / 2.0 + $dy}]]
}
proc via {k x y} { rect via$k [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

# vias from metal from up to metal to, with pads long enough for the minimum area, raised by lift
proc stack {x y from to {lift 0}} {
    if {$from == 0} {
        rect metal1 [expr {$x - 0.11}] [expr {$y - 0.2}] [expr {$x + 0.11}] [expr {$y + 0.2}]
        set from 1
    }
    set y1 [expr {$y + $lift - 0.36}]
    set y2 [expr {$y + $lift + 0.36}]
    if {$from == 2} { rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2 }
    for {set k $from} {$k < $to} {incr k} {
        if {$k > $from} { rect metal$k [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2 }
        via $k $x $y
    }
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] leaf_[pid]]
file mkdir $scratch
drc off

# shapes of a generated cell, read back from a scratch copy of its .mag, once for each cell
set known [dict create]
proc shapes {cell} {
    if {[dict exists $::known $cell]} { return [dict get $::known $cell] }
    cellname filepath $cell $::scratch
    writeall force $cell
    set found [dict create]
    set unit 0.01
    set f [open [file join $::scratch $cell.mag]]
    foreach line [split [read $f] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^magscale (\S+) (\S+)} $line -> a b]} { set unit [expr {0.01 * $a / $b}] }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend found $layer [list [expr {$a * $unit}] [expr {$b * $unit}] [expr {$c * $unit}] [expr {$d * $unit}]]
        } elseif {[regexp {^string FIXED_BBOX (\S+) (\S+)} $line -> a b]} {
            dict set found fixed [list [expr {$a * $unit}] [expr {$b * $unit}]]
        }
    }
    close $f
    # a cell without a fixed box (rsil without its guard ring) is placed by its lower left shape
    if {![dict exists $found fixed]} {
        set xs {}
        set ys {}
        dict for {layer list} $found { if {$layer ne "checkpaint"} { foreach r $list { lappend xs [lindex $r 0]; lappend ys [lindex $r 1] } } }
        dict set found fixed [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys]]
    }
    file delete [file join $::scratch $cell.mag]
    dict set ::known $cell $found
    return $found
}
proc pick {found layers} {
    set all {}
    foreach layer $layers { if {[dict exists $found $layer]} { lappend all {*}[dict get $found $layer] } }
    return [lsort -real -index 0 $all]
}

# a kit device with its lower left corner at (x, y): its shapes, their shift into the top cell and its bounding box
proc place {name model params x y} {
    box $x $y $x $y
    magic::gencell sg13g2::$model $name {*}$params
    select cell $name
    set found [shapes [instance list celldef]]
    lassign [dict get $found fixed] fx fy
    lassign [box values] x1 y1
    move to $x $y
    set dx [expr {2 * $x - $x1 - $fx}]
    set dy [expr {2 * $y - $y1 - $fy}]
    return [list $found $dx $dy {*}[box values]]
}

# a pin is a net, the channel side it goes to (up or down), its place and the metal it starts on
proc pin {net way x y metal} { lappend ::pins [list $net $way [snap $x] [snap $y] $metal $::row] }

# transistor with its guard ring, lower left corner at (cursor + space, rowbase)
# fingers joined by Metal3 bars; drain and source go down, gate and body up
proc transistor {name model key d g s body {space -1}} {
    if {$space < 0} { set space $::gap }
    lassign [dict get $::mos $key] w l nf
    set finger [snap [expr {double($w) / $nf}]]
    # gates stay on Metal1, because the generator's Metal2 gate bars lie 0.15 um from the drain stripes
    set x [snap [expr {$::cursor + $space}]]
    set y $::rowbase
    set params [list w $finger l $l nf $nf guard 1 conn_gates 1 viagate 0]
    # on a finger under 0.35 um the gate contacts come within 0.12 um of the drain and source pads: half the gate's
    # length; a thin gate's contact lies 0.255 um from the drain and source columns: room for the gate's pad above it
    # and the drain and source pads below the columns' middle. Neither has a contact below the gate, whose Metal1
    # would be under the minimum area, and the ring keeps its distance without it.
    set thin [expr {$l < 0.4}]
    if {$finger < 0.35} { lappend params conn_gates 0 polycov 50 }
    if {$finger < 0.35 || $thin} { lappend params botc 0 set_y_to_guard 0.6 }
    lassign [place $name $model $params $x $y] found dx dy x1 y1 x2 y2
    set ::cursor $x2
    set ::rowtop [expr {max($::rowtop, $y2)}]

    set columns [pick $found {ndiffc pdiffc hvndiffc hvpdiffc}]
    lassign [lindex $columns 0] x1 y1 x2 y2
    set bottom [expr {$y1 + $dy}]
    set top [expr {$y2 + $dy}]
    set xs {}
    foreach column $columns { lappend xs [lindex [centre $column $dx $dy] 0] }
    foreach gate [pick $found polycont] {
        lassign [centre $gate $dx $dy] gx gy
        if {$gy > $top} break
    }
    if {$nf == 1} {
        set mid [expr {($bottom + $top) / 2.0}]
        # short contact columns are lengthened to meet the Metal1 minimum area, downwards beside a thin gate
        if {$top - $bottom < 0.35} {
            foreach x $xs {
                if {$thin} {
                    rect metal1 [expr {$x - 0.15}] [expr {$bottom - 0.2}] [expr {$x + 0.15}] [expr {$top + 0.025}]
                } else {
                    rect metal1 [expr {$x - 0.15}] [expr {$mid - 0.2}] [expr {$x + 0.15}] [expr {$mid + 0.2}]
                }
            }
        }
        set low [expr {$thin ? 0.25 : 0}]
        pin $d down [lindex $xs 0] [expr {$mid - $low}] 2
        pin $s down [lindex $xs 1] [expr {$mid - $low}] 2
    } else {
        set ytop [expr {$top - 0.5}]
        set ybot [expr {$bottom + 0.5}]
        set i 0
        foreach x $xs {
            via 2 $x [expr {$i % 2 ? $ybot : $ytop}]
            incr i
        }
        set even [expr {$nf % 2 ? $nf - 1 : $nf}]
        set odd [expr {$nf % 2 ? $nf : $nf - 1}]
        rect metal3 [expr {[lindex $xs 0] - 0.1}] [expr {$ytop - 0.15}] [expr {[lindex $xs $even] + 0.1}] [expr {$ytop + 0.15}]
        set high [expr {$odd > 1 ? 0.15 : 0.36}]
        rect metal3 [expr {[lindex $xs 1] - 0.1}] [expr {$ybot - $high}] [expr {[lindex $xs $odd] + 0.1}] [expr {$ybot + $high}]
        pin $d down [lindex $xs 0] $ytop 3
        pin $s down [lindex $xs 1] $ybot 3
    }
    if {$thin} {
        rect metal1 [expr {$gx - 0.145}] [expr {$gy - 0.08}] [expr {$gx + 0.145}] [expr {$gy + 0.37}]
        pin $g up $gx [expr {$gy + 0.22}] 1
    } else {
        # the via sits 5 nm above the bar's centre, and the pad above it keeps 0.01 um around it
        rect metal1 [expr {$gx - 0.145}] [expr {$gy - 0.1}] [expr {$gx + 0.145}] [expr {$gy + 0.11}]
        pin $g up $gx [expr {$gy + 0.005}] 1
    }
    lassign [centre [lindex [pick $found {psubdiffcont nsubdiffcont hvpsubdiffcont hvnsubdiffcont}] 0] $dx $dy] x
    pin $body up $x [expr {($bottom + $top) / 2.0}] 0
}

# nets of a row going down (drains, sources) or up (gates, bodies), in order of first use
proc nets {devices way} {
    set found {}
    foreach device $devices {
        lassign $device name model key d g s body
        foreach net [expr {$way eq "down" ? [list $d $s] : [list $g $body]}] {
            if {$net ni $found} { lappend found $net }
        }
    }
    return $found
}

# the cell: rows of {name model key drain gate source body}, bottom up, and its ports in order
# channel c lies under row c: tracks for the nets coming up from row c - 1, then for those going down from row c
proc leaf {cell plan ports} {
    load $cell
    set ::pins {}
    set tracks [dict create]
    set segments [dict create]
    set nrows [llength $plan]
    set y 0.0
    for {set c 0} {$c <= $nrows} {incr c} {
        set lower [expr {$c > 0 ? [nets [lindex $plan [expr {$c - 1}]] up] : {}}]
        set upper [expr {$c < $nrows ? [nets [lindex $plan $c] down] : {}}]
        set y [expr {$y + $::margin}]
        foreach group [list $lower $upper] way {up down} {
            foreach net $group {
                dict set tracks $c,$way,$net [snap [expr {$y + $::track / 2.0}]]
                dict lappend segments $net $c,$way
                set y [expr {$y + $::track}]
            }
            set y [expr {$y + $::margin}]
        }
        if {$c < $nrows} {
            set ::row $c
            set ::rowbase [snap $y]
            set ::rowtop $::rowbase
            set ::cursor 0.0
            # rings of one kind and well sit closer than those of different ones
            set last {}
            foreach device [lindex $plan $c] {
                lassign $device name model key d g s body
                transistor {*}$device [expr {[list $model $body] eq $last ? $::matchgap : $::gap}]
                set last [list $model $body]
            }
            set y $::rowtop
        }
    }
    set top $y

    # Metal4 spines at the left join the tracks of a net that meets more than one channel
    set spine [dict create]
    set k 0
    dict for {net list} $segments {
        if {[llength $list] > 1} { dict set spine $net [snap [expr {-1.0 - [incr k] * $::spinepitch}]] }
    }

    # each pin: vias up to Metal4, then Metal4 to its track
    set reach [dict create]
    foreach p $::pins {
        lassign $p net way x y metal r
        set key [expr {$way eq "up" ? $r + 1 : $r}],$way,$net
        set ty [dict get $tracks $key]
        # pads of a gate or body stack rise away from the drain and source columns
        stack $x $y $metal 4 [expr {$way eq "up" ? 0.21 : 0}]
        rect metal4 [expr {$x - 0.1}] [expr {min($y, $ty) - 0.25}] [expr {$x + 0.1}] [expr {max($y, $ty) + 0.25}]
        via 4 $x $ty
        if {[dict exists $reach $key]} {
            lassign [dict get $reach $key] a b
            dict set reach $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set reach $key [list $x $x]
        }
    }

    # tracks on Metal5, out to the spine where there is one
    set spans [dict create]
    dict for {key ends} $reach {
        lassign [split $key ,] c way net
        lassign $ends a b
        set ty [dict get $tracks $key]
        if {[dict exists $spine $net]} {
            set a [dict get $spine $net]
            via 4 $a $ty
            dict lappend spans $net $ty
        }
        rect metal5 [expr {$a - 0.25}] [expr {$ty - 0.15}] [expr {$b + 0.25}] [expr {$ty + 0.15}]
    }
    dict for {net ys} $spans {
        set x [dict get $spine $net]
        rect metal4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    }

    # ports, labelled on a track of each; a port that the schematic leaves unconnected gets a pad of its own above the cell
    set order 0
    set spare 0.0
    foreach net $ports {
        set keys [dict keys $reach *,$net]
        if {[llength $keys]} {
            set key [lindex $keys 0]
            set b [lindex [dict get $reach $key] 1]
            set ty [dict get $tracks $key]
            box [snap [expr {$b - 0.1}]] [snap [expr {$ty - 0.15}]] [snap [expr {$b + 0.1}]] [snap [expr {$ty + 0.15}]]
        } else {
            rect metal5 $spare $top [expr {$spare + 0.6}] [expr {$top + 0.6}]
            box [snap [expr {$spare + 0.2}]] [snap [expr {$top + 0.2}]] [snap [expr {$spare + 0.4}]] [snap [expr {$top + 0.4}]]
            set spare [expr {$spare + 1.2}]
        }
        label $net c metal5
        port make [incr order]
    }

    select top cell
    puts "$cell: [box values]"
    file mkdir build/gds
    gds write build/gds/$cell.gds
    file delete -force $::scratch
    quit -noprompt
}
