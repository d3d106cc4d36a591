# sizes as in xschem/bias.sch
# transistor: W a finger, L, and fingers where one unit holds them all; resistor: l
array set size {
    mirror      {1 2}
    pair        {4 2}
    sense       {4 1 1}
    kick        {0.42 1 1}
    pull_up     {0.42 20 1}
    switch_n    {0.42 0.15 1}
    switch_p    {0.84 0.15 1}
    clamp       {1 0.15 1}
    ng_clamp    {0.42 8 1}
    divider_top {8 0.15 1}
    divider_foot {2 0.15 1}
    replica     {2 0.15 1}
    r_ref       49.4
    r_replica   19.2
    r_divider   30
    c_cm_if     {15.5 15.5}
}

set gap 2.0

source [file join [file dirname [info script]] draw.tcl]

proc fet {size {fingers 0}} {
    lassign $size w l nf
    list w $w l $l nf [expr {$fingers ? $fingers : $nf}] guard 0
}

# transistor row

# Units stand side by side in one ring, each on its own diffusion. A unit is {params gate drain
# source}; one without nets is a dummy tied to the ring. Every strip and gate strap leaves the row on
# its own metal2 riser to a metal3 band of its net, drains and gates above the row, sources below,
# so units of any width and net share one row. The outer strips of a unit take their vias just
# outside the diffusion, which keeps the risers of a short single finger apart.
proc fet_line {name type ceiling pattern units {anchor {centre 0}}} {
    global gap
    set kind [expr {[string match *pfet* $type] ? "n" : "p"}]
    set supply [expr {$kind eq "n" ? "vdd" : "vss"}]
    set inset [expr {$kind eq "n" ? 0.325 : 0.145}]
    set pad [expr {$kind eq "n" ? 0.205 : 0.16}]
    set total 0
    set half 0
    set above {}
    foreach letter [split $pattern ""] {
        lassign [dict get $units $letter] params
        set total [expr {$total + [lindex [gen $type $params] 1] + $gap}]
        set half [expr {max($half, [dict get $params w] / 2.0)}]
        lassign [dict get $units $letter] - gate drain
        foreach net [list $gate $drain] {
            if {$net ne "" && $net ni $above} { lappend above $net }
        }
    }
    set y [expr {$ceiling - 1.2 * [llength $above] - 2.6 - $half}]
    set centre [along $anchor [expr {$total + 1.0}]]
    set x1 [expr {$centre - $total / 2.0 - 0.5}]
    set x2 [expr {$centre + $total / 2.0 + 0.5}]
    set top [expr {$y + $half + 1.2}]
    set bottom [expr {$y - $half - 1.2}]
    guard_ring $kind $x1 $bottom $x2 $top
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.6}] [expr {$bottom - 0.6}] [expr {$x2 + 0.6}] [expr {$top + 0.6}]
    }
    set risers {}
    lappend risers [list $supply [expr {$x1 + 1.0}] $bottom -1]

    set left [expr {$centre - $total / 2.0 + $gap}]
    set index 0
    foreach letter [split $pattern ""] {
        lassign [dict get $units $letter] params gate drain source
        set width [lindex [gen $type $params] 1]
        set cx [expr {$left + $width / 2.0}]
        set edge [expr {$left}]
        set left [expr {$left + $width + $gap}]
        place $name$index $type $params $cx $y
        incr index
        set w2 [expr {[dict get $params w] / 2.0}]

        if {$gate eq ""} {
            set far [expr {$cx < $centre ? $cx + $width / 2.0 : $cx - $width / 2.0}]
            rect m1 [expr {$cx < $centre ? $x1 : $x2}] [expr {$y - $w2 - 0.45}] $far [expr {$y + $w2 + 0.45}]
            continue
        }

        set nf [dict get $params nf]
        set step [expr {($width - 2 * $inset) / $nf}]
        set first [expr {$edge + $inset}]
        for {set k 0} {$k <= $nf} {incr k} {
            set strip [expr {$first + $k * $step}]
            set via [expr {$k == 0 ? $strip - 0.3 : ($k == $nf ? $strip + 0.3 : $strip)}]
            set net [expr {$k % 2 ? $drain : $source}]
            rect m1 [expr {min($strip - 0.115, $via - 0.13)}] [expr {$y - 0.18}] [expr {max($strip + 0.115, $via + 0.13)}] [expr {$y + 0.18}]
            rect via1 [expr {$via - 0.13}] [expr {$y - 0.13}] [expr {$via + 0.13}] [expr {$y + 0.13}]
            lappend risers [list $net $via $y [expr {$k % 2 ? 1 : -1}]]
        }

        # The upper gate strap runs out to a riser in the gap on the unit's left. The lower one only
        # brings the kit's pads up to met1.6's area.
        set riser [expr {$edge - $gap / 2.0}]
        set strap [expr {$y + $w2 + $pad}]
        set from [expr {min($first + 0.5 * $step - 0.145, $cx - 0.25)}]
        set to [expr {max($first + ($nf - 0.5) * $step + 0.145, $cx + 0.25)}]
        rect m1 $from [expr {$y - $w2 - $pad - 0.23}] $to [expr {$y - $w2 - $pad}]
        rect m1 [expr {$riser - 0.2}] $strap $to [expr {$strap + 0.23}]
        rect m1 [expr {$riser - 0.2}] $strap [expr {$riser + 0.2}] [expr {$strap + 0.4}]
        rect via1 [expr {$riser - 0.13}] [expr {$strap + 0.07}] [expr {$riser + 0.13}] [expr {$strap + 0.33}]
        lappend risers [list $gate $riser [expr {$strap + 0.2}] 1]
    }
    rect m1 [expr {$x1 + 0.8}] [expr {$bottom - 0.18}] [expr {$x1 + 1.2}] [expr {$bottom + 0.18}]
    rect via1 [expr {$x1 + 0.87}] [expr {$bottom - 0.13}] [expr {$x1 + 1.13}] [expr {$bottom + 0.13}]
    risers_to_bands $risers $x1 $x2 $top $bottom
}

# centre of a row of the given width: {centre X}, or {left X} or {right X} for its ring's edge
proc along {anchor width} {
    lassign $anchor side x
    switch $side {
        centre { return $x }
        left { return [expr {$x + $width / 2.0}] }
        right { return [expr {$x - $width / 2.0}] }
    }
    error "no anchor $anchor"
}

# resistor row

# Legs of one kit device stand side by side in one ring. A leg is {top bottom}, the nets of its two
# ends; one without nets is a dummy with both ends on the ring. Two ends of a net that sit on
# adjacent legs at the same height are joined by a metal1 jumper, the other ends leave on risers.
# offset is how far the centre of the kit's end contact lies inside each end of the leg.
proc res_line {name device params offset ceiling legs {taps {}} {anchor {centre 0}}} {
    lassign [gen $device $params] - width height
    set count [llength $legs]
    set above {}
    set index 0
    foreach leg $legs {
        set net [lindex $leg 0]
        incr index
        if {$net eq "" || $net in $above} continue
        set uses 0
        foreach other $legs { incr uses [llength [lsearch -all -exact $other $net]] }
        set beside [list [lindex $legs $index-2 0] [lindex $legs $index 0]]
        if {$net ni $taps && $uses == 2 && $net in $beside} continue
        lappend above $net
    }
    set y [expr {$ceiling - 1.2 * [llength $above] - 2.2 - $height / 2.0}]
    set step [expr {$width + 1.2}]
    set centre [along $anchor [expr {$count * $step + 1.0}]]
    set x1 [expr {$centre - $count * $step / 2.0 - 0.5}]
    set x2 [expr {$centre + $count * $step / 2.0 + 0.5}]
    set top [expr {$y + $height / 2.0 + 0.8}]
    set bottom [expr {$y - $height / 2.0 - 0.8}]
    guard_ring p $x1 $bottom $x2 $top
    set inner [expr {max($width / 2.0 - 0.08, 0.13)}]
    set ends {}
    set index 0
    foreach leg $legs {
        set cx [expr {$x1 + 0.5 + ($index + 0.5) * $step}]
        place $name$index $device $params $cx $y
        incr index
        if {$leg eq ""} {
            rect m1 [expr {$cx - $inner}] [expr {$y + $height / 2.0 - $offset}] [expr {$cx + $inner}] $top
            rect m1 [expr {$cx - $inner}] $bottom [expr {$cx + $inner}] [expr {$y - $height / 2.0 + $offset}]
            continue
        }
        foreach net $leg end {1 -1} {
            set ey [expr {$y + $end * ($height / 2.0 - $offset)}]
            dict lappend ends $net [list $index $cx $ey $end]
        }
    }
    set risers [list [list vss [expr {$x1 + 0.25}] $bottom -1]]
    rect m1 [expr {$x1 + 0.05}] [expr {$bottom - 0.18}] [expr {$x1 + 0.45}] [expr {$bottom + 0.18}]
    rect via1 [expr {$x1 + 0.12}] [expr {$bottom - 0.13}] [expr {$x1 + 0.38}] [expr {$bottom + 0.13}]
    dict for {net places} $ends {
        if {[llength $places] == 2 && $net ni $taps} {
            lassign $places a b
            if {abs([lindex $a 0] - [lindex $b 0]) == 1 && [lindex $a 3] == [lindex $b 3]} {
                rect m1 [lindex $a 1] [expr {[lindex $a 2] - 0.2}] [lindex $b 1] [expr {[lindex $a 2] + 0.2}]
                continue
            }
        }
        foreach place $places {
            lassign $place - cx ey end
            rect m1 [expr {$cx - $inner}] [expr {$ey - 0.18}] [expr {$cx + $inner}] [expr {$ey + 0.18}]
            rect via1 [expr {$cx - 0.13}] [expr {$ey - 0.13}] [expr {$cx + 0.13}] [expr {$ey + 0.13}]
            lappend risers [list $net $cx $ey $end]
        }
    }
    risers_to_bands $risers $x1 $x2 $top $bottom
}

# bands

# Risers {net x y side} climb on metal2 from their via1 to a metal3 band of their net, above the
# ring for side 1 and below it for side -1. The bands are drawn last, out to the tracks.
proc risers_to_bands {risers x1 x2 top bottom} {
    global bands column
    set above {}
    set below {}
    foreach riser $risers {
        lassign $riser net - - side
        if {$side > 0 && $net ni $above} { lappend above $net }
        if {$side < 0 && $net ni $below} { lappend below $net }
    }
    set level {}
    foreach net $above {
        dict set level $net,1 [expr {$top + 1.0 + 1.2 * [lsearch $above $net]}]
    }
    foreach net $below {
        dict set level $net,-1 [expr {$bottom - 1.0 - 1.2 * [lsearch $below $net]}]
    }
    foreach riser $risers {
        lassign $riser net x y side
        set band [dict get $level $net,$side]
        rect m2 [expr {$x - 0.23}] [expr {min($y, $band) - 0.2}] [expr {$x + 0.23}] [expr {max($y, $band) + 0.2}]
        rect via2 [expr {$x - 0.2}] [expr {$band - 0.2}] [expr {$x + 0.2}] [expr {$band + 0.2}]
    }
    dict for {key band} $level {
        lappend bands [list [lindex [split $key ,] 0] [expr {$x1 - 0.5}] [expr {$x2 + 0.5}] $band $column]
    }
    set low [expr {$bottom - 1.0 - 1.2 * [llength $below]}]
    set high [expr {$top + 1.0 + 1.2 * [llength $above]}]
    list $low $high
}

# start

# Magic would read a stale cell back from disk, so make layout clears build/layout first.
file mkdir build/layout
cd build/layout
units internal
drc off
set cells {}
set bands {}
load bias
cellname delete (UNNAMED)

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# the PMOS mirror and every leg it feeds, in one row, MP1 and MP2 in the middle
proc leg {fingers gate drain} {
    global size
    list [fet $size(mirror) $fingers] $gate $drain vdd
}
set units [dict create \
    a [leg 42 pg v_g] b [leg 6 pg0 i_lo] c [leg 12 pg1 i_core] d [leg 40 pg i_ota] \
    e [leg 8 pg ng] f [leg 8 pg pg] \
    g [leg 28 pg i_core] h [leg 12 pg1 i_lo] i [leg 9 pg0 v_g] j [leg 28 pg i_lo] \
    k [leg 6 pg0 i_core] l [leg 18 pg1 v_g] x [list [fet $size(mirror) 2]]]
set column both
lassign [fet_line mp $pfet 0 xabcdefghijklx $units] low high

# Under the mirror row two columns of rows stand either side of a channel of tracks, the loop's
# pair and resistors and the start-up on the west, the switches, the dividers and the capacitor on
# the east. Every band runs into the channel.
set channel 1.0
set west_tracks 15
set east_tracks 22
set west [list right [expr {$channel - 2.0}]]
set east [list left [expr {$channel + 1.5 * ($west_tracks + $east_tracks) + 2.5}]]
set mirror_low $low

# west: the 1:4 pair in common centroid, two fingers a unit
set column west
set pair [fet $size(pair) 2]
lassign [fet_line mn $nfet [expr {$mirror_low - 1.5}] xBBABBBBABBx [dict create \
    A [list $pair ng ng vss] B [list $pair ng pg nr] x [list $pair]] $west] low high

# reference resistor with a dummy on each side
lassign [res_line rref sky130_fd_pr__res_generic_nd [list w 1 l $size(r_ref) guard 0] 0.245 [expr {$low - 1.5}] \
    [list {} [list nr vss_ref] {}] {} $west] low high

# start-up, apart from the loop
lassign [fet_line ms $nfet [expr {$low - 1.5}] xSTx [dict create \
    S [list [fet $size(sense)] ng xs vss] T [list [fet $size(kick)] xs pg vss_start] \
    x [list [fet $size(kick)]]] $west] low high

# replica resistor
lassign [res_line rrep sky130_fd_pr__res_high_po_1p41 [list l $size(r_replica) guard 0] 1.05 [expr {$low - 1.5}] \
    [list {} [list vrep vss] {}] {} $west] low high

# east: code legs' gates, power-down switches and the start-up pull-up, pfets
set column east
lassign [fet_line mq $pfet [expr {$mirror_low - 1.5}] xPABCDEFGHIJx [dict create \
    P [list [fet $size(pull_up)] pd xs vdd] \
    A [list [fet $size(switch_p)] ib_sel0 sb0 vdd] B [list [fet $size(switch_p)] ib_sel1 sb1 vdd] \
    C [list [fet $size(switch_p)] sb0 pg0 pg] D [list [fet $size(switch_p)] sb1 pg1 pg] \
    E [list [fet [list 0.42 0.15 1]] ib_sel0 pg0 vdd] F [list [fet [list 0.42 0.15 1]] ib_sel1 pg1 vdd] \
    G [list [fet $size(switch_p)] pd pdb vdd] H [list [fet $size(clamp)] pdb pg vdd] \
    I [list [fet $size(divider_top)] pd cmlo_top vdd] J [list [fet $size(clamp)] pdb v_cm_if vdd] \
    x [list [fet $size(switch_n)]]] $east] low high

# nfets of the code legs and power-down, and the replica diode
lassign [fet_line mw $nfet [expr {$low - 1.5}] xABCDEFGHIJKLMNx [dict create \
    A [list [fet $size(switch_n)] ib_sel0 sb0 vss] B [list [fet $size(switch_n)] ib_sel1 sb1 vss] \
    C [list [fet $size(switch_n)] ib_sel0 pg0 pg] D [list [fet $size(switch_n)] ib_sel1 pg1 pg] \
    E [list [fet $size(switch_n)] pd pdb vss] F [list [fet $size(ng_clamp)] pd ng vss] \
    G [list [fet $size(switch_n)] pd xs vss] H [list [fet $size(divider_foot)] pdb cmif_foot vss] \
    I [list [fet $size(clamp)] pd i_core vss] J [list [fet $size(clamp)] pd i_lo vss] \
    K [list [fet $size(clamp)] pd i_ota vss] L [list [fet $size(clamp)] pd v_g vss] \
    M [list [fet $size(clamp)] pd v_cm_lo vss] N [list [fet $size(replica)] v_g v_g vrep] \
    x [list [fet $size(switch_n)]]] $east] low high

# the two dividers as one serpentine, v_cm_lo's from cmlo_top down, then v_cm_if's from vdd down
set legs {{}}
foreach nodes {
    {cmlo_top cmlo_t1 cmlo_t2 v_cm_lo cmlo_b cmlo_b0 cmlo_b1 cmlo_b2 cmlo_b3 cmlo_b4 cmlo_b5 cmlo_b6 vss}
    {vdd cmif_t1 cmif_t2 cmif_t3 cmif_t4 cmif_t5 v_cm_if cmif_b1 cmif_b2 cmif_b3 cmif_b4 cmif_b5 cmif_foot}
} {
    for {set k 0} {$k < 12} {incr k} {
        set ends [list [lindex $nodes $k] [lindex $nodes $k+1]]
        lappend legs [expr {$k % 2 ? [lreverse $ends] : $ends}]
    }
}
lappend legs {}
lassign [res_line rcm sky130_fd_pr__res_high_po_0p35 [list l $size(r_divider) guard 0] 1.05 [expr {$low - 1.5}] $legs \
    {v_cm_lo v_cm_if vss vdd cmlo_top cmif_foot} $east] low high

# C_cm_if under the east column: one metal3 plate on vss under the four units, one metal4 bar joining
# their top plates. The kit's unit has its top plate on metal4 from -(w/2 + 0.53) to w/2 - 0.93.
lassign $size(c_cm_if) w l
set width [expr {$w + 1.86}]
set left [expr {[lindex $east 1] + 0.5}]
set top [expr {$low - 2.0}]
set cy [expr {$top - $l / 2.0 - 0.2}]
set bar [expr {$top - $l - 1.4}]
rect m3 $left [expr {$top - $l - 0.4}] [expr {$left + 4 * $width}] $top
foreach k {0 1 2 3} {
    set x [expr {$left + ($k + 0.5) * $width}]
    place ccmif$k sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] $x $cy
    rect m4 [expr {$x - $w / 2.0 - 0.03}] [expr {$cy - $l / 2.0 + 0.5}] [expr {$x + $w / 2.0 - 1.43}] $bar
}
lappend bands [list vss $left [expr {$left + 4 * $width}] $cy east]

# tracks

# Every band runs into the channel to a metal4 track of its net, the west column's and the mirror
# row's to the west tracks, the east column's to the east tracks. An east track meets its net's band
# in the mirror row, where there is one, or else a metal5 strap to its west track. v_cm_if's east
# track comes last, next to the east column, so the capacitors' bar reaches it on metal4 without
# crossing another track.
set order(west) {}
set order(east) {}
foreach band $bands {
    lassign $band net - - - side
    set side [expr {$side eq "both" ? "west" : $side}]
    if {$net ni $order($side) && !($side eq "east" && $net eq "v_cm_if")} { lappend order($side) $net }
}
lappend order(east) v_cm_if
if {[llength $order(west)] > $west_tracks || [llength $order(east)] > $east_tracks} {
    error "[llength $order(west)] west and [llength $order(east)] east tracks do not fit the channel"
}
proc track {side net} {
    global order channel west_tracks
    set base [expr {$side eq "west" ? $channel : $channel + 1.5 * $west_tracks + 1.0}]
    expr {$base + 1.5 * [lsearch $order($side) $net]}
}
proc tap {x y} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
foreach side {west east} {
    foreach net $order($side) { set span($side,$net) {} }
}
set mirror {}
foreach band $bands {
    lassign $band net x1 x2 y side
    if {$side eq "both"} { dict set mirror $net $y }
    set x [track [expr {$side eq "both" ? "west" : $side}] $net]
    rect m3 [expr {min($x1, $x - 0.5)}] [expr {$y - 0.35}] [expr {max($x2, $x + 0.5)}] [expr {$y + 0.35}]
    tap $x $y
    lappend span([expr {$side eq "both" ? "west" : $side}],$net) $y
}
set strap [expr {$mirror_low - 2.0}]
foreach net $order(east) {
    if {$net ni $order(west)} continue
    set xe [track east $net]
    if {[dict exists $mirror $net]} {
        tap $xe [dict get $mirror $net]
        lappend span(east,$net) [dict get $mirror $net]
        continue
    }
    set xw [track west $net]
    foreach x [list $xw $xe] side {west east} {
        rect m4 [expr {$x - 0.6}] [expr {$strap - 0.6}] [expr {$x + 0.6}] [expr {$strap + 0.6}]
        rect via4 [expr {$x - 0.6}] [expr {$strap - 0.6}] [expr {$x + 0.6}] [expr {$strap + 0.6}]
        lappend span($side,$net) $strap
    }
    rect m5 [expr {$xw - 0.8}] [expr {$strap - 0.8}] [expr {$xe + 0.8}] [expr {$strap + 0.8}]
    set strap [expr {$strap - 3.2}]
}
set x [track east v_cm_if]
rect m4 [expr {$x - 0.4}] [expr {$bar - 0.5}] [expr {$left + 4 * $width}] [expr {$bar + 0.5}]
lappend span(east,v_cm_if) $bar
foreach side {west east} {
    foreach net $order($side) {
        set x [track $side $net]
        set ys [lsort -real $span($side,$net)]
        rect m4 [expr {$x - 0.4}] [expr {[lindex $ys 0] - 0.5}] [expr {$x + 0.4}] [expr {[lindex $ys end] + 0.5}]
        if {![info exists middle($net)]} {
            set middle($net) [list $x [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]]
        }
    }
}

# ports
foreach net {vdd vss ib_sel1 ib_sel0 i_core i_lo i_ota v_g v_cm_lo v_cm_if pd vss_start vss_ref} {
    pin $net metal4 {*}$middle($net)
}

# write
select top cell
writeall force
gds write bias.gds
quit -noprompt
