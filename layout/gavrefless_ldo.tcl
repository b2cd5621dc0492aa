# gavrefless_ldo: the drawn blocks read from their GDS, placed around ldo_core and joined by typed wires

set blocks {ldo_core pass_array ilimit test_mux level_shifter pin_pulldown}

# wires (um): width of a line, of a stub continuing a block's drop, pitch of the columns, space between blocks
set line 0.3
set stubline 0.2
set pitch 1.0
set gap 3.0
set edge 1.0

# a quiet line and a noisy one closer than this get a vss line between them
set guard 3.0

# space between the current limit and the pass array, for the sense and vout drops
set limitgap 4.0

# power pins: depth of vin (TopMetal1) and vout (TopMetal2) past the pass array, height of vss (TopMetal1)
set pindepth 8.0
set vssheight 8.0

# core ports and the side each leaves by; the join of ibias and iref at the left is guarded by vin
set coreexits {vss right icopy right gate right vin right iq right iqb right vout right ibias left iref left vin left}

# columns at the right of the core, quiet nets nearest it, then vss, then the nets that swing with the loop
set left {icopy vin iq iqb vss gate vout}
set noisy {gate vout}
# columns at the right of the leaves
set right {vss dvdd}

source layout/procs.tcl

# the generator names its cells by a short hash, and blocks drawn in separate runs hold different devices under one
# name, so a name read twice is renamed; the blocks are written back from Magic's own copy (the resistor layers that
# Magic leaves out are added to the GDS afterwards, as for the core)
gds unique yes
foreach cell $blocks { gds read build/gds/$cell.gds }

# bounding box, port labels and Metal4 and Metal5 shapes of a block, read back from a scratch copy of its .mag
proc block {cell} {
    cellname filepath $cell $::scratch
    writeall force $cell
    set unit 0.01
    set found [dict create ports {} metal4 {} metal5 {}]
    set layer ""
    set f [open [file join $::scratch $cell.mag]]
    foreach text [split [read $f] "\n"] {
        if {[regexp {^magscale (\S+) (\S+)} $text -> a b]} { set unit [expr {0.01 * $a / $b}] }
        if {[regexp {^<< (\S+) >>} $text -> layer]} continue
        if {[regexp {^rlabel (\S+) (?:s )?(\S+) (\S+) (\S+) (\S+) \S+ (\S+)$} $text -> on a b c d net]} {
            dict set found ports $net [list [expr {($a + $c) * $unit / 2}] [expr {($b + $d) * $unit / 2}] $on]
        } elseif {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $text -> a b c d]} {
            set box [lmap v [list $a $b $c $d] { expr {$v * $unit} }]
            if {$layer in {metal5 via5}} { dict lappend found metal5 $box }
            if {$layer in {metal4 via3}} { dict lappend found metal4 $box }
            if {$layer eq "via4"} { dict lappend found metal4 $box; dict lappend found metal5 $box }
        }
    }
    close $f
    file delete [file join $::scratch $cell.mag]
    load $cell
    select top cell
    dict set found bbox [box values]
    return $found
}
foreach cell $blocks { dict set blocks_found $cell [block $cell] }
proc bbox {cell} { return [dict get $::blocks_found $cell bbox] }
proc width {cell} { lassign [bbox $cell] a b c d; return [expr {$c - $a}] }
proc height {cell} { lassign [bbox $cell] a b c d; return [expr {$d - $b}] }

# an instance with its lower left corner at (x, y), mirrored left to right if flip
load gavrefless_ldo
proc put {name cell x y {flip 0}} {
    set x [snap $x]
    set y [snap $y]
    box $x $y $x $y
    select cell [getcell $cell]
    if {$flip} { sideways }
    move to $x $y
    identify $name
    dict set ::placed $name [list $cell $x $y $flip]
}
proc corners {name} {
    lassign [dict get $::placed $name] cell x y
    return [list $x $y [expr {$x + [width $cell]}] [expr {$y + [height $cell]}]]
}

# a port of an instance in the top cell's coordinates
proc at {name net} {
    lassign [dict get $::placed $name] cell x y flip
    lassign [bbox $cell] a b c d
    lassign [dict get $::blocks_found $cell ports $net] px py
    set tx [expr {$flip ? $x + $c - $px : $x + $px - $a}]
    return [list [snap $tx] [snap [expr {$y + $py - $b}]]]
}

# a port leaves its block along its own track (left, right) or, from an outer channel, beside its own drop (up,
# down); a block's shape in the way is an error, since the wire would short it
proc leave {name net way} {
    lassign [dict get $::placed $name] cell x0 y0 flip
    lassign [bbox $cell] a b c d
    lassign [dict get $::blocks_found $cell ports $net] px py
    set sideways [expr {$way in {left right}}]
    set outward [expr {($way in {right up}) != ($flip && $sideways)}]
    set layer [expr {$sideways ? "metal5" : "metal4"}]
    set half [expr {($sideways ? $::line : $::stubline) / 2 + 0.21}]
    foreach r [dict get $::blocks_found $cell $layer] {
        lassign $r x1 y1 x2 y2
        # pieces of the port's own track or drop are passed over
        if {$sideways} {
            if {$y2 <= $py - $half || $y1 >= $py + $half || ($y1 > $py - 0.16 && $y2 < $py + 0.16)} continue
            if {$outward ? $x2 > $px + 0.3 : $x1 < $px - 0.3} { error "$name $net: the way $way is blocked at $r" }
        } else {
            if {$x2 <= $px - $half || $x1 >= $px + $half || ($x1 > $px - 0.16 && $x2 < $px + 0.16)} continue
            if {$outward ? $y2 > $py + 0.3 : $y1 < $py - 0.3} { error "$name $net: the way $way is blocked at $r" }
        }
    }
    return [at $name $net]
}

# Metal5 horizontal and Metal4 vertical lines, ends 0.25 past their points to enclose a via there
proc h {y x1 x2} {
    rect metal5 [expr {min($x1, $x2) - 0.25}] [expr {$y - $::line / 2}] [expr {max($x1, $x2) + 0.25}] [expr {$y + $::line / 2}]
}
proc v {x y1 y2 {w 0}} {
    if {$w == 0} { set w $::line }
    rect metal4 [expr {$x - $w / 2}] [expr {min($y1, $y2) - 0.25}] [expr {$x + $w / 2}] [expr {max($y1, $y2) + 0.25}]
}

# two vias side by side, for the lines that carry the slice current (up to 0.6 mA in a short)
proc vias {k x y} {
    via $k [expr {$x - 0.21}] $y
    via $k [expr {$x + 0.21}] $y
}

# a horizontal from a point to a column, whose vertical is drawn at the end over all the points that reach it
proc tap {side net y x} {
    set column [dict get $::columns $side,$net]
    h $y $x $column
    via 4 $column $y
    dict lappend ::reaches $side,$net $y
}

# a stub from a port's track on Metal4 to a Metal5 line at y
proc stub {point y} {
    lassign $point x py
    via 4 $x $py
    v $x $py $y $::stubline
    via 4 $x $y
}

# placement: the core at the left, the columns at its right, then the current limit and the pass array along the
# bottom, with the leaves stacked above them and their pins at the right edge
set core [bbox ldo_core]
put xcore ldo_core [expr {$edge + $line / 2 + 2 * $pitch}] $edge
lassign [corners xcore] corex1 corey1 corex2 corey2

set columns [dict create]
set k 0
foreach net $left { dict set columns left,$net [snap [expr {$corex2 + $gap + [incr k] * $pitch}]] }
set xcol [expr {[dict get $columns left,[lindex $left end]] + $gap}]

# the pass array's gate pin on the level of the core's gate port, unless the vss pin below needs room
lassign [dict get $blocks_found pass_array ports gate] gx gy
lassign [bbox pass_array] pa pb pc pd
set gatey [lindex [at xcore gate] 1]
set passy [expr {max($gatey - ($gy - $pb), $vssheight + 2.0)}]
set passx [expr {$xcol + [width ilimit] + $limitgap}]
put xpass pass_array $passx $passy
lassign [corners xpass] passx1 passy1 passx2 passy2
set pingate [list [expr {$passx + $gx - $pa}] [expr {$passy + $gy - $pb}]]
set xright [expr {$passx2 + $pindepth}]

# the current limit mirrored, so that sense and vout face the pass array and gate, vin and limbias the columns
put xlimit ilimit $xcol [expr {[lindex $pingate 1] + $gap}] 1
set limit [corners xlimit]

# lines between the pass array and the leaves, bottom up: the vout sense, vss, vin, limbias and test_mux's icopy
set ysense [expr {max($passy2, [lindex $limit 3]) + 4.0}]
set yrail [expr {$ysense + 2.0}]
set yvin [expr {$yrail + 1.5}]
set ylimbias [expr {$yvin + 1.5}]
set ycopy [expr {$ylimbias + 1.5}]

# leaves: test_mux mirrored, so that its gate, vin and iqb leave on the core's side
set y [expr {$ycopy + 1.5}]
put xmux test_mux $xcol $y 1
set y [expr {[lindex [corners xmux] 3] + 4.5}]
put xshift_ptat level_shifter $xcol $y
set y [expr {[lindex [corners xshift_ptat] 3] + $gap}]
put xshift_iq level_shifter $xcol $y
foreach name {xten xtck xtdi} {
    set y [expr {[lindex [corners [lindex [dict keys $placed] end]] 3] + $gap}]
    put $name pin_pulldown $xcol $y
}
set k 0
foreach net $right { dict set columns right,$net [snap [expr {$xcol + [width level_shifter] + $gap + $k * $pitch}]]; incr k }

# core ports: out to the columns at the right, or to the bias join at the left
set reaches [dict create]
set ends [dict create]
foreach {net way} $coreexits { dict set ends $net,$way [leave xcore $net $way] }
set outward {}
foreach {net way} $coreexits {
    if {$way ne "right"} continue
    lassign [dict get $ends $net,right] x y
    tap left $net $y $x
    if {$net ne "vss"} { lappend outward [list $net $y] }
}

# a quiet port next to a noisy one gets a vss line between them, from where the core's own tracks end
set exits [lsort -real -index 1 $outward]
foreach a [lrange $exits 0 end-1] b [lrange $exits 1 end] {
    lassign $a neta ya
    lassign $b netb yb
    if {($neta in $noisy) == ($netb in $noisy) || $yb - $ya > $guard} continue
    if {$yb - $ya < 2 * $line + 2 * 0.21 + $line} { error "no room for a vss line between $neta and $netb" }
    set mid [snap [expr {($ya + $yb) / 2.0}]]
    set from $corex1
    foreach r [dict get $blocks_found ldo_core metal5] {
        lassign $r x1 y1 x2 y2
        set low [expr {$y1 - [lindex $core 1] + $corey1}]
        set high [expr {$y2 - [lindex $core 1] + $corey1}]
        if {$high > $mid - $line / 2 - 0.21 && $low < $mid + $line / 2 + 0.21} {
            set from [expr {max($from, $x2 - [lindex $core 0] + $corex1)}]
        }
    }
    set from [expr {$from + 0.21 + 0.25}]
    tap left vss $mid [expr {$from + 0.25}]
}

# ibias joins iref at the left, behind a vin line that keeps it from the core's noisy spines; vin, since
# both nets are referred to it
set xjoin [expr {$corex1 - 2 * $pitch}]
set xguard [expr {$corex1 - $pitch}]
lassign [dict get $ends ibias,left] xb yb
lassign [dict get $ends iref,left] xr yr
lassign [dict get $ends vin,left] xv yv
h $yb $xjoin $xb
h $yr $xjoin $xr
v $xjoin $yb $yr
via 4 $xjoin $yb
via 4 $xjoin $yr
h $yv $xguard $xv
v $xguard [expr {min($yv, $yb, $yr) - 1.0}] [expr {max($yv, $yb, $yr) + 1.0}]
via 4 $xguard $yv

# pass gate: on along the bottom of the current limit, down to the pin's Metal1 beside the array
lassign $pingate px py
set xstack [expr {$passx1 - 1.0}]
tap left gate $py $xstack
stack $xstack $py 1 5
rect metal1 [expr {$xstack - 0.25}] [expr {$py - $line / 2}] $px [expr {$py + $line / 2}]

# vout is sensed at the outer edge of the vout pin: a TopMetal2 tab above the pin, down to Metal5 and along the
# top of the pass array to its column
set xs [expr {$xright - 1.5}]
rect metal7 [expr {$xs - 1.5}] $passy2 $xright [expr {$ysense + 1.5}]
rect metal6 [expr {$xs - 1.5}] [expr {$ysense - 1.5}] $xright [expr {$ysense + 1.5}]
rect via6 [expr {$xs - 0.95}] [expr {$ysense - 0.95}] [expr {$xs + 0.95}] [expr {$ysense + 0.95}]
rect via5 [expr {$xs - 0.45}] [expr {$ysense - 0.45}] [expr {$xs + 0.45}] [expr {$ysense + 0.45}]
tap left vout $ysense $xs

# vin for the core and the leaves leaves the vin pin at its outer part too
set xv [expr {$xright - 5.0}]
set yv [expr {$passy2 - 2.0}]
rect via5 [expr {$xv - 0.45}] [expr {$yv - 0.45}] [expr {$xv + 0.45}] [expr {$yv + 0.45}]
via 4 $xv $yv
v $xv $yv $yvin
via 4 $xv $yvin
tap left vin $yvin $xv

# current limit: gate and vin to their columns
foreach net {gate vin} {
    lassign [leave xlimit $net left] x y
    tap left $net $y $x
}

# vss straight down from the limit's bottom track to the vss pin, past the track's end to make room for a second via
leave xlimit vss left
lassign [leave xlimit vss down] x y
set xo [expr {$x - 0.21}]
set yo [expr {$vssheight / 2}]
h $y $x [expr {$xo - 0.21}]
vias 4 $xo $y
v $xo $y $yo 0.8
vias 4 $xo $yo
rect metal5 [expr {$xo - 0.6}] [expr {$yo - 0.6}] [expr {$xo + 0.6}] [expr {$yo + 0.6}]
rect via5 [expr {$xo - 0.45}] [expr {$yo - 0.45}] [expr {$xo + 0.45}] [expr {$yo + 0.45}]

# sense across the gap and down to the pass array's sense pin on Metal2
lassign [leave xlimit sense right] x y
lassign [at xpass sense] px py
set xd [expr {[lindex $limit 2] + 1.0}]
h $y $x [expr {$xd + 0.21}]
vias 4 $xd $y
v $xd $y $py 0.8
vias 3 $xd $py
rect metal3 [expr {$xd - 0.4}] [expr {$py - 0.36}] [expr {$xd + 0.4}] [expr {$py + 0.36}]
vias 2 $xd $py
rect metal2 [expr {$xd - 0.4}] [expr {$py - 0.25}] [expr {$px + 0.25}] [expr {$py + 0.25}]

# the limit's vout reference on a line of its own from the vout tab, so that its current stays off the core's sense
lassign [leave xlimit vout right] x y
set xd [expr {[lindex $limit 2] + 2.2}]
set ylimit [expr {$passy2 + 4.0}]
h $y $x $xd
via 4 $xd $y
v $xd $y $ylimit
via 4 $xd $ylimit
h $ylimit $xd $xs
rect metal6 [expr {$xs - 1.5}] [expr {$ylimit - 1.5}] $xright [expr {$ylimit + 1.5}]
rect via6 [expr {$xs - 0.95}] [expr {$ylimit - 0.95}] [expr {$xs + 0.95}] [expr {$ylimit + 0.95}]
rect via5 [expr {$xs - 0.45}] [expr {$ylimit - 0.45}] [expr {$xs + 0.45}] [expr {$ylimit + 0.45}]

# limbias up beside the limit and out to its pin at the right edge, between the vin and icopy lines
lassign [leave xlimit limbias left] x y
set xd [expr {$xcol - 1.5}]
h $y $x $xd
via 4 $xd $y
v $xd $y $ylimbias
via 4 $xd $ylimbias
set pins [dict create limbias [list $xd $ylimbias]]

# vss: the core's bottom track on to the vss pin, and a rail below the leaves over to their column at the right
lassign [dict get $ends vss,right] x yvss
set xt [expr {$xcol + 2.0}]
h $yvss [dict get $columns left,vss] $xt
rect via5 [expr {$xt - 0.45}] [expr {$yvss - 0.45}] [expr {$xt + 0.45}] [expr {$yvss + 0.45}]
tap left vss $yrail [dict get $columns right,vss]
via 4 [dict get $columns right,vss] $yrail
dict lappend reaches right,vss $yrail

# test_mux: gate, vin and iqb to the core's side, icopy below, ptat, ptatb and iq above, vss and test to the right
foreach net {gate vin iqb} {
    lassign [leave xmux $net left] x y
    tap left $net $y $x
}
set point [leave xmux icopy down]
stub $point $ycopy
tap left icopy $ycopy [lindex $point 0]
lassign [leave xmux vss right] x y
tap right vss $y $x
dict set pins test [leave xmux test right]

# ptat and ptatb from the shifter's outputs down to test_mux, iq up from test_mux's pad to its column
set top [lindex [corners xmux] 3]
foreach net {ptat ptatb} out {out outb} jog {1.2 2.2} {
    set from [leave xmux $net up]
    set to [leave xshift_ptat $out down]
    set y [expr {$top + $jog}]
    stub $from $y
    stub $to $y
    h $y [lindex $from 0] [lindex $to 0]
}
set point [leave xmux iq up]
stub $point [expr {$top + 3.2}]
tap left iq [expr {$top + 3.2}] [lindex $point 0]

# level shifters: vin and the outputs of the iq shifter to the core's side, vss and dvdd to the right
foreach name {xshift_ptat xshift_iq} mode {ptat_mode iq_mode} {
    lassign [leave $name vin left] x y
    tap left vin $y $x
    foreach net {vss dvdd} {
        lassign [leave $name $net right] x y
        tap right $net $y $x
    }
    dict set pins $mode [leave $name in right]
}
foreach out {out outb} net {iq iqb} {
    lassign [leave xshift_iq $out left] x y
    tap left $net $y $x
}

# pull-downs: pin out to the edge, vss and dvdd to their columns
foreach name {xten xtck xtdi} net {ten tck tdi} {
    foreach port {vss dvdd} {
        lassign [leave $name $port right] x y
        tap right $port $y $x
    }
    dict set pins $net [leave $name pin right]
}
lassign [leave xtdi dvdd right] x y
dict set pins dvdd [list [dict get $columns right,dvdd] $y]

# columns over all that reach them
dict for {key ys} $reaches {
    set x [dict get $columns $key]
    v $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# macro outline: the core and the leaves with a margin, the pins on its right and bottom edges
set xleft [expr {$xjoin - $line / 2 - $edge}]
set ytop [expr {max($corey2, [lindex [corners xtdi] 3]) + $edge}]
set ybottom 0.0

# pins: vin (TopMetal1) and vout (TopMetal2) past the pass array, vss (TopMetal1) along the bottom from the
# columns, the signal pins on Metal5 at the right edge
set order 0
set pinrects [list \
    vin metal6 $passx2 $passy1 $xright $passy2 power \
    vout metal7 $passx2 $passy1 $xright $passy2 power \
    vss metal6 [expr {$corex2 + $gap}] $ybottom $xright $vssheight ground]
foreach net {dvdd iq_mode ptat_mode test ten tck tdi limbias} {
    lassign [dict get $pins $net] x y
    rect metal5 [expr {$x - 0.25}] [expr {$y - $line / 2}] $xright [expr {$y + $line / 2}]
    lappend pinrects $net metal5 [expr {$xright - 1.0}] [expr {$y - $line / 2}] $xright [expr {$y + $line / 2}] \
        [expr {$net eq "dvdd" ? "power" : ($net in {test limbias} ? "analog" : "signal")}]
}
foreach net {vin vout vss dvdd iq_mode ptat_mode test ten tck tdi limbias} {
    set i [lsearch -exact $pinrects $net]
    lassign [lrange $pinrects $i+1 $i+6] layer x1 y1 x2 y2 use
    rect $layer $x1 $y1 $x2 $y2
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $net c $layer
    port make [incr order]
    port $net class inout
    port $net use $use
}

select top cell
puts "gavrefless_ldo: [box values]"
puts "ilimit: $limit"
file mkdir build/gds build/lef
gds write build/gds/gavrefless_ldo.gds

# the abstract has the outline as its size; set after the GDS is written, where it would add a boundary shape
property FIXED_BBOX "[snap $xleft] $ybottom [snap $xright] [snap $ytop]"
lef write build/lef/gavrefless_ldo.lef -hide
file delete -force $scratch
quit -noprompt
