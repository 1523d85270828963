drc off
units microns

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc device {name type args} {
    load $name
    sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] {doports 0} $args]
}

proc place {name x y} {
    box values $x $y $x $y
    getcell $name child 0 0
}

# centre of a device's source and drain contacts, and of its gate contact, from the kit's rules
proc contact {length} {expr {$length / 2.0 + 0.19}}
proc gate {width} {expr {$width / 2.0 + 0.22}}

# kit devices
device mirror sg13_hv_nmos w 2 l 20
device cascode sg13_hv_nmos w 1 l 1
device switch sg13_hv_nmos w 1 l 0.5 botc 0

# the kit's cap_cmim_check would clamp w and l to 30 um for the metal slot rule, so the draw
# proc is called without it. the deck leaves metal over MIM out of that rule.
device reservoir cap_cmim w 36.5 l 36.5

load bias_array

# rows from the bottom: a dummy, units 1 to 6, a substrate tap strip, the same units mirrored, a
# dummy. each unit is drawn as two halves (mirror 2/20, cascode 1/1) in rows mirrored about the
# strip, so the six share one centroid. the first row of a unit holds its column switch, the
# second its dump switch.
set pitch 3.0
set order {1 2 3 4 5 6 6 5 4 3 2 1}
set rows [llength $order]
set ycentre [expr {($rows / 2 + 1) * $pitch}]
set ydummy [expr {($rows + 2) * $pitch}]
proc rowy {i} {
    set slot [expr {$i < $::rows / 2 ? $i + 1 : $i + 2}]
    expr {$slot * $::pitch}
}
set first {1 {on1 col} 2 {on2 col} 3 {on3 col} 4 {on4 col} 5 {on5 col} 6 {vdda rep}}
set second {1 {off1 vdda} 2 {off2 vdda} 3 {off3 vdda} 4 {off4 vdda} 5 {off5 vdda} 6 {vssa vdda}}

set xmirror 0
set xcascode 16.4
set xswitch 22.65
set cmirror [contact 20]
set ccascode [contact 1]
set cswitch [contact 0.5]
proc mtrack {unit} {expr {11.0 + 0.8 * ($unit - 1)}}
proc ctrack {unit} {expr {17.65 + 0.8 * ($unit - 1)}}
array set bus {vssa {-11.6 -10.9} col {23.5 24.1} rep {24.5 25.1} vdda {25.5 26.1}}
set xright 27.8

proc buspaint {net layer y1 y2} {
    lassign $::bus($net) x1 x2
    rect $layer $x1 $y1 $x2 $y2
}

# dummies: gate, drain and source on vssa, so they stay off
foreach y [list 0 $ydummy] {
    set top [expr {$y + [gate 2] + 0.145}]
    set bottom [expr {$y - [gate 2] - 0.145}]
    place mirror $xmirror $y
    rect m2 [expr {-$cmirror - 0.1}] $bottom -9.8 $top
    rect m2 9.8 $bottom [expr {$cmirror + 0.1}] $top
    rect m2 [lindex $bus(vssa) 0] [expr {$y - 0.25}] [expr {-$cmirror + 0.1}] [expr {$y + 0.25}]
}

set seen {}
for {set i 0} {$i < $rows} {incr i} {
    set unit [lindex $order $i]
    set y [rowy $i]
    set lo [expr {$y - 0.25}]
    set hi [expr {$y + 0.25}]
    if {$unit in $seen} {
        lassign [dict get $second $unit] gate drain
    } else {
        lassign [dict get $first $unit] gate drain
        lappend seen $unit
    }

    place mirror $xmirror $y
    place cascode $xcascode $y
    place switch $xswitch $y

    # source to vssa, mirror to cascode, cascode to switch, switch to its drain bus
    lassign $bus($drain) x1 x2
    rect m2 [lindex $bus(vssa) 0] $lo [expr {-$cmirror + 0.1}] $hi
    rect m1 [expr {$cmirror - 0.15}] $lo [expr {$xcascode - $ccascode + 0.15}] $hi
    rect m1 [expr {$xcascode + $ccascode - 0.15}] $lo [expr {$xswitch - $cswitch + 0.15}] $hi
    rect m1 [expr {$xswitch + $cswitch - 0.15}] $lo $x2 $hi
    foreach x [list [mtrack $unit] [ctrack $unit]] {
        rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect via1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]

    # switch gate up to metal3, then to the right edge or to its supply bus
    set yg [expr {$y + [gate 1]}]
    rect m2 [expr {$xswitch - 0.14}] [expr {$yg - 0.145}] [expr {$xswitch + 0.14}] [expr {$yg + 0.45}]
    rect via2 [expr {$xswitch - 0.14}] [expr {$yg - 0.1}] [expr {$xswitch + 0.14}] [expr {$yg + 0.2}]
    set lo [expr {$yg - 0.1}]
    set hi [expr {$yg + 0.2}]
    if {$gate eq "vssa"} {
        rect m3 [lindex $bus(vssa) 0] $lo [expr {$xswitch + 0.25}] $hi
        buspaint vssa via2 $lo $hi
    } elseif {$gate eq "vdda"} {
        rect m3 [expr {$xswitch - 0.25}] $lo [lindex $bus(vdda) 1] $hi
        buspaint vdda via2 $lo $hi
    } else {
        rect m3 [expr {$xswitch - 0.25}] $lo $xright $hi
        box values [expr {$xright - 0.3}] $lo $xright $hi
        label $gate c m3
    }
}

# unit tracks join the two halves' mirror drains and cascode drains
for {set unit 1} {$unit <= 6} {incr unit} {
    set a [lsearch $order $unit]
    set b [lsearch -start [expr {$a + 1}] $order $unit]
    foreach x [list [mtrack $unit] [ctrack $unit]] {
        rect m2 [expr {$x - 0.15}] [expr {[rowy $a] - 0.25}] [expr {$x + 0.15}] [expr {[rowy $b] + 0.25}]
    }
}

# gate straps, clear of the dummies
set ybottom [expr {[rowy 0] - [gate 2] - 0.145}]
set ytop [expr {[rowy [expr {$rows - 1}]] + [gate 2] + 0.145}]
rect m2 [expr {$xmirror - 0.15}] $ybottom [expr {$xmirror + 0.15}] $ytop
rect m2 [expr {$xcascode - 0.15}] $ybottom [expr {$xcascode + 0.15}] $ytop

foreach net {col rep vdda} {
    buspaint $net m2 $ybottom $ytop
}

# reservoirs beside the array: top plate to col or rep through a via stack, bottom plate to the ring
set ycap $ycentre
set half 18.85
set stack 2.0
set xstack(col) 28.6
set xcap(col) [expr {$xstack(col) + $stack + 1.5 + $half}]
set xstack(rep) [expr {$xcap(col) + $half + 1.5}]
set xcap(rep) [expr {$xstack(rep) + $stack + 1.5 + $half}]
set yline(col) $ycap
set yline(rep) [expr {$ycap + 1.5}]
set xring [expr {$xcap(rep) + $half + 1.5}]
set yring [expr {$ydummy + 2.2}]

foreach net {col rep} {
    place reservoir $xcap($net) $ycap
    set x1 $xstack($net)
    set x2 [expr {$x1 + $stack}]
    set y1 [expr {$yline($net) - $stack / 2.0}]
    set y2 [expr {$yline($net) + $stack / 2.0}]
    buspaint $net via2 [expr {$yline($net) - 0.15}] [expr {$yline($net) + 0.15}]
    rect m3 [lindex $bus($net) 0] [expr {$yline($net) - 0.15}] $x2 [expr {$yline($net) + 0.15}]
    foreach layer {m3 m4 m5 m6} {
        rect $layer $x1 $y1 $x2 $y2
    }
    foreach {layer inset} {via3 0.2 via4 0.2 via5 0.5} {
        rect $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
    rect m6 $x1 $y1 [expr {$xcap($net) - 17.0}] $y2
    rect m5 [expr {$xcap($net) - 0.5}] -2.35 [expr {$xcap($net) + 0.5}] [expr {$ycap - $half + 0.1}]
    foreach layer {via1 via2 via3 via4} {
        rect $layer [expr {$xcap($net) - 0.5}] -2.35 [expr {$xcap($net) + 0.5}] -2.05
    }
}

# tap strip on the centre line, joined to the ring's left side. without it the N+ of the centre
# rows lies just over the 20 um from a substrate tie that rule LU.b allows
box values -11.4 [expr {$ycentre - 0.15}] [expr {$xswitch + 1.0}] [expr {$ycentre + 0.15}]
sg13g2::hvsubconn_draw

# substrate ring on vssa around everything
set ymax [expr {$yring + 0.15}]
foreach {x1 y1 x2 y2} [list -11.4 -2.35 $xring -2.05  -11.4 [expr {$yring - 0.15}] $xring $ymax \
        -11.4 -2.35 -11.1 $ymax  [expr {$xring - 0.3}] -2.35 $xring $ymax] {
    box values $x1 $y1 $x2 $y2
    sg13g2::hvsubconn_draw
}
buspaint vssa m2 -2.35 $ymax
rect via1 -11.4 -2.35 -11.1 $ymax

# port labels on metal2; the switch gates are labelled on metal3 above
foreach net {col rep vdda} {
    buspaint $net m2 [expr {$ytop - 0.3}] $ytop
    label $net c m2
}
buspaint vssa m2 [expr {$ymax - 0.3}] $ymax
label vssa c m2
rect m2 [expr {$xmirror - 0.15}] [expr {$ytop - 0.3}] [expr {$xmirror + 0.15}] $ytop
label vbn c m2
rect m2 [expr {$xcascode - 0.15}] [expr {$ytop - 0.3}] [expr {$xcascode + 0.15}] $ytop
label vbc c m2

file mkdir build/layout
gds write build/layout/bias_array.gds
quit -noprompt
