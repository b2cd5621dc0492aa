# ldo_core: ptat_gen and evr_ea drawn with the kit's device generators, in one batch run of Magic

# transistors: total W, L and fingers (um)
set mos {
    MPD {20 20 4}   MPDC {20 4 2}   MP1 {20 20 4}   MP1C {20 4 2}
    MPS {20 20 4}   MPSC {20 4 2}   MPB {20 20 4}   MPBC {20 4 2}   MPF {10 20 2}   MPFC {10 4 1}
    M1 {200 4 20}   M2 {200 4 20}   MREF {200 4 20} MCOPY {200 4 20}
    MDET {400 4 40} MCH {0.3 20 1}  MSM {8 2 1}     MST {1 1 1}
    MXR {1 0.5 1}   MI1P {0.5 1 1}  MI1N {0.5 1 1}  MI2P {1 0.5 1}  MI2N {0.5 0.5 1}
    MCAS {100 1 10} MCB {1 8 1}
    M_BOOST {112 4 14} M_NA {180 2 18} M_N4 {720 2 72} M_P3 {20 4 5} M_P4 {192 4 48}
    M_PD {1.3 4 1}  M_P5 {50 2 10}  M_NC {560 1 56} M_B1 {2 2 1}    M_SK {36 2 18}
    M_TN {200 0.45 20} M_TP {400 0.45 40} M_CL1 {2 0.45 1} M_CL2 {10 0.45 2}
    M_PU {20 0.45 4} M_SR {0.5 0.45 1}
    M_RLB {1 8 1}   M_RLP {2 0.45 1} M_RLG {2 1 1}  M_RLS {1 4 1}   M_RLD {1 1 1}  M_RLM {20 1 20}
    M_SSB {4 0.45 1} M_TPU {0.5 0.45 1} M_TK {0.5 14 1}
    M_ZSW {40 0.45 10} M_ZS {1.5 2 1}  M_ZD {1 4 1}    M_ZM {1 4 1}    M_ZU1 {1 40 1} M_ZU2 {2 4 1}
    M_G {0.5 0.45 1}
}

# resistors: w and l of one stripe, stripes in series (the kit's b + 1)
set res {
    unit {1 20 1}  RD {3 60 1}  R_SS {0.5 169 20}  R_G {0.5 169 1}  R_Z {1 96 20}
    R_ZB {1 192 20}  R_ZC {0.5 100 20}  R_RLD {0.5 37 20}
}
set fbunits 7
set refunits 2
set rcunits 4
set detunits 14

# MIM capacitors: side of the square (um)
set cap {C_C 129 C_RL 129 C_SS 32 C_T 27 CKICK 12}

# pitches (um)
set gap 2.0
set matchgap 1.0
set resgap 0.6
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

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ldo_core_[pid]]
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
    incr ::placed
    return [list $found $dx $dy]
}

# transistor: fingers joined by Metal3 bars, drain and source go down, gate and body up
proc transistor {name model key d g s body {space -1}} {
    if {$space < 0} { set space $::gap }
    lassign [dict get $::mos $key] w l nf
    set finger [snap [expr {double($w) / $nf}]]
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
        # short contact columns are widened towards the gate to meet the Metal1 minimum area
        if {$top - $bottom < 0.35} {
            foreach x $xs side {0.3 -0.3} { rect metal1 [expr {$x - 0.15}] [expr {$bottom - 0.025}] [expr {$x + $side}] [expr {$top + 0.025}] }
        }
        pin $d down [lindex $xs 0] $mid 2
        pin $s down [lindex $xs 1] $mid 2
    } else {
        set ytop [expr {$top - 0.5}]
        set ybot [expr {$bottom + 0.5}]
        if {$top - $bottom < 1.2} {
            # narrow fingers: the drain bar passes above the gate pad, on Metal2 risers from the columns
            set ytop [expr {$gy + 0.74}]
            set ybot [expr {$bottom + 0.16}]
            for {set i 0} {$i < $nf + 1} {incr i 2} {
                set x [lindex $xs $i]
                rect metal2 [expr {$x - 0.1}] [expr {$top - 0.1}] [expr {$x + 0.1}] [expr {$ytop + 0.15}]
            }
        }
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
    # the via sits 5 nm above the bar's centre, and the pad above it keeps 0.01 um around it
    rect metal1 [expr {$gx - 0.145}] [expr {$gy - 0.1}] [expr {$gx + 0.145}] [expr {$gy + 0.11}]
    pin $g up $gx [expr {$gy + 0.005}] 1
    lassign [centre [lindex [pick $found {psubdiffcont nsubdiffcont hvpsubdiffcont hvnsubdiffcont}] 0] $dx $dy] x
    pin $body up $x [expr {($bottom + $top) / 2.0}] 0
}

# resistor stripe, first net at its top end; an end on the net of the same end of the device just
# before is joined to it on Metal2, all others go to the tracks
proc stripe {name model key top bottom} {
    lassign [dict get $::res $key] w l
    lassign [place $name $model [list w $w l $l bar 0] [expr {$::cursor + $::resgap}]] found dx dy
    set ends [lsort -real -index 1 [pick $found polycont]]
    lassign [centre [lindex $ends 0] $dx $dy] xb yb
    lassign [centre [lindex $ends end] $dx $dy] xt yt
    foreach net [list $top $bottom] x [list $xt $xb] y [list $yt $yb] way {up down} {
        # a join over a stripe between would short it to this net
        if {[dict exists $::ends $net,$y] && $net ne "vss" && [lindex [dict get $::ends $net,$y] 1] == $::placed - 1} {
            rect metal2 [lindex [dict get $::ends $net,$y] 0] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
        } else {
            pin $net $way $x $y 2
        }
        dict set ::ends $net,$y [list $x $::placed]
    }
}

# a string of stripes turning at alternate ends; inner nodes are local
proc series {prefix model key count from to} {
    set nets [list $from]
    for {set i 1} {$i < $count} {incr i} { lappend nets node[incr ::inner] }
    lappend nets $to
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $nets $i]
        set b [lindex $nets [expr {$i + 1}]]
        if {$i % 2} { stripe $prefix$i $model $key $b $a } else { stripe $prefix$i $model $key $a $b }
    }
}

# two strings of equal stripes interdigitated about a common centroid (ABBA ABBA), dummies at the ends;
# each string is {prefix from to}, units named by a letter
proc interleave {key count first second} {
    if {$count % 2} { error "interleave: $count units, an even count is needed" }
    set strings [list $first $second]
    foreach string $strings {
        lassign $string prefix from to
        set nets [list $from]
        for {set i 1} {$i < $count} {incr i} { lappend nets node[incr ::inner] }
        dict set chain $prefix [lappend nets $to]
        dict set next $prefix 0
    }
    stripe [lindex $first 0]_DUM1 rhigh $key vss vss
    for {set k 0} {$k < 2 * $count} {incr k} {
        set prefix [lindex $strings [expr {$k % 4 == 1 || $k % 4 == 2}] 0]
        set i [dict get $next $prefix]
        dict incr next $prefix
        set a [lindex [dict get $chain $prefix] $i]
        set b [lindex [dict get $chain $prefix] [expr {$i + 1}]]
        set name $prefix[format %c [expr {65 + $i}]]
        if {$i % 2} { stripe $name rhigh $key $b $a } else { stripe $name rhigh $key $a $b }
    }
    stripe [lindex $first 0]_DUM2 rhigh $key vss vss
}

# MIM array: bottom plates joined on Metal5 under the array, top plates on TopMetal1 above it
proc mim {name top bottom} {
    set side [dict get $::cap $name]
    set n [expr {int(ceil($side / 28.0))}]
    set unit [snap [expr {double($side) / $n}]]
    lassign [place $name cap_cmim [list w $unit l $unit nx $n ny $n] [expr {$::cursor + $::gap}]] found dx dy
    set plates [lsort -real -index 1 [dict get $found metal5]]
    set y0 [expr {[lindex $plates 0 1] + $dy}]
    set y1 [expr {[lindex [lsort -real -index 3 $plates] end 3] + $dy}]
    set x0 [expr {[lindex [lsort -real -index 0 $plates] 0 0] + $dx}]
    set x1 [expr {[lindex [lsort -real -index 2 $plates] end 2] + $dx}]
    rect metal5 $x0 $y0 $x1 [expr {$y0 + 0.6}]
    pin $bottom down [expr {$x0 + 1.0}] [expr {$y0 + 0.3}] 5
    set contacts [lsort -real -index 0 [dict get $found mimcapcontact]]
    set left [expr {[lindex $contacts 0 0] + $dx}]
    set right [expr {[lindex $contacts end 2] + $dx}]
    set high [expr {[lindex [lsort -real -index 3 $contacts] end 3] + $dy}]
    rect metal6 $left [expr {$high - 0.5}] $right [expr {$y1 + 1.64}]
    # a shielded bottom plate gets a vin plate on Metal4 under it, which meets the top plate's drop; the
    # plate is cut into strips, since Metal4 wider than 30 um needs slits
    if {[rank $bottom] == 0 && $top eq "vin"} {
        set n [expr {int(ceil(($x1 - $x0) / 14.0))}]
        set width [expr {($x1 - $x0 - ($n - 1) * 1.0) / $n}]
        for {set i 0} {$i < $n} {incr i} {
            set a [expr {$x0 + $i * ($width + 1.0)}]
            rect metal4 $a [expr {$y0 + 1.0}] [expr {$a + $width}] [expr {$y1 + 0.7}]
        }
        rect metal4 $x0 [expr {$y1 + 0.1}] $x1 [expr {$y1 + 0.7}]
    }
    set x [expr {$left + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y1 + 0.5}] [expr {$x + 0.31}] [expr {$y1 + 1.12}]
    rect metal5 [expr {$x - 0.41}] [expr {$y1 + 0.4}] [expr {$x + 0.41}] [expr {$y1 + 1.22}]
    pin $top up $x [expr {$y1 + 0.81}] 5
    set ::rowtop [expr {max($::rowtop, $y1 + 2.0)}]
}

# one of n equal parts of a transistor, drawn as its own instance
proc part {key n} {
    lassign [dict get $::mos $key] w l nf
    dict set ::mos $key/$n [list [expr {double($w) / $n}] $l [expr {$nf / $n}]]
    return $key/$n
}

# K_N and K_P: units of the fingers that both devices share, the reference's units spread symmetrically
# among the copy's, dummies of up to two such fingers at the ends
proc mirror {model ref refnets copy copynets rail} {
    lassign [dict get $::mos $ref] w l nf
    set copynf [lindex [dict get $::mos $copy] 2]
    set fingers $nf
    set other $copynf
    while {$other} { lassign [list $other [expr {$fingers % $other}]] fingers other }
    set unit $ref
    if {$fingers != $nf} {
        set unit unit$ref
        dict set ::mos $unit [list [expr {double($w) / $nf * $fingers}] $l $fingers]
    }
    set refs [expr {$nf / $fingers}]
    set total [expr {$refs + $copynf / $fingers}]

    # reference slots mirrored about the middle of the row, so that both centroids meet there
    set slots {}
    for {set i 0} {$i < ($refs + 1) / 2} {incr i} {
        set slot [expr {int(round(($i + 0.5) * $total / $refs - 0.5))}]
        lappend slots $slot [expr {$total - 1 - $slot}]
    }

    set edge [expr {min($fingers, 2)}]
    dict set ::mos edge$ref [list [expr {double($w) / $nf * $edge}] $l $edge]
    transistor X${copy}_D1 $model edge$ref $rail $rail $rail $rail
    set r 0
    set c 0
    for {set k 0} {$k < $total} {incr k} {
        if {$k in $slots} {
            set name [expr {$refs > 1 ? "X${ref}_[incr r]" : "X$ref"}]
            transistor $name $model $unit {*}$refnets $::matchgap
        } else {
            transistor X${copy}_$c $model $unit {*}$copynets $::matchgap
            incr c
        }
    }
    transistor X${copy}_D2 $model edge$ref $rail $rail $rail $rail $::matchgap
}

# one row of the multiplier array, mirrored about its middle: two-finger dummies, then each outer
# device as two halves, one on each side, then the centre units; an outer name of dummy ties it to vss
proc array {model outer centre} {
    set unit [lindex $centre 0 1]
    lassign [dict get $::mos $unit] w l nf
    dict set ::mos edge$unit [list [expr {double($w) / $nf * 2}] $l 2]
    set sides {}
    foreach device $outer {
        lassign $device name key d g s body
        if {$name eq "dummy"} {
            lappend sides [list XMDUM[incr ::dummies] [part $key 2] vss vss vss vss] [list XMDUM[incr ::dummies] [part $key 2] vss vss vss vss]
        } else {
            lappend sides [list ${name}_1 [part $key 2] $d $g $s $body] [list ${name}_2 [part $key 2] $d $g $s $body]
        }
    }
    set left [lmap {one other} $sides { set one }]
    set right [lreverse [lmap {one other} $sides { set other }]]
    transistor XMDUM[incr ::dummies] $model edge$unit vss vss vss vss
    foreach device [concat $left $centre $right] {
        lassign $device name key d g s body
        transistor $name $model $key $d $g $s $body $::matchgap
    }
    transistor XMDUM[incr ::dummies] $model edge$unit vss vss vss vss $::matchgap
}

# R_FB and R_REF spread over one row of equal units, dummies at both ends
proc feedback {} {
    set count [expr {$::fbunits + $::refunits}]
    set fbnets [list vout]
    for {set i 1} {$i < $::fbunits} {incr i} { lappend fbnets rfb$i }
    lappend fbnets fb
    set refnets {s2 rref s2d}
    stripe XR_DUM1 rhigh unit vss vss
    set fb 0
    set ref 0
    for {set k 0} {$k < $count} {incr k} {
        if {$ref < $::refunits && $k + 1 == round(($ref + 1) * ($count + 1) / double($::refunits + 1))} {
            set nets $refnets
            set i [incr ref]
            set name XR_REF$i
        } else {
            set nets $fbnets
            set i [incr fb]
            set name XR_FB$i
        }
        set a [lindex $nets [expr {$i - 1}]]
        set b [lindex $nets $i]
        if {$k % 2} { stripe $name rhigh unit $b $a } else { stripe $name rhigh unit $a $b }
    }
    stripe XR_DUM2 rhigh unit vss vss
}

# rows, bottom up
set plan {
    {
        array sg13_hv_nmos {{dummy MREF} {dummy MCOPY}} {
            {XM2A M2 m2d n1 s2 vss} {XM2B M2 m2d n1 s2 vss} {XM2C M2 m2d n1 s2 vss}
        }
        transistor XMDET1 sg13_hv_nmos [part MDET 2] mdetd n1 det_s vss $matchgap
        transistor XMDETC sg13_hv_nmos MCAS x ncas mdetd vss
    }
    {
        array sg13_hv_nmos {{XMREF MREF mrefd n1 bias_s vss} {XMCOPY MCOPY mcopyd n1 copy_s vss}} {
            {XM2D M2 m2d n1 s2 vss} {XM1 M1 n1 n1 s1 vss} {XM2E M2 m2d n1 s2 vss}
        }
        transistor XMREFC sg13_hv_nmos MCAS ibias ncas mrefd vss
        transistor XMCOPYC sg13_hv_nmos MCAS icopy ncas mcopyd vss
        transistor XM_BOOST sg13_lv_nmos M_BOOST fb fb nb vss
        transistor XM_TN sg13_hv_nmos M_TN drv iqb gate vss
        transistor XM_TP sg13_hv_pmos M_TP gate iq drv vin
    }
    {
        array sg13_hv_nmos {{dummy MREF} {dummy MCOPY}} {
            {XM2F M2 m2d n1 s2 vss} {XM2G M2 m2d n1 s2 vss} {XM2H M2 m2d n1 s2 vss}
        }
        transistor XMDET2 sg13_hv_nmos [part MDET 2] mdetd n1 det_s vss $matchgap
        transistor XMCAS sg13_hv_nmos MCAS q ncas m2d vss
    }
    {
        mirror sg13_hv_nmos M_NA {nb nb vss vss} M_N4 {casc nb vss vss} vss
        transistor XM_NC sg13_hv_nmos M_NC cmp rfb3 casc vss
        transistor XM_B1 sg13_hv_nmos M_B1 isrc isrc vss vss
        transistor XMSM sg13_hv_nmos MSM ns n1 vss vss
        transistor XMST sg13_hv_nmos MST q ns vss vss
        transistor XMXR sg13_hv_nmos MXR x ns vss vss
        transistor XMI1N sg13_hv_nmos MI1N y x vss vss
        transistor XMI2N sg13_hv_nmos MI2N bgood y vss vss
        transistor XMI1P sg13_hv_pmos MI1P y x vin vin
        transistor XMI2P sg13_hv_pmos MI2P bgood y vin vin
        transistor XMCH1 sg13_hv_pmos MCH chain chain vin vin
        transistor XMCH2 sg13_hv_pmos MCH ns ns chain chain
        transistor XM_CL1 sg13_hv_pmos M_CL1 drv iqb vin vin
        transistor XM_CL2 sg13_hv_pmos M_CL2 drv bgood vin vin
        transistor XM_PU sg13_hv_pmos M_PU gate bgood vin vin
        transistor XM_ZS sg13_hv_pmos M_ZS zd drv vin vin
        transistor XM_ZD sg13_hv_nmos M_ZD zd zd vss vss
        transistor XM_ZM1 sg13_hv_nmos M_ZM g1 zd vss vss
        transistor XM_ZM2 sg13_hv_nmos M_ZM g2 zd vss vss
        transistor XM_ZU1 sg13_hv_pmos M_ZU1 g1 iref vin vin
        transistor XM_ZU2 sg13_hv_pmos M_ZU2 g2 iref vin vin
        transistor XM_G1P sg13_hv_pmos M_G g1b g1 vin vin
        transistor XM_G1N sg13_hv_nmos M_G g1b g1 vss vss
        transistor XM_G2P sg13_hv_pmos M_G g2b g2 vin vin
        transistor XM_G2N sg13_hv_nmos M_G g2b g2 vss vss
    }
    {
        transistor XM_PD sg13_hv_pmos M_PD cmp cmp vin vin
        transistor XM_SR1 sg13_hv_pmos M_SR ssl bgood vin vin
        transistor XM_SR2 sg13_hv_pmos M_SR ssl iqb vin vin
        transistor XM_SSB sg13_hv_pmos M_SSB ssl sst iref vin
        transistor XM_TP1 sg13_hv_pmos M_TPU sst bgood vin vin
        transistor XM_TP2 sg13_hv_pmos M_TPU sst iqb vin vin
        transistor XM_TK sg13_hv_nmos M_TK sst isrc vss vss
        transistor XM_P5 sg13_hv_pmos M_P5 drv cmp vin vin
        transistor XM_SK sg13_hv_nmos M_SK drv isrc vss vss
        transistor XM_RLB sg13_hv_pmos M_RLB sense iref vin vin
        transistor XM_RLP sg13_hv_pmos M_RLP sense bgood vin vin
        transistor XM_RLG sg13_hv_pmos M_RLG rate vss sense vin
        transistor XM_RLS sg13_hv_nmos M_RLS rate isrc vss vss
        transistor XM_RLD sg13_hv_nmos M_RLD rate rate vss vss
        transistor XM_RLM sg13_hv_nmos M_RLM cmp rate vss vss
        mirror sg13_hv_pmos M_P3 {iref iref vin vin} M_P4 {cmp ssl vin vin} vin
    }
    {
        series XR_RLD rhigh R_RLD [lindex [dict get $res R_RLD] 2] rate vss
        mim C_SS vin ssl
        mim C_T vin sst
        mim CKICK vin ns
        transistor XMPD sg13_hv_pmos MPD net1 p vin vin
        transistor XMP1 sg13_hv_pmos MP1 net5 p vin vin
        transistor XMPS sg13_hv_pmos MPS net6 p vin vin
        transistor XMPB sg13_hv_pmos MPB mpbs p vin vin
        transistor XMPF sg13_hv_pmos MPF net7 p vin vin
        transistor XMPDC sg13_hv_pmos MPDC p q net1 vin
        transistor XMP1C sg13_hv_pmos MP1C n1 q net5 vin
        transistor XMPSC sg13_hv_pmos MPSC isrc q net6 vin
        transistor XMPBC sg13_hv_pmos MPBC ncas q mpbs vin
        transistor XMCB sg13_hv_nmos MCB ncas ncas vss vss
        transistor XMPFC sg13_hv_pmos MPFC x q net7 vin
        series XRC rhigh unit $rcunits p q
        series XRDET rhigh unit $detunits det_s vss
    }
    {
        mim C_RL vout sense
        mim C_C cmp zc
        series XR_Z rppd R_Z [lindex [dict get $res R_Z] 2] zc z1
        series XR_ZB rppd R_ZB [lindex [dict get $res R_ZB] 2] z1 z2
        transistor XM_Z2P sg13_hv_pmos M_ZSW z2 g2 z1 vin
        transistor XM_Z2N sg13_hv_nmos M_ZSW z1 g2b z2 vss
        series XR_ZC rhigh R_ZC [lindex [dict get $res R_ZC] 2] z2 drv
        transistor XM_Z1P sg13_hv_pmos M_ZSW drv g1 z2 vin
        transistor XM_Z1N sg13_hv_nmos M_ZSW z2 g1b drv vss
        series XR_G rhigh R_G 1 vin drv
        series XR_SS rhigh R_SS [lindex [dict get $res R_SS] 2] iref ssl
        feedback
        interleave RD 4 {XRD1 s1 vss} {XRD2 s2d vss}
        interleave RD 4 {XRB bias_s vss} {XRC copy_s vss}
    }
}
proc row {body} {
    set ::cursor 0.0
    set ::rowtop $::rowbase
    set ::ends [dict create]
    uplevel #0 $body
    lappend ::rows [list $::rowbase $::rowtop $::cursor]
}

# nets that swing with the loop, nets that hold still in operation, and the high-impedance nets of the
# reference, which only vin may lie beside; all others are quiet
set noisy {gate drv zc z1 z2 zd g1 g2 g1b g2b sense rate vout}
set still {iq iqb bgood y chain ns icopy sst}
set shielded {p q iref ibias ssl}
proc netof {track} { return [lindex [split $track /] 0] }
proc rank {net} {
    if {$net in $::shielded} { return 0 }
    if {[netof $net] eq "vin"} { return 1 }
    if {$net in $::still} { return 3 }
    if {$net eq "vss"} { return 4 }
    if {$net in $::noisy} { return 5 }
    return 2
}

# first pass in a scratch cell: row heights and the nets that each row brings to its channels
load ldo_core_plan
set rowbase 0.0
set rows {}
set rowpins {}
set row 0
set inner 0
set dummies 0
set placed 0
foreach body $plan {
    set pins {}
    row $body
    lappend heights [expr {$rowtop - $rowbase}]
    lappend rowpins $pins
    set rowbase [snap [expr {$rowtop + $rowgap}]]
    incr row
}
set nrows [llength $plan]

# channel c lies under row c: tracks for the nets coming up from row c - 1, then for those going down from row c
proc nets {pins way} {
    set found {}
    foreach p $pins { if {[lindex $p 1] eq $way && [lindex $p 0] ni $found} { lappend found [lindex $p 0] } }
    return $found
}

# shielded nets in the middle of the channel behind a vin track and with a vin track between each two,
# then quiet nets, nets that hold still, and noisy nets facing the rows, with a vss track between the
# noisy nets and the rest; extra vin tracks are named vin/1, vin/2 and so on
proc order {group way shield} {
    if {$shield && "vin" ni $group} { lappend group vin }
    set ranks [lmap net $group { rank $net }]
    if {5 in $ranks && [lindex [lsort -integer $ranks] 0] < 4 && "vss" ni $group} {
        lappend group vss
    }
    set sorted [lsort -stride 2 -index 0 -integer [concat {*}[lmap net $group { list [rank $net] $net }]]]
    set split {}
    set k 0
    foreach {r net} $sorted {
        if {$r == 0 && [llength $split]} { lappend split vin/[incr k] }
        lappend split $net
    }
    return [expr {$way eq "down" ? $split : [lreverse $split]}]
}

# second pass: the core
load ldo_core
set rows {}
set pins {}
set tracks [dict create]
set segments [dict create]
set shields {}
set vinshields {}
set inner 0
set dummies 0
set placed 0

# each channel's two groups of tracks, and its height
set channels {}
for {set c 0} {$c <= $nrows} {incr c} {
    set lower [expr {$c > 0 ? [nets [lindex $rowpins [expr {$c - 1}]] up] : {}}]
    set upper [expr {$c < $nrows ? [nets [lindex $rowpins $c] down] : {}}]
    set shield 0
    foreach net [concat $lower $upper] { if {$net in $shielded} { set shield 1 } }
    if {$shield} { lappend vinshields $c }
    set lower [order $lower up $shield]
    set upper [order $upper down $shield]
    if {[rank [lindex $lower end]] == 0 && [rank [lindex $upper 0]] == 0} { lappend lower vin/0 }
    lappend channels [list $lower $upper]
    lappend depths [expr {3 * $margin + ([llength $lower] + [llength $upper]) * $track}]
}

# the three rows of the multiplier array at one pitch, since a step in the pitch moves M2's centroid off M1's
set pad [lrepeat [expr {$nrows + 1}] 0.0]
set below [expr {[lindex $heights 0] + [lindex $depths 1]}]
set above [expr {[lindex $heights 1] + [lindex $depths 2]}]
lset pad [expr {$below < $above ? 1 : 2}] [snap [expr {abs($above - $below)}]]

set y 0.0
for {set c 0} {$c <= $nrows} {incr c} {
    set y [expr {$y + $margin + [lindex $pad $c]}]
    foreach group [lindex $channels $c] way {up down} {
        if {"vss" in $group && [llength $group] > 1} { lappend shields $c,$way }
        foreach net $group {
            dict set tracks $c,$way,$net [snap [expr {$y + $track / 2.0}]]
            dict lappend segments [netof $net] $c,$way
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

# spines at the left join the tracks of a net that meets more than one channel: the shielded nets nearest
# the core, on Metal3 under a vin cover and with a vin screen between each two, then vin, quiet nets, nets
# that hold still, vss and the noisy ones
set spine [dict create]
set screens {}
set k 0
foreach class {0 1 2 3 4 5} {
    dict for {net list} $segments {
        if {[llength $list] < 2 || [rank $net] != $class} continue
        if {$class == 0 && [dict size $spine]} { lappend screens [snap [expr {-1.0 - [incr k] * $spinepitch}]] }
        dict set spine $net [snap [expr {-1.0 - [incr k] * $spinepitch}]]
    }
}

# each pin: vias up to Metal4, then Metal4 to its track
set reach [dict create]
foreach p $pins {
    lassign $p net way x y metal r
    set key [expr {$way eq "up" ? $r + 1 : $r}],$way,$net
    set ty [dict get $tracks $key]
    if {$metal < 4} { stack $x $y $metal 4 }
    if {$metal == 5} { rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
    rect metal4 [expr {$x - 0.1}] [expr {min($y, $ty) - 0.25}] [expr {$x + 0.1}] [expr {max($y, $ty) + 0.25}]
    rect via4 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    if {[dict exists $reach $key]} {
        lassign [dict get $reach $key] a b
        dict set reach $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set reach $key [list $x $x]
    }
}

# a vss track shields the whole length of its group
foreach group $shields {
    set ends {}
    dict for {key span} $reach { if {[string match $group,* $key]} { lappend ends {*}$span } }
    if {[llength $ends]} { dict set reach $group,vss [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]] }
}

# a vin track on each side of the shielded nets of a channel runs their whole length
foreach c $vinshields {
    set ends {}
    foreach way {up down} {
        dict for {key span} $reach {
            lassign [split $key ,] kc kway net
            if {$kc == $c && $kway eq $way && [rank $net] == 0} { lappend ends {*}$span }
        }
    }
    dict for {key ty} $tracks {
        lassign [split $key ,] kc way net
        if {$kc != $c || [netof $net] ne "vin"} continue
        set span $ends
        if {[dict exists $reach $key]} { lappend span {*}[dict get $reach $key] }
        dict set reach $key [list [tcl::mathfunc::min {*}$span] [tcl::mathfunc::max {*}$span]]
    }
}

# the vin cover over the Metal3 spines, open where a shielded track drops to its spine
set covered [dict filter $spine script {net x} { expr {[rank $net] == 0} }]
if {[dict size $covered]} {
    set xs [dict values $covered]
    set ys {}
    set holes [dict create]
    dict for {key ends} $reach {
        lassign [split $key ,] c way net
        if {![dict exists $covered $net]} continue
        lappend ys [dict get $tracks $key]
        dict lappend holes $c [dict get $tracks $key]
    }
    dict for {key ty} $tracks {
        lassign [split $key ,] c way net
        if {[dict exists $holes $c] && [netof $net] eq "vin"} { lappend ys $ty }
    }
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.75}]
    set left [expr {[dict get $spine vin] - 0.15}]
    set bottom [expr {[tcl::mathfunc::min {*}$ys] - 1.2}]
    set top [expr {[tcl::mathfunc::max {*}$ys] + 1.2}]
    rect metal4 $left $bottom $right $top
    rect metal2 $left $bottom $right $top
    foreach x $screens {
        rect metal3 [expr {$x - 0.1}] [expr {$bottom + 0.2}] [expr {$x + 0.1}] [expr {$top - 0.2}]
        foreach y [list [expr {$bottom + 0.5}] [expr {$top - 0.5}]] {
            rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
    dict for {c list} $holes {
        box [snap [expr {[tcl::mathfunc::min {*}$xs] - 0.41}]] [snap [expr {[tcl::mathfunc::min {*}$list] - 0.52}]] \
            [snap [expr {[tcl::mathfunc::max {*}$xs] + 0.41}]] [snap [expr {[tcl::mathfunc::max {*}$list] + 0.52}]]
        erase metal4
    }
}

# a vin plate on Metal3 under the shielded tracks of each channel, from the vin track below them to the one
# above, tied to every vin track of the band at its left end
foreach c $vinshields {
    set ys {}
    set far 0.0
    dict for {key ty} $tracks {
        lassign [split $key ,] kc way net
        if {$kc == $c && [netof $net] eq "vin"} { lappend ys $ty }
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    dict for {key ends} $reach {
        set ty [dict get $tracks $key]
        if {[string match $c,* $key] && $ty >= $low && $ty <= $high} { set far [expr {max($far, [lindex $ends 1])}] }
    }
    rect metal3 -1.15 [expr {$low - 0.15}] [expr {$far + 0.75}] [expr {$high + 0.15}]
    set x -0.95
    foreach ty $ys {
        rect via4 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
        rect metal4 [expr {$x - 0.15}] [expr {$ty - 0.3}] [expr {$x + 0.15}] [expr {$ty + 0.3}]
        rect via3 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
        if {[dict size $covered] && $ty > $bottom + 0.5 && $ty < $top - 0.5} {
            rect via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
        }
    }
}

# tracks on Metal5, out to the spine where there is one
set spans [dict create]
dict for {key ends} $reach {
    lassign [split $key ,] c way net
    lassign $ends a b
    set ty [dict get $tracks $key]
    set net [netof $net]
    if {[dict exists $spine $net]} {
        set a [dict get $spine $net]
        rect via4 [expr {$a - 0.1}] [expr {$ty - 0.1}] [expr {$a + 0.1}] [expr {$ty + 0.1}]
        if {[rank $net] == 0} {
            rect metal4 [expr {$a - 0.15}] [expr {$ty - 0.3}] [expr {$a + 0.15}] [expr {$ty + 0.3}]
            rect via3 [expr {$a - 0.1}] [expr {$ty - 0.1}] [expr {$a + 0.1}] [expr {$ty + 0.1}]
        }
        dict lappend spans $net $ty
    }
    rect metal5 [expr {$a - 0.25}] [expr {$ty - 0.15}] [expr {$b + 0.25}] [expr {$ty + 0.15}]
}
dict for {net ys} $spans {
    set x [dict get $spine $net]
    set layer [expr {[rank $net] == 0 ? "metal3" : "metal4"}]
    rect $layer [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
}

# ports, labelled on a track of each
set order 0
foreach net {vin vss vout gate icopy iq iqb ibias iref} {
    set key [lindex [dict keys $reach *,$net] 0]
    lassign [dict get $reach $key] a b
    set ty [dict get $tracks $key]
    box [snap [expr {$b - 0.1}]] [snap [expr {$ty - 0.15}]] [snap [expr {$b + 0.1}]] [snap [expr {$ty + 0.15}]]
    label $net c metal5
    port make [incr order]
}

select top cell
puts "ldo_core: [box values]"
file mkdir build/gds
gds write build/gds/ldo_core.gds
file delete -force $scratch
quit -noprompt
