# lizard-start core layout

set out build/layout
file mkdir $out
load core -silent
box values 0 0 0 0
set instance 0
set terminals {}

# pitches and clearances
set track_pitch 0.5
set trunk_pitch 0.9
set gate_rise 1.1
set well_margin 0.31
set tap_gap 0.3

# drawing primitives, in um
# The device generator calls Magic's own "snap" command, so no procedure here may take that name.
proc ongrid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.38
    square m3 $x $y 0.38
    square via2 $x $y 0.28
}

proc contact_stack {x y} {
    square li $x $y 0.33
    square mcon $x $y 0.17
    square m1 $x $y 0.29
}

# A terminal is a metal1 pad that drops up (gates) or down (pads, taps) to its net's track.
proc terminal {net x y direction} {
    if {$net eq "-"} { return }
    lappend ::terminals [list $net $x $y $direction $::row_index]
}

# place one generated device with its gate centre at x y
proc device {type w l x y} {
    set p [sky130::sky130_fd_pr__${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p guard 0
    dict set p topc 0
    dict set p botc 0
    dict set p viagate 0
    # The generator puts the lower left of the cell's extent on the box: the n-well for a pFET,
    # the diffusion and poly for an nFET.
    if {[string match pfet* $type]} {
        set hx [expr {$l / 2.0 + 0.47}]
        set hy [expr {$w / 2.0 + 0.31}]
    } else {
        set hx [expr {$l / 2.0 + 0.29}]
        set hy [expr {$w / 2.0 + 0.13}]
    }
    set x0 [ongrid [expr {$x - $hx}]]
    set y0 [ongrid [expr {$y - $hy}]]
    box values ${x0}um ${y0}um ${x0}um ${y0}um
    magic::gencell sky130::sky130_fd_pr__$type device[incr ::instance] {*}$p
}

# Draw a chain: devices of one size left to right whose diffusions are shared, so that series
# devices need no wire. nodes has one entry more than there are devices ("-" for an inner node
# with no wire); gate is one net or one net for each device. The diffusion top is at ytop and the
# first gate at x. Returns the chain's right edge.
proc chain {x ytop spec} {
    lassign $spec type w l nodes gate well
    set pitch [expr {$l + 0.29}]
    set count [expr {[llength $nodes] - 1}]

    # devices
    for {set i 0} {$i < $count} {incr i} {
        device $type $w $l [expr {$x + $i * $pitch}] [expr {$ytop - $w / 2.0}]
    }

    # gate groups: equal neighbours share a poly bar and one contact
    set yc [expr {$ytop + 0.415}]
    for {set i 0} {$i < $count} {incr i} {
        set xg [expr {$x + $i * $pitch}]
        rect poly [expr {$xg - $l / 2.0}] $ytop [expr {$xg + $l / 2.0}] [expr {$ytop + 0.3}]
    }
    foreach group [gate_groups $nodes $gate] {
        lassign $group first last net k j
        rect poly [expr {$x + $first * $pitch - $l / 2.0}] [expr {$ytop + 0.1}] \
            [expr {$x + $last * $pitch + $l / 2.0}] [expr {$ytop + 0.3}]
        set xc [expr {$x + $k * $pitch}]
        square poly $xc $yc 0.33
        square pc $xc $yc 0.17
        contact_stack $xc $yc
        if {$j < 0} {
            terminal $net $xc [expr {$yc + 0.145}] up
        } else {
            # strap to the neighbouring pad of the same net
            set xn [expr {$x + ($j - 0.5) * $pitch}]
            rect m1 [expr {min($xc - 0.145, $xn - 0.115)}] [expr {$yc - 0.145}] \
                [expr {max($xc + 0.145, $xn + 0.115)}] [expr {$yc + 0.145}]
            rect m1 [expr {$xn - 0.115}] [expr {$ytop - 0.05}] [expr {$xn + 0.115}] $yc
        }
    }

    # source and drain pads, drawn by the generator
    for {set j 0} {$j <= $count} {incr j} {
        terminal [lindex $nodes $j] [expr {$x + ($j - 0.5) * $pitch}] [expr {$ytop - $w}] down
    }

    # well or substrate tap
    set xt [expr {$x + ($count - 0.5) * $pitch + 0.145 + $::tap_gap + 0.205}]
    set yt [expr {$ytop - 0.205}]
    if {[string match pfet* $type]} {
        square nsd $xt $yt 0.41
        square nsc $xt $yt 0.17
        set tapnet $well
        rect nwell [expr {$x - $pitch / 2.0 - 0.325}] [expr {$ytop - $w - $::well_margin}] \
            [expr {$xt + 0.385}] [expr {$ytop + $::well_margin}]
    } else {
        square psd $xt $yt 0.41
        square psc $xt $yt 0.17
        set tapnet VSS
    }
    contact_stack $xt $yt
    terminal $tapnet $xt [expr {$yt - 0.145}] down
    return [expr {$xt + 0.205}]
}

# Split a chain's gates into runs of one net. Each run's contact goes on the gate nearest its
# middle that has a pad of the same net beside it, which then needs no track. Returns
# {first last net contact pad} for each run, the pad -1 where there is none.
proc gate_groups {nodes gate} {
    set count [expr {[llength $nodes] - 1}]
    if {[llength $gate] == 1} { set gate [lrepeat $count $gate] }
    set groups {}
    set first 0
    for {set last 0} {$last < $count} {incr last} {
        set net [lindex $gate $last]
        if {$last < $count - 1 && [lindex $gate [expr {$last + 1}]] eq $net} { continue }
        set middle [expr {($first + $last) / 2}]
        set found [list $middle -1]
        for {set d 0} {$d <= $last - $first && [lindex $found 1] < 0} {incr d} {
            foreach k [list [expr {$middle + $d}] [expr {$middle - $d}]] {
                if {$k < $first || $k > $last} { continue }
                if {[lindex $nodes $k] eq $net} { set found [list $k $k]; break }
                if {[lindex $nodes [expr {$k + 1}]] eq $net} { set found [list $k [expr {$k + 1}]]; break }
            }
        }
        lappend groups [concat [list $first $last $net] $found]
        set first [expr {$last + 1}]
    }
    return $groups
}

# nets of a row in track order: gates above, pads and taps below
proc row_nets {chains} {
    set up {}
    set down {}
    foreach spec $chains {
        lassign $spec type w l nodes gate well
        foreach group [gate_groups $nodes $gate] {
            lassign $group first last net k j
            if {$j < 0 && $net ni $up} { lappend up $net }
        }
        if {[string match pfet* $type]} { set tapnet $well } else { set tapnet VSS }
        foreach net [concat $nodes [list $tapnet]] {
            if {$net ne "-" && $net ni $down} { lappend down $net }
        }
    }
    return [list $up $down]
}

# detector array
# A slot is one n-well holding a row of devices with a dummy at each end, wired through its nodes
# left to right. Share K of detector D is split into halves a and b of six hvt units in
# parallel; a bank slot holds four off units; the bypass unit shorts the top share in the low
# range. Each share row is ABBA in D1 and D2, and the bank row is symmetric, so D1's and D2's
# centroids both fall on the array's centre.
set unit {pfet_01v8 0.55 0.18}
set share_unit {pfet_01v8_hvt 1 1}
set stack_upper {d1.1a d2.1a d2.1b d1.1b d1.bypass}
set stack_lower {d2.bypass d2.2a d1.2a d1.2b d2.2b}
set banks {d2.bank d2.bank d1.bank d2.bank d2.bank d2.bank d1.bank d2.bank d2.bank d2.bank d2.bank d1.bank d2.bank d2.bank d2.bank d1.bank d2.bank d2.bank}

# slot name to its device, well, gate and nodes
proc slot {name} {
    lassign [split $name .] d part
    if {$part eq "bank"} {
        return [list $::unit $d.vx $d.vx [list $d.vx VSS $d.vx VSS $d.vx]]
    }
    if {$part eq "bypass"} {
        return [list $::unit VSTART rh [list $d.c1 VSTART]]
    }
    set k [string index $part 0]
    set top [expr {$k == 1 ? "VSTART" : "$d.c1"}]
    set bottom [expr {$k == 1 ? "$d.c1" : "$d.vx"}]
    return [list $::share_unit $top $bottom [list $top $bottom $top $bottom $top $bottom $top]]
}

# Add a dummy device at each end of a slot, its gate on its own node, so that LVS drops it as
# shorted. A lone unit gets none, because the dummies' gate contacts would crowd its own.
proc slot_chain {name} {
    lassign [slot $name] device well gate nodes
    if {[llength $nodes] == 2} { return [concat $device [list $nodes $gate $well]] }
    set first [lindex $nodes 0]
    set last [lindex $nodes end]
    set gates [concat [list $first] [lrepeat [expr {[llength $nodes] - 1}] $gate] [list $last]]
    return [concat $device [list [concat [list $first] $nodes [list $last]] $gates $well]]
}

# rows, top to bottom: {gap chains}; a chain is {type w l nodes gate well}
set rows {}
foreach names [list $stack_upper $stack_lower $banks] {
    set chains {}
    foreach name $names { lappend chains [slot_chain $name] }
    lappend rows [list 1.4 $chains]
}

# VSTART row: loose units, detector outputs, range and DISABLE readers, latch, drivers, hold
set chains {}
foreach d {d1 d2} {
    # mirror and load in common centroid beside the buffers, which keeps the slow node y short
    lappend chains \
        [list pfet_01v8 2 0.18 [list $d.r VSTART $d.y VSTART $d.r VSTART $d.y VSTART $d.r] $d.r VSTART] \
        [list pfet_01v8 0.42 1 [list $d.a $d.p1] $d.y VSTART] \
        [list pfet_01v8 0.42 2 [list $d.p1 VSTART] VSS VSTART] \
        [list pfet_01v8 0.42 0.18 [list ${d}b VSTART] $d.a VSTART] \
        [list pfet_01v8 0.42 0.18 [list $d VSTART] ${d}b VSTART]
}
lappend chains \
    [concat $unit {{rb VSTART rb} VSTART VSTART}] \
    [concat $unit {{disb VSTART disb} VSTART VSTART}] \
    {pfet_01v8 1 8 {disb disb} VSTART disb} \
    {pfet_01v8 0.42 0.18 {rh VSTART} rb VSTART} \
    {pfet_01v8 0.42 0.18 {HOLD VSTART dish} disb VSTART} \
    {pfet_01v8 0.42 0.18 {disl VSTART} dish VSTART} \
    {pfet_01v8 0.42 0.18 {q VSTART HOLD} qb VSTART} \
    {pfet_01v8 0.42 0.18 {qb VSTART} q VSTART} \
    {pfet_01v8 1 0.18 {PASS VSTART} qb VSTART} \
    {pfet_01v8 1 0.18 {gate VSTART} PASS VSTART}
lappend rows [list 1.4 $chains]

# nMOS row
set chains {}
foreach d {d1 d2} {
    # comparator between the two halves of its leakage reference, each short enough for its tap
    lappend chains \
        [list nfet_01v8 1 1 [list $d.r VSS $d.r VSS $d.r VSS $d.r VSS $d.r] VSS] \
        [list nfet_01v8 1 1 [list $d.y VSS $d.y VSS $d.y] $d.vx] \
        [list nfet_01v8 1 1 [list $d.r VSS $d.r VSS $d.r VSS $d.r VSS $d.r] VSS] \
        [list nfet_01v8 0.42 1 [list $d.a $d.n1] $d.y] \
        [list nfet_01v8 0.42 2 [list $d.n1 VSS] VSTART] \
        [list nfet_01v8 0.42 0.5 [list ${d}b VSS] $d.a] \
        [list nfet_01v8 0.42 0.5 [list $d VSS] ${d}b]
}
lappend chains \
    {nfet_01v8 1 0.5 {rb VSS} RANGE} \
    {nfet_01v8 0.42 0.5 {rh VSS} rb} \
    {nfet_01v8 0.42 0.15 {RANGE VSS DISABLE} VSS} \
    {nfet_01v8 1 0.5 {disb VSS} DISABLE} \
    {nfet_01v8 0.42 0.5 {dish VSS h1} disb} \
    {nfet_01v8 0.42 0.5 {disl VSS} dish} \
    {nfet_01v8 0.42 2 {q VSS} qb} \
    {nfet_01v8 0.42 2 {qb VSS} q} \
    {nfet_01v8_lvt 1 0.15 {qb VSS} d2} \
    {nfet_01v8_lvt 2 0.15 {q r1} d1b} \
    {nfet_01v8_lvt 2 0.15 {r1 VSS} disl} \
    {nfet_01v8 1 0.5 {PASS VSS} qb} \
    {nfet_01v8_lvt 1 0.15 {gate VSS} PASS} \
    {nfet_01v8 0.42 0.5 {HOLD h1} qb}
lappend rows [list 0.5 $chains]

# pass-on switch, its charge cancel and its well selector
# The cancel device's well is its own, tied to VOUT; the gap between chains keeps the wells apart.
lappend rows {1.4 {
    {pfet_01v8 10 0.2 {VOUT VSTART VOUT VSTART VOUT} gate well}
    {pfet_01v8 10 0.2 {VOUT VOUT VOUT} PASS VOUT}
    {pfet_01v8_lvt 0.42 0.35 {well VSTART} VOUT well}
    {pfet_01v8_lvt 0.42 0.35 {well wellcut} VSTART well}
    {pfet_01v8 1 0.2 {wellcut VOUT} gate well}
}}

# row heights from the track counts
set ytop 0
set index 0
foreach row $rows {
    lassign $row gap chains
    lassign [row_nets $chains] up down
    if {$index > 0} {
        set ytop [expr {$ybottom - 0.6 - max([llength $previous] - 1, 0) * $track_pitch - 0.7 \
            - max([llength $up] - 1, 0) * $track_pitch - $gate_rise}]
    }
    set wmax 0
    foreach spec $chains { set wmax [expr {max($wmax, [lindex $spec 1])}] }
    set ybottom [expr {$ytop - $wmax - $well_margin}]
    set row_top($index) $ytop
    set row_bottom($index) $ybottom
    set row_up($index) $up
    set row_down($index) $down
    set previous $down
    puts "row $index: [llength $chains] chains, [llength $up] gate tracks, [llength $down] pad tracks"
    incr index
}

# devices
set row_index 0
set width 0
foreach row $rows {
    lassign $row gap chains
    set xcur 0
    foreach spec $chains {
        set pitch [expr {[lindex $spec 2] + 0.29}]
        set right [chain [expr {$xcur + $pitch / 2.0 + 0.325}] $row_top($row_index) $spec]
        set xcur [expr {$right + 0.18 + $gap}]
    }
    set width [expr {max($width, $xcur)}]
    incr row_index
}

# track of a net in the channel above (up) or below (down) a row
proc track_y {net row direction} {
    if {$direction eq "up"} {
        set k [lsearch -exact $::row_up($row) $net]
        return [expr {$::row_top($row) + $::gate_rise + $k * $::track_pitch}]
    }
    set k [lsearch -exact $::row_down($row) $net]
    return [expr {$::row_bottom($row) - 0.6 - $k * $::track_pitch}]
}

# tracks of every net
set ports {VSTART VOUT PASS HOLD RANGE DISABLE VSS}
foreach t $terminals {
    lassign $t net x y direction row
    lappend span([list $net $row $direction]) $x
    lappend xs($net) $x
}
set trunks {}
foreach key [lsort [array names span]] {
    set net [lindex $key 0]
    if {$net ni $trunks && ($net in $ports || [llength [array names span "$net *"]] > 1)} {
        lappend trunks $net
    }
}

# Give each trunk the free column nearest the middle of its net's terminals.
set columns [expr {int($width / $trunk_pitch)}]
foreach net $trunks {
    set sorted [lsort -real $xs($net)]
    set middle [lindex $sorted [expr {[llength $sorted] / 2}]]
    set c0 [expr {min(max(int(round($middle / $trunk_pitch)), 1), $columns - 1)}]
    for {set d 0} {1} {incr d} {
        if {![info exists used([expr {$c0 + $d}])]} { set c [expr {$c0 + $d}]; break }
        if {$c0 - $d > 0 && ![info exists used([expr {$c0 - $d}])]} { set c [expr {$c0 - $d}]; break }
    }
    set used($c) $net
    set trunk_x($net) [expr {$c * $trunk_pitch}]
}

# metal1 drops
foreach t $terminals {
    lassign $t net x y direction row
    set yt [track_y $net $row $direction]
    rect m1 [expr {$x - 0.115}] [expr {min($y, $yt)}] [expr {$x + 0.115}] [expr {max($y, $yt)}]
    via1 $x $yt
}

# metal2 tracks
foreach key [array names span] {
    lassign $key net row direction
    set yt [track_y $net $row $direction]
    set along $span($key)
    if {[info exists trunk_x($net)]} {
        lappend along $trunk_x($net)
        via2 $trunk_x($net) $yt
        lappend trunk_ys($net) $yt
    }
    if {[llength $along] > 1} {
        rect m2 [expr {[tcl::mathfunc::min {*}$along] - 0.16}] [expr {$yt - 0.1}] \
            [expr {[tcl::mathfunc::max {*}$along] + 0.16}] [expr {$yt + 0.1}]
    }
    # fill between close pads, which would leave a notch
    set along [lsort -real $along]
    foreach xa [lrange $along 0 end-1] xb [lrange $along 1 end] {
        if {$xb - $xa < 0.8} { rect m2 $xa [expr {$yt - 0.16}] $xb [expr {$yt + 0.16}] }
    }
}

# metal3 trunks
foreach net $trunks {
    set ys $trunk_ys($net)
    rect m3 [expr {$trunk_x($net) - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] \
        [expr {$trunk_x($net) + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
}

# Label the ports in the core's port order, and the detector outputs that benches probe.
set order 1
foreach net [concat $ports {d1 d2}] {
    square m3 $trunk_x($net) [tcl::mathfunc::max {*}$trunk_ys($net)] 0.3
    label $net c metal3
    if {$net in $ports} {
        port make $order
        incr order
    }
}

# write
select top cell
puts "core: [llength $terminals] terminals, [llength $trunks] trunks, $instance devices"
gds write $out/core.gds
quit -noprompt
