# pass_array: the pass units as rows of shared-diffusion fingers with the sense slice in the middle of the middle
# row, and vin and vout straps from Metal3 up to wide pins on the top metals at the right

# devices (um), as in xschem/pass_array.py
set units 25
set unitfingers 20
set finger 10
set length 0.45
set slice 2
set rows 5

# straps: space between the vin and vout halves of a row, width of the pins on the right and their distance
# from the array
set split 1.64
set bus 12
set busgap 2

# gate and sense lines at the left
set gateline 0.3
set senseline 0.5
set spinegap 1.0

source layout/procs.tcl
load pass_array

set perrow [expr {$units / $rows * $unitfingers}]
set middle [expr {$rows / 2}]
if {$units % $rows || $perrow % 4 || $slice % 2} {
    error "the slice needs an even finger count and a source column at each side, with whole units in each row"
}
# the ring's top side has neither contacts nor Metal1, so that the gate bar can leave the ring on Metal1; the gate
# bar below the fingers stays, because without it pSD falls short of the gates (pSD.i)
set fingers [list w $finger l $length guard 1 conn_gates 1 viagate 0 full_metal 0 gtc 0]

# rows, each centred on its middle column; even columns are sources, odd ones drains
set y 0.0
set info {}
for {set r 0} {$r < $rows} {incr r} {
    set nf [expr {$perrow + ($r == $middle ? $slice : 0)}]
    lassign [place row$r sg13_hv_pmos [list {*}$fingers nf $nf] 0 $y] found dx dy x1 y1 x2 y2
    set columns [pick $found hvpdiffc]
    set shift [expr {-[lindex [centre [lindex $columns [expr {$nf / 2}]] $dx $dy] 0]}]
    select cell row$r
    move to [snap [expr {$x1 + $shift}]] $y1
    set dx [expr {$dx + $shift}]
    set x1 [expr {$x1 + $shift}]
    set x2 [expr {$x2 + $shift}]
    set xs [lmap column $columns {snap [lindex [centre $column $dx $dy] 0]}]

    lassign [lindex $columns 0] a bottom c top
    set bottom [expr {$bottom + $dy}]
    set top [expr {$top + $dy}]
    set ring {}
    foreach contact [pick $found hvnsubdiffcont] {
        lassign $contact a b c d
        if {$d - $b > $c - $a} { lappend ring [list [expr {($a + $c) / 2.0 + $dx}] [expr {$d + $dy}]] }
    }
    set gates {}
    foreach gate [pick $found polycont] { lappend gates [centre $gate $dx $dy] }
    lappend info [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 xs $xs bottom $bottom top $top ring $ring gates $gates]
    set y $y2
}
set xl [tcl::mathfunc::min {*}[lmap row $info {dict get $row x1}]]
set xr [tcl::mathfunc::max {*}[lmap row $info {dict get $row x2}]]
set yb [dict get [lindex $info 0] y1]
set yt [dict get [lindex $info end] y2]

# each row has the straps of one net over its lower half and of the other over its upper half, swapped from row to
# row, so that the facing halves of two rows share one strap
proc half {r net} { return [expr {($r % 2 == 0) == ($net eq "vin") ? "lower" : "upper"}] }
proc span {row which} {
    set mid [expr {([dict get $row bottom] + [dict get $row top]) / 2.0}]
    if {$which eq "lower"} {
        return [list [expr {[dict get $row bottom] + 0.05}] [expr {$mid - $::split / 2 - 0.1}]]
    }
    return [list [expr {$mid + $::split / 2 + 0.1}] [expr {[dict get $row top] - 0.05}]]
}

# sources and drains up to the Metal3 strap of their net; the slice's drain columns stay on Metal2
set first [expr {$perrow / 2 + 1}]
set sense {}
for {set j 0} {$j < $slice / 2} {incr j} { lappend sense [expr {$first + 2 * $j}] }
set spine [expr {$xl - $spinegap}]
for {set r 0} {$r < $rows} {incr r} {
    set row [lindex $info $r]
    set i 0
    foreach x [dict get $row xs] {
        set net [expr {$i % 2 ? "vout" : "vin"}]
        if {$r == $middle && $i in $sense} {
            set net sense
        } else {
            lassign [span $row [half $r $net]] a b
            rect via2 [expr {$x - 0.1}] $a [expr {$x + 0.1}] $b
        }
        incr i
    }

    # nwell ties of the ring to the vin strap, on its sides; Magic spreads the cuts over the whole via area, so
    # the pads reach 0.05 um past its ends (M2.c1)
    lassign [span $row [half $r vin]] a b
    foreach side [dict get $row ring] {
        set x [lindex $side 0]
        rect metal1 [expr {$x - 0.145}] [expr {$a - 0.05}] [expr {$x + 0.145}] [expr {$b + 0.05}]
        rect metal2 [expr {$x - 0.1}] [expr {$a - 0.05}] [expr {$x + 0.1}] [expr {$b + 0.05}]
        rect via1 [expr {$x - 0.1}] $a [expr {$x + 0.1}] $b
        rect via2 [expr {$x - 0.1}] $a [expr {$x + 0.1}] $b
    }

    # gate bar up to a Metal1 line over the ring's open top side, once in each unit
    set line [expr {[lindex [dict get $row ring] 0 1] + 0.3}]
    set k 0
    foreach gate [dict get $row gates] {
        lassign $gate gx gy
        if {$k % $unitfingers == $unitfingers / 2} {
            rect metal1 [expr {$gx - 0.1}] [expr {$gy - 0.08}] [expr {$gx + 0.1}] [expr {$line + 0.1}]
        }
        incr k
    }
    rect metal1 [expr {$spine - $gateline / 2}] $line [lindex [dict get $row gates] end 0] [expr {$line + $gateline}]
    lappend lines $line
}
rect metal1 [expr {$spine - $gateline / 2}] [lindex $lines 0] [expr {$spine + $gateline / 2}] [expr {[lindex $lines end] + $gateline}]

# slice drains: widened columns down to a Metal2 line in the gap below the middle row, out to the left
set row [lindex $info $middle]
set ys [dict get $row y1]
foreach i $sense {
    set x [lindex [dict get $row xs] $i]
    rect metal2 [expr {$x - $senseline / 2}] [expr {$ys - $senseline / 2}] [expr {$x + $senseline / 2}] [expr {[dict get $row top] + 0.04}]
}
set xsense [expr {$spine - 2 * $spinegap}]
rect metal2 $xsense [expr {$ys - $senseline / 2}] [lindex [dict get $row xs] [lindex $sense end]] [expr {$ys + $senseline / 2}]

# straps: one band for each row half, Metal3 to TopMetal1 joined by via arrays kept 0.35 um inside the band
# for the TopMetal1 enclosure of TopVia1
set edges [list $yb]
foreach row $info {
    set mid [expr {([dict get $row bottom] + [dict get $row top]) / 2.0}]
    lappend edges [expr {$mid - $split / 2}] [expr {$mid + $split / 2}]
}
lappend edges $yt
set xbus [expr {$xr + $busgap}]
set xe [expr {$xbus + $bus}]
set k 0
foreach {a b} $edges {
    foreach layer {metal3 metal4 metal5} { rect $layer $xl $a $xr $b }
    foreach layer {via3 via4 via5} { rect $layer [expr {$xl + 0.35}] [expr {$a + 0.35}] [expr {$xr - 0.35}] [expr {$b - 0.35}] }
    if {$k % 2 == 0} {
        rect metal6 $xl $a $xe $b
    } else {
        # vout bands rise on to TopMetal2, which runs over the vin pin
        rect metal6 $xl $a $xr $b
        rect via6 $xl $a $xr $b
        rect metal7 $xl $a $xe $b
    }
    incr k
}

# pins: vin on TopMetal1 and vout on TopMetal2 along the right side, gate and sense at the left
set order 0
foreach {net layer x1 y1 x2 y2} [list \
        vin metal6 $xbus $yb $xe $yt \
        gate metal1 [expr {$spine - $gateline / 2}] [lindex $lines 0] [expr {$spine + $gateline / 2}] [expr {[lindex $lines 0] + $gateline}] \
        vout metal7 $xbus $yb $xe $yt \
        sense metal2 $xsense [expr {$ys - $senseline / 2}] [expr {$xsense + $senseline}] [expr {$ys + $senseline / 2}]] {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make [incr order]
}

select top cell
puts "pass_array: [box values]"
file mkdir build/gds
gds write build/gds/pass_array.gds
file delete -force $scratch
quit -noprompt
