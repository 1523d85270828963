set gds build/layout/bias_array.gds
set report build/layout/bias_array_drc.txt

# every rule is blocking but these two, both on the reservoirs and passed by the kit's KLayout
# deck. Magic wants slots in the 36.5 um top plate (Slt.c), which rule Slt.e1 waives over MIM.
# It also flags the band between the top plate and the MIM edge (MIM.e) on every cap_cmim read
# back from GDS, a lone 30 um one from the kit's generator included, though not on one as drawn.
set exempt {
    "Metal6 maximum width without slots < 30 (Slt.c)"
    "MiM cap spacing to unrelated metal6 < 0.6um (MIM.e)"
}

# always reported, so that a clean run still prints their count
set listed {
    "N-diff distance to P-tap must be < 20.0um (LU.b)"
    "N-diff distance to P-tap in deep nwell must be < 20.0um (LU.b)"
}

file delete -force $report
if {![file exists $gds]} {
    error "$gds: no such file"
}
gds read $gds
if {"bias_array" ni [cellname list allcells]} {
    error "$gds: no cell bias_array"
}

# checked flat, as the masks see it
load bias_array
flatten bias_array_flat
load bias_array_flat
select top cell
drc style drc(full)
if {[drc list style] ne "drc(full)"} {
    error "full DRC style not available"
}
drc on
drc check
drc catchup

set counts [dict create]
foreach why $listed {
    dict set counts $why 0
}
foreach {why boxes} [drc listall why] {
    dict incr counts $why [llength $boxes]
}

set out [open $report w]
dict for {why count} $counts {
    set kind [expr {$why in $exempt ? "exempt" : "blocking"}]
    puts $out [format "%-8s %5d  %s" $kind $count $why]
}
puts $out "end of check"
close $out
quit -noprompt
