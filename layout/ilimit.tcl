# ilimit: the current limit drawn with the kit's device generators, in one batch run of Magic

# transistor units: W and L of one finger (um), fingers
set mos {
    PU {2 10 1}     N2 {20 2 1}     NL {10 1 2}
    PC {20 0.5 5}   PR {20 0.5 1}   N1 {20 1 10}    NR {20 1 2}
}
# resistors: w and l of one stripe, stripes in series (the kit's b + 1)
set res {RS {2 40 1}}

set gap 2.0
set matchgap 1.0
set rowgap 10.0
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

# vias from metal from up to metal to, with pads long enough for the minimum area
proc stack {x y from to} {
    if {$from == 0} {
        rect metal1 [expr {$x - 0.11}] [expr {$y - 0.2}] [expr {$x + 0.11}] [expr {$y + 0.2}]
        set from 1
    }
    if {$from == 2} { rect metal2 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}] }
    for {set k $from} {$k < $to} {incr k} {
        if {$k > $from} { rect metal$k [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}] }
        rect via$k [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ilimit_[pid]]
file mkdir $scratch
drc off

# shapes of a generated cell, read back from a scratch copy of its .mag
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

# a pin is a net, the channel side it goes to (up or down), its place and the metal it starts on
proc pin {net way x y metal} { lappend ::pins [list $net $way [snap $x] [snap $y] $metal $::row] }

# one generated device, lower left corner at (x, rowbase); gives its shapes and their offset
proc place {name device params x} {
    set y $::rowbase
    box [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::$device $name {*}$params
    select cell $name
    set found [shapes [instance list celldef]]
    lassign [dict get $found fixed] fx fy
    lassign [box values] x1 y1
    move to [snap $x] [snap $y]
    set dx [expr {2 * [snap $x] - $x1 - $fx}]
    set dy [expr {2 * [snap $y] - $y1 - $fy}]
    lassign [box values] x1 y1 x2 y2
    set ::cursor $x2
    set ::rowtop [expr {max($::rowtop, $y2)}]
    return [list $found $dx $dy]
}

# transistor: fingers joined by Metal3 bars, drain and source go down, gate and body up
proc transistor {name model key d g s body {space -1}} {
    if {$space < 0} { set space $::gap }
    lassign [dict get $::mos $key] finger l nf
    # gates stay on Metal1, because the generator's Metal2 gate bars lie 0.15 um from the drain stripes
    set params [list w $finger l $l nf $nf guard 1 conn_gates 1 viagate 0]
    lassign [place $name $model $params [expr {$::cursor + $space}]] found dx dy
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
        if {$top - $bottom < 0.35} {
            foreach x $xs side {0.3 -0.3} { rect metal1 [expr {$x - 0.15}] [expr {$bottom - 0.025}] [expr {$x + $side}] [expr {$top + 0.025}] }
        }
        pin $d down [lindex $xs 0] $mid 2
        pin $s down [lindex $xs 1] $mid 2
    } else {
        set ytop [expr {$top - 0.5}]
        set ybot [expr {$bottom + 0.5}]
        set i 0
        foreach x $xs {
            set y [expr {$i % 2 ? $ybot : $ytop}]
            rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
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
    rect metal1 [expr {$gx - 0.145}] [expr {$gy - 0.1}] [expr {$gx + 0.145}] [expr {$gy + 0.11}]
    pin $g up $gx [expr {$gy + 0.005}] 1
    lassign [centre [lindex [pick $found {psubdiffcont nsubdiffcont hvpsubdiffcont hvnsubdiffcont}] 0] $dx $dy] x
    pin $body up $x [expr {($bottom + $top) / 2.0}] 0
}

# units in one row, named by the net list of each key, with a shorted dummy at both ends
proc unitrow {model key order nets rail} {
    set count [dict create]
    transistor X${key}_D1 $model $key $rail $rail $rail $rail
    foreach part $order {
        dict incr count $part
        transistor X${part}_[dict get $count $part] $model $key {*}[dict get $nets $part] $::matchgap
    }
    transistor X${key}_D2 $model $key $rail $rail $rail $rail $::matchgap
}

# resistor stripes in series, turning at alternate ends and joined on Metal2; first net at the top of the first
proc resistor {name model key first last} {
    lassign [dict get $::res $key] w l count
    set previous {}
    for {set i 0} {$i < $count} {incr i} {
        # rsil goes without its guard ring, which the kit's deck finds 0.2 um from its EXTBlock
        set extra [expr {$model eq "rsil" ? {guard 0} : {}}]
        lassign [place $name$i $model [list w $w l $l bar 0 {*}$extra] [expr {$::cursor + ($i ? 0.6 : $::gap)}]] found dx dy
        set ends [lsort -real -index 1 [pick $found polycont]]
        set bottom [centre [lindex $ends 0] $dx $dy]
        set top [centre [lindex $ends end] $dx $dy]
        if {$i == 0} { ends $first up $top $w }
        if {$i > 0} {
            set here [expr {$i % 2 ? $bottom : $top}]
            rect metal2 [lindex $previous 0] [expr {[lindex $here 1] - 0.15}] [lindex $here 0] [expr {[lindex $here 1] + 0.15}]
        }
        set previous [expr {$i % 2 ? $top : $bottom}]
    }
    ends $last [expr {$count % 2 ? "down" : "up"}] $previous $w
}

# a resistor end: two via stacks on a wide stripe, since the sense resistor carries up to 0.5 mA
proc ends {net way place w} {
    lassign $place x y
    if {$w < 1} {
        pin $net $way $x $y 2
    } else {
        pin $net $way [expr {$x - 0.4}] $y 2
        pin $net $way [expr {$x + 0.4}] $y 2
    }
}

# rows, bottom up: the pair and its bias mirror common-centroid, the hold devices with the unit in the middle
set plan {
    {
        unitrow sg13_hv_nmos N2 {M1 M1 M2 M1 M2 M1 M1 M2 M1 M2 M1 M1} {M1 {trip line r vss} M2 {line line vss vss}} vss
    }
    {
        set bias {MB {limbias limbias vin vin} MP2 {line limbias vin vin} MP1 {trip limbias vin vin}}
        unitrow sg13_hv_pmos PU {MB MB MP2 MB MB MP2 MP1 MP2 MB MB MP2 MB MB} $bias vin
        transistor XML sg13_hv_nmos NL vin trip gate vss
    }
    {
        transistor XMC_1 sg13_hv_pmos PC drn hold sense sense
        transistor XMR sg13_hv_pmos PR hold hold vout vout $matchgap
        transistor XMC_2 sg13_hv_pmos PC drn hold sense sense $matchgap
        transistor XMN1_1 sg13_hv_nmos N1 drn drn r vss
        transistor XMN2 sg13_hv_nmos NR hold drn r vss $matchgap
        transistor XMN1_2 sg13_hv_nmos N1 drn drn r vss $matchgap
        resistor XRS rsil RS r vss
    }
}
proc row {body} {
    set ::cursor 0.0
    set ::rowtop $::rowbase
    uplevel #0 $body
}

# first pass in a scratch cell: row heights and the nets that each row brings to its channels
load ilimit_plan
set rowbase 0.0
set rowpins {}
set row 0
foreach body $plan {
    set pins {}
    row $body
    lappend heights [expr {$rowtop - $rowbase}]
    lappend rowpins $pins
    set rowbase [snap [expr {$rowtop + $rowgap}]]
    incr row
}
set nrows [llength $plan]

proc nets {pins way} {
    set found {}
    foreach p $pins { if {[lindex $p 1] eq $way && [lindex $p 0] ni $found} { lappend found [lindex $p 0] } }
    return [lsort $found]
}

# second pass: channel c lies under row c, with tracks for the nets coming up from row c - 1,
# then for those going down from row c
load ilimit
set pins {}
set tracks [dict create]
set segments [dict create]
set y 0.0
for {set c 0} {$c <= $nrows} {incr c} {
    set lower [expr {$c > 0 ? [nets [lindex $rowpins [expr {$c - 1}]] up] : {}}]
    set upper [expr {$c < $nrows ? [nets [lindex $rowpins $c] down] : {}}]
    set y [expr {$y + $margin}]
    foreach group [list $lower $upper] way {up down} {
        foreach net $group {
            dict set tracks $c,$way,$net [snap [expr {$y + $track / 2.0}]]
            dict lappend segments $net $c,$way
            set y [expr {$y + $track}]
        }
        set y [expr {$y + $margin}]
    }
    if {$c < $nrows} {
        set row $c
        set rowbase [snap $y]
        row [lindex $plan $c]
        set y [expr {$rowbase + [lindex $heights $c]}]
    }
}

# Metal4 spines at the left join the tracks of a net that meets more than one channel
set spine [dict create]
set k 0
dict for {net list} $segments {
    if {[llength $list] > 1} { dict set spine $net [snap [expr {-1.0 - [incr k] * $spinepitch}]] }
}

# each pin: vias up to Metal4, then Metal4 to its track
set reach [dict create]
foreach p $pins {
    lassign $p net way x y metal r
    set key [expr {$way eq "up" ? $r + 1 : $r}],$way,$net
    set ty [dict get $tracks $key]
    if {$metal < 4} { stack $x $y $metal 4 }
    rect metal4 [expr {$x - 0.1}] [expr {min($y, $ty) - 0.25}] [expr {$x + 0.1}] [expr {max($y, $ty) + 0.25}]
    rect via4 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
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
        rect via4 [expr {$a - 0.1}] [expr {$ty - 0.1}] [expr {$a + 0.1}] [expr {$ty + 0.1}]
        dict lappend spans $net $ty
    }
    rect metal5 [expr {$a - 0.25}] [expr {$ty - 0.15}] [expr {$b + 0.25}] [expr {$ty + 0.15}]
}
dict for {net ys} $spans {
    set x [dict get $spine $net]
    rect metal4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
}

# ports, labelled on a track of each
set order 0
foreach net {vin vss vout gate sense limbias} {
    set key [lindex [dict keys $reach *,$net] 0]
    lassign [dict get $reach $key] a b
    set ty [dict get $tracks $key]
    box [snap [expr {$b - 0.1}]] [snap [expr {$ty - 0.15}]] [snap [expr {$b + 0.1}]] [snap [expr {$ty + 0.15}]]
    label $net c metal5
    port make [incr order]
}

select top cell
puts "ilimit: [box values]"
file mkdir build/gds
gds write build/gds/ilimit.gds
file delete -force $scratch
quit -noprompt
