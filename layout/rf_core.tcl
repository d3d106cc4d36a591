# sizes as in xschem/mixer_core.sch and xschem/lo_buffer.sch
# transistor: W, L, fingers, units (tails only); resistor: kit width, l, legs in parallel;
# capacitor: unit w, l, units, columns of the array
array set size {
    pair        {40 0.15 8}
    lo_pair     {250 0.15 50}
    core_tail   {320 0.5 64 4}
    lo_tail     {760 0.5 152 8}
    mirror      {5 0.5 1}
    r_drain     {5p73 3.97 1}
    r_load      {5p73 4.5 2}
    r_term      {5p73 0.52 2}
    r_gate      {0p69 10.04 1}
    c_ac        {25 25 4 2}
    c_lo        {25 25 4 2}
    c_drain     {24.75 24.75 2 1}
    c_match     {20 20 4 2}
    c_in        {20 20 1 1}
    c_gate      {30 30 1 1}
    c_bias      {30 30 1 1}
    c_tail      {16 16 1 1}
}

set gap 2.0
set pitch 2.0

source [file join [file dirname [info script]] draw.tcl]

# vias from metal a up to metal b
proc stack {a b x y} {
    set metals {m1 m2 m3 m4}
    set cuts {via1 via2 via3}
    for {set level $a} {$level < $b} {incr level} {
        foreach layer [lrange $metals [expr {$level - 1}] $level] {
            rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        }
        rect [lindex $cuts [expr {$level - 1}]] [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    }
}

# kit devices

# one unit of an nfet of total W, L and nf split into count units, or a unit of the given fingers
proc fet {size count {fingers 0}} {
    lassign $size w l nf
    if {$nf % $count} { error "$nf fingers do not split into $count units" }
    list w [expr {$w / double($nf)}] l $l nf [expr {$fingers ? $fingers : $nf / $count}] guard 0
}

# guard ring and bands

# metal2 bands stacked upwards in a height, one for each net
proc bands {nets x1 x2 bottom height} {
    set found {}
    set band [expr {($height - ([llength $nets] - 1) * 0.35) / [llength $nets]}]
    foreach net $nets {
        rect m2 $x1 $bottom $x2 [expr {$bottom + $band}]
        dict set found $net [list $x1 $bottom $x2 [expr {$bottom + $band}]]
        set bottom [expr {$bottom + $band + 0.35}]
    }
    return $found
}

# transistor row

# Units stand side by side in one ring, each on its own diffusion, the right half mirrored. A unit is
# {params gate drain source}, one without nets is a dummy tied to the ring. nets are the source and
# drain bands over the fingers from the bottom up. The gate buses run above the row and below it in
# the same order, so each gate net is once next to the row, and are joined on metal3 beyond the ring.
proc fet_row {name x top pattern units nets} {
    set gates {}
    set total 0
    foreach letter [split $pattern ""] {
        lassign [dict get $units $letter] params gate
        set total [expr {$total + [lindex [gen sky130_fd_pr__nfet_01v8 $params] 1] + 1.5}]
        if {$gate ne "" && $gate ni $gates} { lappend gates $gate }
    }
    set half [expr {[dict get $params w] / 2.0}]
    set buses [expr {0.8 * [llength $gates]}]
    set y [expr {$top - $half - 0.8 - $buses}]
    set x1 [expr {$x - $total / 2.0 - 0.3}]
    set x2 [expr {$x + $total / 2.0 + 0.3}]
    set bottom [expr {$y - $half - 0.8 - $buses}]
    guard_ring p $x1 $bottom $x2 $top

    set found [bands $nets [expr {$x1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y - $half + 0.15}] [expr {2 * $half - 0.3}]]
    set spread [expr {0.5 + 0.9 * [llength $gates]}]
    set above [bands $gates [expr {$x1 - $spread}] [expr {$x2 + $spread}] [expr {$y + $half + 0.6}] [expr {$buses - 0.3}]]
    set below [bands $gates [expr {$x1 - $spread}] [expr {$x2 + $spread}] [expr {$y - $half - 0.3 - $buses}] [expr {$buses - 0.3}]]
    foreach net $gates {
        set offset [expr {0.9 + 0.9 * [lsearch $gates $net]}]
        lassign [dict get $below $net] - b
        lassign [dict get $above $net] - - - t
        foreach end [list [expr {$x1 - $offset}] [expr {$x2 + $offset}]] {
            foreach bus [list [dict get $below $net] [dict get $above $net]] {
                rect via2 [expr {$end - 0.2}] [expr {[lindex $bus 1] + 0.05}] [expr {$end + 0.2}] [expr {[lindex $bus 3] - 0.05}]
            }
            rect m3 [expr {$end - 0.3}] $b [expr {$end + 0.3}] $t
        }
    }
    foreach net $nets {
        lassign [dict get $found $net] - b - t
        if {$net eq "vss"} {
            rect via1 [expr {$x1 - 0.13}] $b [expr {$x1 + 0.13}] $t
            rect via1 [expr {$x2 - 0.13}] $b [expr {$x2 + 0.13}] $t
        }
        if {$net in $gates} {
            set t [lindex [dict get $above $net] 3]
            rect m2 [expr {$x1 - 0.1}] $b [expr {$x1 - 0.5}] $t
            rect m2 [expr {$x2 + 0.1}] $b [expr {$x2 + 0.5}] $t
        }
    }

    set active {}
    foreach letter [split $pattern ""] { lappend active [expr {[lindex [dict get $units $letter] 1] ne ""}] }

    set left [expr {$x - $total / 2.0}]
    set index 0
    foreach letter [split $pattern ""] {
        lassign [dict get $units $letter] params gate drain source
        set width [lindex [gen sky130_fd_pr__nfet_01v8 $params] 1]
        set cx [expr {$left + 0.75 + $width / 2.0}]
        set left [expr {$left + $width + 1.5}]
        set side [expr {$cx < $x ? -1 : 1}]
        set edge [expr {$side * $width / 2.0}]
        place $name$index sky130_fd_pr__nfet_01v8 $params $cx $y [expr {$side < 0 ? 0 : "h"}]
        set outside [lrange $active {*}[expr {$side < 0 ? [list 0 $index-1] : [list $index+1 end]}]]
        incr index

        if {$gate eq ""} {
            rect m1 [expr {$side < 0 ? $x1 : $x2}] [expr {$y - $half - 0.39}] [expr {$cx - $edge}] [expr {$y + $half + 0.39}]
            continue
        }

        # The kit's strips are 0.145 in from the diffusion ends, its gate pads 0.16 to 0.39 beyond it.
        # Sources and drains alternate from the outer end. With an odd finger count that end is a
        # source on every other unit, so neighbours face each other drain to drain or source to source.
        set nf [dict get $params nf]
        set step [expr {($width - 0.29) / $nf}]
        set first [expr {$cx - $width / 2.0 + 0.145}]
        set parity [expr {$nf % 2 ? [tcl::mathop::+ {*}$outside] : 0}]
        for {set k 0} {$k <= $nf} {incr k} {
            lassign [dict get $found [expr {(($side < 0 ? $k : $nf - $k) + $parity) % 2 ? $drain : $source}]] - b - t
            set strip [expr {$first + $k * $step}]
            rect m1 [expr {$strip - 0.13}] [expr {$b - 0.05}] [expr {$strip + 0.13}] [expr {$t + 0.05}]
            rect via1 [expr {$strip - 0.13}] $b [expr {$strip + 0.13}] $t
        }

        # gate pads alternate between the ends at L under 0.26 um, so each strap has its own bus
        set from [expr {$first + 0.5 * $step - 0.145}]
        set to [expr {$first + ($nf - 0.5) * $step + 0.145}]
        rect m1 $from [expr {$y + $half + 0.16}] $to [expr {$y + $half + 0.39}]
        rect m1 $from [expr {$y - $half - 0.16}] $to [expr {$y - $half - 0.39}]
        lassign [dict get $above $gate] - b - t
        rect m1 [expr {$cx - 0.2}] [expr {$y + $half + 0.16}] [expr {$cx + 0.2}] $t
        rect via1 [expr {$cx - 0.15}] [expr {$b + 0.05}] [expr {$cx + 0.15}] [expr {$t - 0.05}]
        lassign [dict get $below $gate] - b - t
        rect m1 [expr {$cx - 0.2}] [expr {$y - $half - 0.16}] [expr {$cx + 0.2}] $b
        rect via1 [expr {$cx - 0.15}] [expr {$b + 0.05}] [expr {$cx + 0.15}] [expr {$t - 0.05}]
    }
    dict create bands $found above $above below $below ring [list $x1 $bottom $x2 $top]
}

# resistor row

# Legs stand side by side in one ring. A leg is {type l top bottom}, the nets of its two ends; one
# without nets is a dummy with both ends on the ring.
proc res_row {name x top pattern legs} {
    set uppers {}
    set lowers {}
    foreach letter [split $pattern ""] {
        lassign [dict get $legs $letter] type l upper lower
        if {$upper eq ""} continue
        if {$upper ni $uppers} { lappend uppers $upper }
        if {$lower ni $lowers} { lappend lowers $lower }
    }
    set params [list l $l guard 0]
    lassign [gen sky130_fd_pr__res_high_po_$type $params] - width height
    set count [string length $pattern]
    set step [expr {$width + 1.2}]
    set half [expr {$height / 2.0}]
    set y [expr {$top - $half - 0.8}]
    set x1 [expr {$x - $count * $step / 2.0 - 0.4}]
    set x2 [expr {$x + $count * $step / 2.0 + 0.4}]
    set bottom [expr {$y - $half - 0.8}]
    guard_ring p $x1 $bottom $x2 $top

    # the kit's end contacts reach 2 um into each end of the leg
    set found [bands $uppers [expr {$x1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y + $half - 1.9}] 1.7]
    set found [dict merge $found [bands $lowers [expr {$x1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y - $half + 0.2}] 1.7]]
    set inner [expr {$width / 2.0 - 0.08}]

    set index 0
    foreach letter [split $pattern ""] {
        lassign [dict get $legs $letter] type l upper lower
        set cx [expr {$x + ($index - ($count - 1) / 2.0) * $step}]
        place $name$index sky130_fd_pr__res_high_po_$type $params $cx $y
        incr index
        if {$upper eq ""} {
            rect m1 [expr {$cx - $inner}] [expr {$y + $half - 1.9}] [expr {$cx + $inner}] $top
            rect m1 [expr {$cx - $inner}] [expr {$y - $half + 1.9}] [expr {$cx + $inner}] $bottom
            continue
        }
        foreach net [list $upper $lower] {
            lassign [dict get $found $net] - b - t
            rect via1 [expr {$cx - $inner}] $b [expr {$cx + $inner}] $t
        }
    }
    dict set found ring [list $x1 $bottom $x2 $top]
}

# order of two resistors of n legs each about their common centre
proc interleave {n} {
    if {$n == 1} { return AB }
    if {$n % 2} { error "no common centroid order for $n legs" }
    string repeat ABBA [expr {$n / 2}]
}

# capacitor array

# The kit's unit has its top plate on metal4 from -(w/2 + 0.53) to w/2 - 0.93 and brings the bottom
# plate up to a metal4 strip at w/2 + 0.43 to w/2 + 0.91. Top plates are joined across each row gap
# and by a metal4 bar, in the first row gap or under a single row; one metal3 plate joins the bottom
# plates. flip -1 mirrors the array about x, and the strips of the last column face the core.
proc cap_array {name x top size {flip 1}} {
    lassign $size w l count cols
    set rows [expr {$count / $cols}]
    set dx [expr {$w + 2.86}]
    set dy [expr {$l + 2.4}]
    set width [expr {$cols * $dx - 1.0}]
    set bottom [expr {$top - $rows * $dy + 2.0}]
    rect m3 [expr {$x - $width / 2.0}] $bottom [expr {$x + $width / 2.0}] $top
    set bar [expr {$rows > 1 ? $top - $dy + 1.0 : $bottom - 1.0}]
    rect m4 [expr {$x - $width / 2.0}] [expr {$bar - 0.5}] [expr {$x + $width / 2.0}] [expr {$bar + 0.5}]

    set strips {}
    for {set column 0} {$column < $cols} {incr column} {
        set cx [expr {$x + $flip * (($column + 0.5) * $dx - 0.5 - $width / 2.0)}]
        set plate_x1 [expr {$cx - $flip * ($w / 2.0 + 0.03)}]
        set plate_x2 [expr {$cx + $flip * ($w / 2.0 - 1.43)}]
        for {set row 0} {$row < $rows} {incr row} {
            set cy [expr {$top - ($row + 0.5) * $dy + 1.0}]
            place $name$column$row sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] $cx $cy [expr {$flip < 0 ? "h" : 0}]
            if {$column == $cols - 1} {
                lappend strips [list [expr {$cx + $flip * ($w / 2.0 + 0.43)}] [expr {$cy - $l / 2.0}] \
                    [expr {$cx + $flip * ($w / 2.0 + 0.91)}] [expr {$cy + $l / 2.0}]]
            }
            if {$row < $rows - 1} {
                rect m4 $plate_x1 [expr {$cy - $l / 2.0 + 0.5}] $plate_x2 [expr {$cy - $dy + $l / 2.0 - 0.5}]
            } elseif {$rows == 1} {
                rect m4 $plate_x1 [expr {$cy - $l / 2.0 + 0.5}] $plate_x2 $bar
            }
        }
    }
    dict create strips $strips bar [list [expr {$x - $width / 2.0}] [expr {$bar - 0.5}] [expr {$x + $width / 2.0}] [expr {$bar + 0.5}]] \
        box [list [expr {$x - $width / 2.0}] [expr {min($bottom, $bar - 0.5)}] [expr {$x + $width / 2.0}] $top]
}

# tracks

# Metal2 bands and metal4 stubs reach vertical metal3 tracks beside the centre column. A band runs
# out to both sides and a track spans its mirror's reach too, so the p and n nets are loaded alike.
proc band_to {x band} {
    global reach
    lassign $band x1 y1 x2 y2
    set far [expr {abs($x) + 0.6}]
    rect m2 [expr {min($x1, -$far)}] $y1 [expr {max($x2, $far)}] $y2
    rect via2 [expr {$x - 0.2}] [expr {$y1 + 0.05}] [expr {$x + 0.2}] [expr {$y2 - 0.05}]
    lappend reach($x) $y1 $y2
}

proc stub_to {x y from} {
    global reach
    rect m4 $from [expr {$y - 0.5}] [expr {$x + ($x > $from ? 0.6 : -0.6)}] [expr {$y + 0.5}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    lappend reach($x) [expr {$y - 0.5}] [expr {$y + 0.5}]
}

proc tracks {} {
    global reach
    foreach x [array names reach] {
        set ys $reach($x)
        if {[info exists reach([expr {-$x}])]} { lappend ys {*}$reach([expr {-$x}]) }
        set ys [lsort -real $ys]
        rect m3 [expr {$x - 0.5}] [expr {[lindex $ys 0] - 0.5}] [expr {$x + 0.5}] [expr {[lindex $ys end] + 0.5}]
    }
}

# one side of the core, s -1 for the p side on the left and 1 for the n side: its tracks, from the
# centre out vdd, lo_tail, drain, LO drain, source, LO gate, and its coupling capacitors beyond them
proc side {s gate lo_drain source drain} {
    global termination lo_load lo_pair drain_load pair lo_sink first pitch size gap
    lassign [lmap k {0 1 2 3 4 5} {expr {$s * ($first + $k * $pitch)}}] vdd_x tail_x drain_x lo_drain_x source_x gate_x
    band_to $vdd_x [dict get $lo_load vdd]
    band_to $vdd_x [dict get $drain_load vdd]
    band_to $tail_x [dict get $lo_pair bands lo_tail]
    band_to $tail_x [dict get $lo_sink bands lo_tail]
    band_to $drain_x [dict get $drain_load $drain]
    band_to $drain_x [dict get $pair bands $drain]
    band_to $lo_drain_x [dict get $lo_load $lo_drain]
    band_to $lo_drain_x [dict get $lo_pair bands $lo_drain]
    band_to $source_x [dict get $pair bands $source]
    band_to $gate_x [dict get $termination $gate]
    band_to $gate_x [dict get $lo_pair above $gate]

    # C_ac above C_lo
    set number [expr {$s < 0 ? 1 : 2}]
    set top 0
    foreach name {c_ac c_lo} {
        lassign $size($name) w - - cols
        set x [expr {$s * (abs($gate_x) + 2.0 + ($cols * ($w + 2.86) - 1.0) / 2.0)}]
        set array($name) [cap_array [string map {_ {}} $name]$number $x $top $size($name) [expr {-$s}]]
        set top [expr {[lindex [dict get $array($name) box] 1] - $gap}]
    }
    if {$top < [lindex [dict get $lo_sink ring] 3]} { error "the coupling capacitors reach the LO tail row" }

    lassign [lindex [dict get $array(c_ac) strips] end] x1 y1 x2 y2
    stub_to $gate_x [expr {($y1 + $y2) / 2.0}] [expr {($x1 + $x2) / 2.0}]
    lassign [lindex [dict get $array(c_lo) strips] end] x1 y1 x2 y2
    stub_to $source_x [expr {($y1 + $y2) / 2.0}] [expr {($x1 + $x2) / 2.0}]
    lassign [dict get $array(c_lo) bar] x1 y1 x2 y2
    stub_to $lo_drain_x [expr {($y1 + $y2) / 2.0}] [expr {$s < 0 ? $x2 : $x1}]

    lassign [dict get $array(c_ac) bar] x1 y1 x2 y2
    pin [expr {$s < 0 ? "lo_p" : "lo_n"}] metal4 [expr {$s < 0 ? $x1 + 1.0 : $x2 - 1.0}] [expr {($y1 + $y2) / 2.0}]
    lassign [dict get $pair bands $source] x1 y1 x2 y2
    pin $source metal2 [expr {$s < 0 ? $x1 + 0.3 : $x2 - 0.3}] [expr {($y1 + $y2) / 2.0}]
    pin $drain metal3 $drain_x [middle [dict get $pair bands $drain]]
    return $drain_x
}

# start

# Magic would read a stale cell back from disk, so make layout clears build/layout first.
file mkdir build/layout
cd build/layout
units internal
drc off
set cells {}
load rf_core
cellname delete (UNNAMED)

set pair_unit [fet $size(pair) 2]
set pair_dummy [fet $size(pair) 2 2]
set lo_unit [fet $size(lo_pair) 2]
set lo_dummy [fet $size(lo_pair) 2 2]
set core_unit [fet $size(core_tail) [lindex $size(core_tail) 3]]
set core_units [string repeat T [expr {[lindex $size(core_tail) 3] / 2}]]
set lo_tail_unit [fet $size(lo_tail) [lindex $size(lo_tail) 3]]
set lo_tail_units [string repeat T [expr {[lindex $size(lo_tail) 3] / 2}]]
set diode [fet $size(mirror) 1]

# centre column, top down
set bias_cap [cap_array cb 0 0 $size(c_bias)]

set y [expr {[lindex [box_of $bias_cap] 1] - $gap}]
lassign $size(r_term) type l legs
set termination [res_row rt 0 $y [string repeat A $legs][string repeat B $legs] \
    [dict create A [list $type $l v_cm_lo gp] B [list $type $l v_cm_lo gn]]]

set y [expr {[lindex [box_of $termination] 1] - $gap}]
lassign $size(r_load) type l legs
set lo_load [res_row rl 0 $y x[interleave $legs]x \
    [dict create A [list $type $l vdd lo_dn] B [list $type $l vdd lo_dp] x [list $type $l]]]

set y [expr {[lindex [box_of $lo_load] 1] - $gap}]
set lo_pair [fet_row m34 0 $y xABBAx [dict create A [list $lo_unit gp lo_dn lo_tail] \
    B [list $lo_unit gn lo_dp lo_tail] x [list $lo_dummy]] {lo_dn lo_tail lo_dp}]

set y [expr {[lindex [box_of $lo_pair] 1] - $gap}]
lassign $size(r_drain) type l legs
set drain_load [res_row rd 0 $y x[interleave $legs]x \
    [dict create A [list $type $l vdd d_p] B [list $type $l vdd d_n] x [list $type $l]]]

set y [expr {[lindex [box_of $drain_load] 1] - $gap}]
set filter [cap_array cd 0 $y $size(c_drain)]

set y [expr {[lindex [box_of $filter] 1] - $gap}]
set pair [fet_row m12 0 $y xABBAx [dict create A [list $pair_unit g d_p s_p] \
    B [list $pair_unit g d_n s_n] x [list $pair_dummy]] {d_p s_p s_n d_n}]

set y [expr {[lindex [box_of $pair] 1] - $gap}]
set lo_sink [fet_row mlt 0 $y ${lo_tail_units}D$lo_tail_units \
    [dict create T [list $lo_tail_unit i_lo lo_tail vss] D [list $diode i_lo i_lo vss]] {vss lo_tail i_lo}]

set y [expr {[lindex [box_of $lo_sink] 1] - $gap}]
set core_sink [fet_row mct 0 $y ${core_units}D$core_units \
    [dict create T [list $core_unit i_core tail vss] D [list $diode i_core i_core vss]] {vss tail i_core}]

# rings joined down the axis
foreach {upper lower} [list $termination $lo_load $lo_load $lo_pair $lo_pair $drain_load \
        $drain_load $pair $pair $lo_sink $lo_sink $core_sink] {
    rect m1 -1.0 [lindex [box_of $lower] 3] 1.0 [lindex [box_of $upper] 1]
}

# C_b to v_cm_lo and the ring below
lassign [dict get $bias_cap bar] - bar_bottom - bar_top
set y [middle [dict get $termination v_cm_lo]]
stack 2 4 0 $y
rect m4 -0.5 $y 0.5 $bar_top
set ring_top [lindex [box_of $termination] 3]
set y [expr {($ring_top + $bar_bottom) / 2.0}]
foreach x {-8 8} {
    rect m3 [expr {$x - 0.5}] [expr {$bar_top + 1.0}] [expr {$x + 0.5}] $y
    stack 1 3 $x $y
    rect m1 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $ring_top
}
pin v_cm_lo metal4 0 [middle [dict get $bias_cap bar]]

# sides
set first 0
foreach part [list $bias_cap $termination $lo_load $lo_pair $drain_load $filter $pair] {
    set first [expr {max($first, [lindex [box_of $part] 2] + 3.0)}]
}
set left [side -1 gp lo_dn s_p d_p]
set right [side 1 gn lo_dp s_n d_n]
pin vdd metal3 [expr {-$first}] [middle [dict get $lo_load vdd]]

# C_d: top plate to d_p, bottom plate to d_n
lassign [dict get $filter bar] x1 y1 x2 y2
stub_to $left [expr {($y1 + $y2) / 2.0}] $x1
lassign [lindex [dict get $filter strips] end] x1 y1 x2 y2
stub_to $right [expr {($y1 + $y2) / 2.0}] [expr {($x1 + $x2) / 2.0}]
tracks

# RF input row: C_t, C_m, then C_in on the axis under the gate riser, R_G and C_G
set rail [lindex [box_of $core_sink] 1]
set top [expr {$rail - $gap}]
lassign $size(c_match) w l count cols
set match_width [expr {$cols * ($w + 2.86) - 1.0}]
set match_height [expr {$count / $cols * ($l + 2.4) - 2.0}]
lassign $size(c_in) w l
set input_width [expr {$w + 1.86}]
set input_top [expr {$top - ($match_height - $l - 0.4) / 2.0}]
set input [cap_array cin 0 $input_top $size(c_in)]
set match_x [expr {-$input_width / 2.0 - 1.5 - $match_width / 2.0}]
set match [cap_array cm $match_x $top $size(c_match)]
lassign $size(c_tail) w
set tail_x [expr {$match_x - $match_width / 2.0 - 1.5 - ($w + 1.86) / 2.0}]
set tail_cap [cap_array ct $tail_x $top $size(c_tail)]

lassign [dict get $pair below g] - y1 - y2
rect via2 -0.2 [expr {$y1 + 0.05}] 0.2 [expr {$y2 - 0.05}]
rect m3 -0.5 $y2 0.5 $input_top

lassign [dict get $match bar] x1 y1 x2 y2
rect m4 $x2 $y1 [expr {-$input_width / 2.0 + 0.9}] $y2
pin rf_in metal4 [expr {$x1 + 1.0}] [expr {($y1 + $y2) / 2.0}]

lassign $size(r_gate) type l
set gate_x [expr {$input_width / 2.0 + 2.5}]
set gate [res_row rg $gate_x $input_top A [dict create A [list $type $l g g_bias]]]
set y [middle [dict get $gate g]]
stack 2 4 $gate_x $y
rect m4 [lindex [dict get $input strips] 0 0] [expr {$y - 0.5}] [expr {$gate_x + 0.3}] [expr {$y + 0.5}]
lassign $size(c_gate) w
set gate_cap_x [expr {[lindex [box_of $gate] 2] + 2.0 + ($w + 1.86) / 2.0}]
set gate_cap [cap_array cg $gate_cap_x $input_top $size(c_gate)]
set y [middle [dict get $gate g_bias]]
stack 2 4 $gate_x $y
rect m4 [expr {$gate_x - 0.3}] [expr {$y - 0.5}] [expr {$gate_cap_x - $w / 2.0}] [expr {$y + 0.5}]
pin g_bias metal4 [expr {$gate_x + 2.0}] $y

# core tail to C_t
lassign [dict get $core_sink bands tail] x1 y1 x2 y2
set x [expr {$tail_x - 1.0}]
rect m2 $x $y1 $x1 $y2
set y [expr {($y1 + $y2) / 2.0}]
stack 2 4 $x $y
rect m4 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$top - 1.0}]
pin tail metal4 $x [expr {$rail + 0.5}]
pin i_core metal2 [expr {$x1 + 1.0}] [middle [dict get $core_sink above i_core]]
pin i_lo metal2 [expr {[lindex [dict get $lo_sink above i_lo] 0] + 1.0}] [middle [dict get $lo_sink above i_lo]]

# vss rail along the core tail ring to C_t, C_m, C_G and the ring of R_G
set ends {}
foreach {part x} [list $tail_cap [expr {$tail_x + 2.0}] $match $match_x $gate_cap $gate_cap_x] {
    rect m3 [expr {$x - 0.5}] [lindex [box_of $part] 3] [expr {$x + 0.5}] $rail
    stack 1 3 $x $rail
    lappend ends $x
}
rect m1 [expr {[lindex $ends 0] - 0.3}] [expr {$rail - 0.3}] [expr {[lindex $ends end] + 0.3}] [expr {$rail + 0.145}]
rect m1 [expr {$gate_x - 1.0}] [lindex [box_of $gate] 3] [expr {$gate_x + 1.0}] $rail
pin vss metal1 [expr {[lindex $ends 0] + 1.0}] $rail

# write
select top cell
writeall force
gds write rf_core.gds
quit -noprompt
