# ldo_core: ptat_gen and evr_ea drawn with the kit's device generators
# run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ldo_core.tcl

# device sizes, as in the schematics: total W, L and fingers of each transistor (um)
set mos {
    MPD {20 20 4}   MPDC {20 4 2}   MP1 {20 20 4}   MP1C {20 4 2}
    MPS {20 20 4}   MPSC {20 4 2}   MPF {10 20 2}   MPFC {10 4 1}
    M1 {100 6 10}   M2 {100 6 10}   MREF {100 6 10} MCOPY {100 6 10}
    MDET {200 2 20} MCH {0.3 20 1}  MSM {4 4 1}     MST {1 1 1}
    MXR {1 0.5 1}   MI1P {0.5 1 1}  MI1N {0.5 1 1}  MI2P {1 0.5 1}   MI2N {0.5 0.5 1}
    M_BOOST {10 1 1} M_NA {20 2 1}  M_N4 {80 2 4}   M_P3 {4 4 1}     M_P4 {32 4 8}
    M_PD {5 2 1}    M_P5 {50 2 10}  M_NC {40 0.5 4} M_B1 {2 2 1}     M_SK {36 2 18}
    M_TN {200 0.45 20} M_TP {400 0.45 40} M_CL {2 0.45 1} M_PU {0.5 2 1} M_SR {0.5 0.45 1}
}

# resistors: w, l of one stripe and stripes (bends + 1); the matched 1 x 20 rhigh units share one size
set res {
    unit {1 20 1}   RD {3 60 1}   R_G {0.5 169 1}   R_SS {0.5 169 20}   R_Z {1 96 20}
}
set fbunits 5
set refunits 2

# MIM capacitors: side of the square (um)
set cap {C_C 183 C_SS 32 CKICK 12}

# placement and routing pitches (um)
set gap 2.0
set matchgap 1.0
set resgap 0.6
set track 0.7
set spinepitch 0.8
set margin 1.5

set grid 0.005
proc snap {v} { return [expr {round($v / $::grid) * $::grid}] }
proc rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}
proc size {name} { return [dict get $::mos $name] }

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ldo_core_[pid]]
file mkdir $scratch
drc off
load ldo_core
box 0 0 0 0

# generated cell geometry, read back from a scratch copy of its .mag
set known [dict create]
proc shapes {cell} {
    if {[dict exists $::known $cell]} { return [dict get $::known $cell] }
    cellname filepath $cell $::scratch
    writeall force $cell
    set found [dict create]
    set layer ""
    set f [open [file join $::scratch $cell.mag]]
    foreach line [split [read $f] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend found $layer [list [expr {$a * $::grid}] [expr {$b * $::grid}] [expr {$c * $::grid}] [expr {$d * $::grid}]]
        } elseif {[regexp {^string FIXED_BBOX (\S+) (\S+)} $line -> a b]} {
            dict set found fixed [list [expr {$a * $::grid}] [expr {$b * $::grid}]]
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

# pins: net, direction to its channel (up or down), x, y, layer of the landing
set pins {}
proc pin {net way x y layer} { lappend ::pins [list $net $way [snap $x] [snap $y] $layer $::row] }

# place one generated device with its lower left corner at (x, y); returns {shapes dx dy width height}
proc place {name device params x y} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::$device $name {*}$params
    select cell $name
    set cell [instance list celldef]
    set found [shapes $cell]
    lassign [dict get $found fixed] fx fy
    lassign [box values] x1 y1
    set shift [list [expr {[snap $x] - $x1}] [expr {[snap $y] - $y1}]]
    move to [snap $x] [snap $y]
    set bbox [box values]
    set dx [expr {[snap $x] - $fx + [lindex $shift 0]}]
    set dy [expr {[snap $y] - $fy + [lindex $shift 1]}]
    set ::cursor [lindex $bbox 2]
    set ::rowtop [expr {max($::rowtop, [lindex $bbox 3])}]
    return [list $found $dx $dy $bbox]
}

# transistor: fingers joined by Metal3 bars, drain and source routed down, gate and body up
proc transistor {name model sizekey d g s body {space -1}} {
    if {$space < 0} { set space $::gap }
    lassign [size $sizekey] w l nf
    set finger [snap [expr {double($w) / $nf}]]
    set x [expr {$::cursor + $space}]
    lassign [place $name $model [list w $finger l $l nf $nf guard 1 conn_gates 1] $x $::rowbase] found dx dy
    set columns [pick $found {ndiffc pdiffc hvndiffc hvpdiffc}]
    set gates [pick $found {polycont}]
    set ring [lindex [pick $found {psubdiffcont nsubdiffcont hvpsubdiffcont hvnsubdiffcont}] 0]
    lassign [lindex $columns 0] x1 y1 x2 y2
    set bottom [expr {$y1 + $dy}]
    set top [expr {$y2 + $dy}]
    set xs {}
    foreach column $columns { lappend xs [expr {([lindex $column 0] + [lindex $column 2]) / 2.0 + $dx}] }
    if {$nf == 1} {
        set mid [expr {($bottom + $top) / 2.0}]
        pin $d down [lindex $xs 0] $mid m2
        pin $s down [lindex $xs 1] $mid m2
    } else {
        set ytop [expr {$top - 0.35}]
        set ybot [expr {$bottom + 0.35}]
        set i 0
        foreach cx $xs {
            set yb [expr {$i % 2 ? $ybot : $ytop}]
            rect via2 [expr {$cx - 0.1}] [expr {$yb - 0.1}] [expr {$cx + 0.1}] [expr {$yb + 0.1}]
            incr i
        }
        set last [expr {($nf % 2) ? $nf - 1 : $nf}]
        rect metal3 [expr {[lindex $xs 0] - 0.1}] [expr {$ytop - 0.15}] [expr {[lindex $xs $last] + 0.1}] [expr {$ytop + 0.15}]
        set last [expr {($nf % 2) ? $nf : $nf - 1}]
        rect metal3 [expr {[lindex $xs 1] - 0.1}] [expr {$ybot - 0.15}] [expr {[lindex $xs $last] + 0.1}] [expr {$ybot + 0.15}]
        pin $d down [lindex $xs 0] $ytop m3
        pin $s down [lindex $xs 1] $ybot m3
    }
    foreach gate $gates {
        lassign $gate a b c e
        if {$b > 0} {
            pin $g up [expr {($a + $c) / 2.0 + $dx}] [expr {($b + $e) / 2.0 + $dy}] m2
            break
        }
    }
    lassign $ring a b c e
    pin $body up [expr {($a + $c) / 2.0 + $dx}] [expr {($bottom + $top) / 2.0}] m1
}

# resistor stripe: first net at the top end, second at the bottom
proc stripe {name model sizekey top bottom} {
    lassign [dict get $::res $sizekey] w l
    set x [expr {$::cursor + $::resgap}]
    lassign [place $name $model [list w $w l $l bar 0] $x $::rowbase] found dx dy
    set contacts [lsort -real -index 1 [pick $found {polycont}]]
    set ring [lindex [pick $found {psubdiffcont}] 0]
    set ends {}
    foreach contact $contacts {
        lassign $contact a b c e
        lappend ends [list [expr {($a + $c) / 2.0 + $dx}] [expr {($b + $e) / 2.0 + $dy}]]
    }
    lassign [lindex $ends 0] xb yb
    lassign [lindex $ends end] xt yt
    lappend ::stripes [list $top $xt $yt up $bottom $xb $yb down]
    lassign $ring a b c e
    pin vss up [expr {($a + $c) / 2.0 + $dx}] [expr {($yb + $yt) / 2.0}] m1
}

# a run of stripes: neighbouring ends on one net are joined on Metal2; joined inner nodes need no channel
proc stripes_done {} {
    set n [llength $::stripes]
    set joined {}
    for {set i 0} {$i < $n - 1} {incr i} {
        set here [lindex $::stripes $i]
        set next [lindex $::stripes [expr {$i + 1}]]
        foreach k {0 4} {
            set net [lindex $here $k]
            if {$net eq [lindex $next $k] && $net ne "vss"} {
                set y [lindex $here [expr {$k + 2}]]
                rect metal2 [lindex $here [expr {$k + 1}]] [expr {$y - 0.15}] [lindex $next [expr {$k + 1}]] [expr {$y + 0.15}]
                lappend joined "$i $k" "[expr {$i + 1}] $k"
            }
        }
    }
    set i 0
    foreach one $::stripes {
        foreach k {0 4} {
            set net [lindex $one $k]
            if {"$i $k" in $joined && [regexp {^(n\d+|rfb\d+|rref)$} $net]} continue
            pin $net [lindex $one [expr {$k + 3}]] [lindex $one [expr {$k + 1}]] [lindex $one [expr {$k + 2}]] m2
        }
        incr i
    }
    set ::stripes {}
}

# a series string: stripes turn at alternate ends, inner nodes are local
set inner 0
proc series {prefix model sizekey count from to} {
    set nets [list $from]
    for {set i 1} {$i < $count} {incr i} { lappend nets n[incr ::inner] }
    lappend nets $to
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $nets $i]
        set b [lindex $nets [expr {$i + 1}]]
        if {$i % 2} { stripe $prefix$i $model $sizekey $b $a } else { stripe $prefix$i $model $sizekey $a $b }
    }
}

# MIM array: top plate brought out on TopMetal1 above the array, bottom plate taken at its top edge
proc mim {name top bottom} {
    set side [dict get $::cap $name]
    set n [expr {int(ceil($side / 28.0))}]
    set unit [expr {ceil($side / $n / $::grid) * $::grid}]
    set x [expr {$::cursor + $::gap}]
    lassign [place $name cap_cmim [list w $unit l $unit nx $n ny $n] $x [expr {$::rowbase + 0.5}]] found dx dy bbox
    set top6 [expr {[dict exists $found metal6] ? "metal6" : "mimcapcontact"}]
    set tab [lindex [lsort -real -index 3 [dict get $found $top6]] end]
    lassign $tab a b c e
    set cx [expr {($a + $c) / 2.0 + $dx}]
    set ty [expr {$e + $dy}]
    rect metal6 [expr {$cx - 0.82}] [expr {$ty - 0.2}] [expr {$cx + 0.82}] [expr {$ty + 3.0}]
    rect via5 [expr {$cx - 0.31}] [expr {$ty + 1.9}] [expr {$cx + 0.31}] [expr {$ty + 2.52}]
    rect metal5 [expr {$cx - 0.41}] [expr {$ty + 1.8}] [expr {$cx + 0.41}] [expr {$ty + 2.62}]
    pin $top up $cx [expr {$ty + 2.21}] m5
    set plates {}
    foreach r [dict get $found metal5] {
        lassign $r a b c e
        if {$c - $a > 5 && $e - $b > 5} { lappend plates $r }
    }
    set plate [lindex [lsort -real -index 0 [lsort -real -decreasing -index 3 $plates]] 0]
    lassign $plate a b c e
    pin $bottom up [expr {$a + $dx + 1.0}] [expr {$e + $dy - 0.4}] m5
    set ::rowtop [expr {max($::rowtop, $ty + 3.0)}]
}

# rows, bottom up; each row is placed at rowbase and its pins reach the channels below and above
set rows {}
set row 0
proc row {body} {
    set ::cursor 0.0
    set ::rowtop $::rowbase
    set ::stripes {}
    uplevel #0 $body
    lappend ::rows [list $::rowbase $::rowtop $::cursor]
}

# channel heights come from the nets that each side brings, so rows are placed in two passes
set rowbase 0.0
set plan {
    {
        transistor XMDUM1 sg13_hv_nmos M2 vss vss vss vss $matchgap
        transistor XM2A sg13_hv_nmos M2 q n1 s2 vss $matchgap
        transistor XM2B sg13_hv_nmos M2 q n1 s2 vss $matchgap
        transistor XM2C sg13_hv_nmos M2 q n1 s2 vss $matchgap
        transistor XMDUM2 sg13_hv_nmos M2 vss vss vss vss $matchgap
    }
    {
        transistor XMREF sg13_hv_nmos MREF ibias n1 bias_s vss $matchgap
        transistor XM2D sg13_hv_nmos M2 q n1 s2 vss $matchgap
        transistor XM1 sg13_hv_nmos M1 n1 n1 s1 vss $matchgap
        transistor XM2E sg13_hv_nmos M2 q n1 s2 vss $matchgap
        transistor XMCOPY sg13_hv_nmos MCOPY icopy n1 copy_s vss $matchgap
    }
    {
        transistor XMDUM3 sg13_hv_nmos M2 vss vss vss vss $matchgap
        transistor XM2F sg13_hv_nmos M2 q n1 s2 vss $matchgap
        transistor XM2G sg13_hv_nmos M2 q n1 s2 vss $matchgap
        transistor XM2H sg13_hv_nmos M2 q n1 s2 vss $matchgap
        transistor XMDUM4 sg13_hv_nmos M2 vss vss vss vss $matchgap
        transistor XMDET sg13_hv_nmos MDET x n1 det_s vss
    }
    {
        kn_row
        transistor XM_BOOST sg13_hv_nmos M_BOOST fb fb nb vss
        transistor XM_NC sg13_hv_nmos M_NC cmp fb casc vss
        transistor XM_B1 sg13_hv_nmos M_B1 isrc isrc vss vss
        transistor XM_SK sg13_hv_nmos M_SK drv isrc vss vss
        transistor XM_TN sg13_hv_nmos M_TN drv iqb gate vss
        transistor XMSM sg13_hv_nmos MSM ns n1 vss vss
        transistor XMST sg13_hv_nmos MST q ns vss vss
        transistor XMXR sg13_hv_nmos MXR x ns vss vss
        transistor XMI1N sg13_hv_nmos MI1N y x vss vss
        transistor XMI2N sg13_hv_nmos MI2N bgood y vss vss
    }
    {
        series XRD1 rhigh RD 4 s1 vss
        series XRD2 rhigh RD 4 s2d vss
        series XRB rhigh RD 4 bias_s vss
        series XRCOPY rhigh RD 4 copy_s vss
        feedback_row
        series XRC rhigh unit 4 p q
        series XRDET rhigh unit 14 det_s vss
        stripes_done
    }
    {
        transistor XMPD sg13_hv_pmos MPD net1 p vin vin
        transistor XMP1 sg13_hv_pmos MP1 net5 p vin vin
        transistor XMPS sg13_hv_pmos MPS net6 p vin vin
        transistor XMPF sg13_hv_pmos MPF net7 p vin vin
    }
    {
        transistor XMPDC sg13_hv_pmos MPDC p q net1 vin
        transistor XMP1C sg13_hv_pmos MP1C n1 q net5 vin
        transistor XMPSC sg13_hv_pmos MPSC isrc q net6 vin
        transistor XMPFC sg13_hv_pmos MPFC x q net7 vin
        transistor XMCH1 sg13_hv_pmos MCH chain chain vin vin
        transistor XMCH2 sg13_hv_pmos MCH ns ns chain chain
        transistor XMI1P sg13_hv_pmos MI1P y x vin vin
        transistor XMI2P sg13_hv_pmos MI2P bgood y vin vin
        kp_row
        transistor XM_PD sg13_hv_pmos M_PD cmp cmp vin vin
        transistor XM_P5 sg13_hv_pmos M_P5 drv cmp vin vin
        transistor XM_TP sg13_hv_pmos M_TP gate iq drv vin
        transistor XM_CL1 sg13_hv_pmos M_CL drv iqb vin vin
        transistor XM_CL2 sg13_hv_pmos M_CL drv bgood vin vin
        transistor XM_PU sg13_hv_pmos M_PU gate bgood vin vin
        transistor XM_SR1 sg13_hv_pmos M_SR ssl bgood vin vin
        transistor XM_SR2 sg13_hv_pmos M_SR ssl iqb vin vin
    }
    {
        mim C_C cmp zc
        mim C_SS vin ssl
        mim CKICK vin ns
        series XR_SS rhigh R_SS [lindex [dict get $res R_SS] 2] iref ssl
        series XR_G rhigh R_G 1 vin drv
        series XR_Z rppd R_Z [lindex [dict get $res R_Z] 2] zc drv
        stripes_done
    }
}

# K_N: M_N4 units on both sides of M_NA, dummies at the ends
proc kn_row {} {
    lassign [size M_N4] w l nf
    set ::mos [dict replace $::mos N4 [list [expr {double($w) / $nf}] $l 1]]
    transistor XMNDUM1 sg13_lv_nmos N4 vss vss vss vss
    for {set i 0} {$i < $nf / 2} {incr i} { transistor XM_N4_$i sg13_lv_nmos N4 casc nb vss vss $::matchgap }
    transistor XM_NA sg13_lv_nmos M_NA nb nb vss vss $::matchgap
    for {} {$i < $nf} {incr i} { transistor XM_N4_$i sg13_lv_nmos N4 casc nb vss vss $::matchgap }
    transistor XMNDUM2 sg13_lv_nmos N4 vss vss vss vss $::matchgap
}

# K_P: M_P4 units on both sides of M_P3, dummies at the ends
proc kp_row {} {
    lassign [size M_P4] w l nf
    set ::mos [dict replace $::mos P4 [list [expr {double($w) / $nf}] $l 1]]
    transistor XMPDUM1 sg13_hv_pmos P4 vin vin vin vin
    for {set i 0} {$i < $nf / 2} {incr i} { transistor XM_P4_$i sg13_hv_pmos P4 cmp ssl vin vin $::matchgap }
    transistor XM_P3 sg13_hv_pmos M_P3 iref iref vin vin $::matchgap
    for {} {$i < $nf} {incr i} { transistor XM_P4_$i sg13_hv_pmos P4 cmp ssl vin vin $::matchgap }
    transistor XMPDUM2 sg13_hv_pmos P4 vin vin vin vin $::matchgap
}

# R_FB and R_REF interleaved in one row of equal units, dummies at both ends
proc feedback_row {} {
    set count [expr {$::fbunits + $::refunits}]
    set at {}
    for {set k 1} {$k <= $::refunits} {incr k} { lappend at [expr {$k * $count / ($::refunits + 1)}] }
    set order [list D]
    set fb 0
    set ref 0
    for {set k 0} {$k < $count} {incr k} {
        if {$k in $at} { lappend order R[incr ref] } else { lappend order F[incr fb] }
    }
    lappend order D
    set fbnets [list vout]
    for {set i 1} {$i < $::fbunits} {incr i} { lappend fbnets rfb$i }
    lappend fbnets fb
    set refnets {s2 rref s2d}
    set flip 0
    foreach unit $order {
        switch -glob $unit {
            D { stripe XRDUM[incr ::inner] rhigh unit vss vss }
            F* {
                set i [expr {[string range $unit 1 end] - 1}]
                set a [lindex $fbnets $i]
                set b [lindex $fbnets [expr {$i + 1}]]
                if {$i % 2} { stripe XR_FB$i rhigh unit $b $a } else { stripe XR_FB$i rhigh unit $a $b }
            }
            R* {
                set i [expr {[string range $unit 1 end] - 1}]
                set a [lindex $refnets $i]
                set b [lindex $refnets [expr {$i + 1}]]
                if {$i % 2} { stripe XRREF$i rhigh unit $b $a } else { stripe XRREF$i rhigh unit $a $b }
            }
        }
    }
}

# first pass in a scratch cell: row heights and the nets that each row brings to its channels
load ldo_core_plan
set heights {}
set rowbase 0.0
foreach body $plan {
    set pins {}
    row $body
    lappend heights [expr {$rowtop - $rowbase}]
    set rowbase [snap [expr {$rowtop + 10.0}]]
    lappend rowpins $pins
    incr row
}
set nrows [llength $plan]

# channel c lies under row c: tracks for the pins coming up from row c - 1, then for those going down from row c
proc nets {pins way} {
    set found {}
    foreach p $pins { if {[lindex $p 1] eq $way && [lindex $p 0] ni $found} { lappend found [lindex $p 0] } }
    return $found
}
set channels {}
for {set c 0} {$c <= $nrows} {incr c} {
    set lower [expr {$c > 0 ? [nets [lindex $rowpins [expr {$c - 1}]] up] : {}}]
    set upper [expr {$c < $nrows ? [nets [lindex $rowpins $c] down] : {}}]
    lappend channels [list $lower $upper]
}

# second pass: the core itself
load ldo_core
box 0 0 0 0
set rows {}
set y 0.0
set pins {}
set tracks [dict create]
for {set c 0} {$c <= $nrows} {incr c} {
    lassign [lindex $channels $c] lower upper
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
set right 0.0
foreach r $rows { set right [expr {max($right, [lindex $r 2])}] }

# spines on Metal4 at the left join the tracks of a net that meets more than one channel
set spine [dict create]
set k 0
dict for {net list} $segments {
    if {[llength $list] > 1} { dict set spine $net [snap [expr {-1.0 - [incr k] * $spinepitch}]] }
}

# pins: via stack up to Metal4, then Metal4 to the net's track
set reach [dict create]
foreach p $pins {
    lassign $p net way x y layer r
    set c [expr {$way eq "up" ? $r + 1 : $r}]
    set ty [dict get $tracks $c,$way,$net]
    set stack [lrange {m1 m2 m3 m4} [lsearch {m1 m2 m3 m4} $layer] end]
    if {$layer eq "m1"} { rect metal1 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}] }
    foreach {from to} {m1 m2 m2 m3 m3 m4} via {via1 via2 via3} metal {metal2 metal3 metal4} {
        if {$from in $stack && $from ne "m4"} {
            rect $metal [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
            rect $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
    if {$layer eq "m5"} {
        rect metal4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    rect metal4 [expr {$x - 0.1}] [expr {min($y, $ty) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $ty) + 0.15}]
    rect via4 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    set key $c,$way,$net
    if {[dict exists $reach $key]} {
        lassign [dict get $reach $key] a b
        dict set reach $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set reach $key [list $x $x]
    }
}

# tracks on Metal5, out to the spine where there is one
dict for {key ends} $reach {
    lassign [split $key ,] c way net
    lassign $ends a b
    set ty [dict get $tracks $key]
    if {[dict exists $spine $net]} {
        set sx [dict get $spine $net]
        set a $sx
        rect via4 [expr {$sx - 0.1}] [expr {$ty - 0.1}] [expr {$sx + 0.1}] [expr {$ty + 0.1}]
        dict lappend spany $net $ty
    }
    rect metal5 [expr {$a - 0.15}] [expr {$ty - 0.15}] [expr {$b + 0.15}] [expr {$ty + 0.15}]
}
dict for {net ys} $spany {
    set sx [dict get $spine $net]
    rect metal4 [expr {$sx - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$sx + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

puts "SPINES [dict size $spine] [dict keys $spine]"
puts "ROWS $rows"
# ports, labelled on their first track
set order 0
foreach net {vin vss vout gate icopy iq iqb ibias iref} {
    set key [lindex [dict keys $reach *,$net] 0]
    lassign [dict get $reach $key] a b
    set ty [dict get $tracks $key]
    box [snap $a] [snap [expr {$ty - 0.15}]] [snap [expr {$a + 0.3}]] [snap [expr {$ty + 0.15}]]
    label $net c metal5
    port make [incr order]
}

select top cell
puts "ldo_core: [box values]"
file mkdir build/gds
gds write build/gds/ldo_core.gds
file delete -force $scratch
quit -noprompt
