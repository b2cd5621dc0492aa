# ilimit: the current limit drawn with the kit's device generators, in one batch run of Magic

# transistor units: total W, L and fingers (um)
set mos {
    PU {2 10 1}     N2 {20 2 1}     NL {20 1 2}
    PC {100 0.5 5}  PR {20 0.5 1}   N1 {200 1 10}   NR {40 1 2}
}
# resistors: w and l of one stripe, stripes in series (the kit's b + 1)
set res {RS {2 40 1}}

set gap 2.0
set matchgap 1.0
set rowgap 10.0

source layout/procs.tcl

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
        set x [snap [expr {$::cursor + ($i ? 0.6 : $::gap)}]]
        lassign [place $name$i $model [list w $w l $l bar 0 {*}$extra] $x $::rowbase] found dx dy x1 y1 x2 y2
        set ::cursor $x2
        set ::rowtop [expr {max($::rowtop, $y2)}]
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
