# sizes as in xschem/if_ota.sch and spice/if_feedback.spice
# transistor: W, L, fingers; resistor: kit width, l; capacitor: w, l
array set size {
    input_pair  {40 0.25 8}
    cmfb_pair   {20 0.5 4}
    load        {7 0.35 1}
    cmfb_load   {36 0.5 6}
    cmfb_diode  {24 0.5 4}
    driver      {120 0.35 24}
    diode       {24 0.5 4}
    input_tail  {192 0.5 32}
    cmfb_tail   {96 0.5 16}
    sink        {480 0.5 80}
    r_in        {2p85 4.88}
    r_f         {2p85 13.93}
    r_null      {2p85 4.78}
    r_gate      {0p35 38.59}
    r_sense     {0p35 23.9}
    c_miller    {24 24}
    c_f         {11 11}
    c_gate      {7 7}
    c_sense     {7 7}
}

set gap 2.0
set pitch 2.0

source [file join [file dirname [info script]] draw.tcl]

# kit devices

# one unit of a transistor of total W, L and nf, with the given fingers
proc fet {size fingers} {
    lassign $size w l nf
    if {$nf % $fingers} { error "$nf fingers do not split into units of $fingers" }
    list w [expr {$w / double($nf)}] l $l nf $fingers guard 0
}

# guard rings and bands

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

# Units of one device type stand side by side in one ring, each on its own diffusion, the right half
# mirrored. A unit is {params gate drain source}; one without nets is a dummy tied to the ring.
# nets are the source and drain bands over the fingers from the bottom up. The gate buses run
# above the row, and at short L below it too in the same order, joined on metal3 beyond the ring.
# An nfet row has a p+ ring on vss, a pfet row an n+ ring on vdd, and the supply band joins it.
proc fet_row {name type x top pattern units nets} {
    set kind [expr {[string match *pfet* $type] ? "n" : "p"}]
    set supply [expr {$kind eq "n" ? "vdd" : "vss"}]
    set gates {}
    set total 0
    foreach letter [split $pattern ""] {
        lassign [dict get $units $letter] params gate
        set total [expr {$total + [lindex [gen $type $params] 1] + 1.5}]
        if {$gate ne "" && $gate ni $gates} { lappend gates $gate }
    }
    # Only a row under 0.26 um of L needs its lower gate buses: the kit puts a pad at both ends of
    # every finger at longer L, so the upper strap alone holds each gate, with less wire on it. The
    # lower strap stays, 0.3 um further from the ring than a bus would be, for metal1's spacing to
    # the wide ties of the dummies.
    set both [expr {[dict get $params l] < 0.26}]
    set half [expr {[dict get $params w] / 2.0}]
    set buses [expr {0.8 * [llength $gates]}]
    set y [expr {$top - $half - 0.8 - $buses}]
    set x1 [expr {$x - $total / 2.0 - 0.3}]
    set x2 [expr {$x + $total / 2.0 + 0.3}]
    set bottom [expr {$y - $half - ($both ? 0.8 + $buses : 1.1)}]
    guard_ring $kind $x1 $bottom $x2 $top

    set found [bands $nets [expr {$x1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y - $half + 0.15}] [expr {2 * $half - 0.3}]]
    set spread [expr {$both ? 0.5 + 0.9 * [llength $gates] : 0.5}]
    set above [bands $gates [expr {$x1 - $spread}] [expr {$x2 + $spread}] [expr {$y + $half + 0.6}] [expr {$buses - 0.3}]]
    set below {}
    if {$both} {
        set below [bands $gates [expr {$x1 - $spread}] [expr {$x2 + $spread}] [expr {$y - $half - 0.3 - $buses}] [expr {$buses - 0.3}]]
    }
    foreach net [expr {$both ? $gates : {}}] {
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
    if {[dict exists $found $supply]} {
        lassign [dict get $found $supply] - b - t
        rect via1 [expr {$x1 - 0.13}] $b [expr {$x1 + 0.13}] $t
        rect via1 [expr {$x2 - 0.13}] $b [expr {$x2 + 0.13}] $t
    }

    set active {}
    foreach letter [split $pattern ""] { lappend active [expr {[lindex [dict get $units $letter] 1] ne ""}] }

    set left [expr {$x - $total / 2.0}]
    set index 0
    foreach letter [split $pattern ""] {
        lassign [dict get $units $letter] params gate drain source
        set width [lindex [gen $type $params] 1]
        set cx [expr {$left + 0.75 + $width / 2.0}]
        set left [expr {$left + $width + 1.5}]
        set side [expr {$cx < $x ? -1 : 1}]
        set edge [expr {$side * $width / 2.0}]
        place $name$index $type $params $cx $y [expr {$side < 0 ? 0 : "h"}]
        set outside [lrange $active {*}[expr {$side < 0 ? [list 0 $index-1] : [list $index+1 end]}]]
        incr index

        if {$gate eq ""} {
            rect m1 [expr {$side < 0 ? $x1 : $x2}] [expr {$y - $half - 0.39}] [expr {$cx - $edge}] [expr {$y + $half + 0.39}]
            continue
        }

        # The kit's strips are 0.145 in from the diffusion ends, its gate pads 0.16 to 0.39
        # beyond it; a pfet's cell includes its n-well, and its pads lie 0.045 further out. Sources and drains alternate
        # from the outer end. With an odd finger count that end is a source on every other unit,
        # so neighbours face each other drain to drain or source to source.
        set nf [dict get $params nf]
        set inset [expr {$kind eq "n" ? 0.325 : 0.145}]
        set pad [expr {$kind eq "n" ? 0.205 : 0.16}]
        set step [expr {($width - 2 * $inset) / $nf}]
        set first [expr {$cx - $width / 2.0 + $inset}]
        set parity [expr {$nf % 2 ? [tcl::mathop::+ {*}$outside] : 0}]
        for {set k 0} {$k <= $nf} {incr k} {
            lassign [dict get $found [expr {(($side < 0 ? $k : $nf - $k) + $parity) % 2 ? $drain : $source}]] - b - t
            set strip [expr {$first + $k * $step}]
            rect m1 [expr {$strip - 0.13}] [expr {$b - 0.05}] [expr {$strip + 0.13}] [expr {$t + 0.05}]
            rect via1 [expr {$strip - 0.13}] $b [expr {$strip + 0.13}] $t
        }

        # gate pads alternate between the ends at L under 0.26 um, so each strap has its own bus
        set from [expr {min($first + 0.5 * $step - 0.145, $cx - 0.25)}]
        set to [expr {max($first + ($nf - 0.5) * $step + 0.145, $cx + 0.25)}]
        rect m1 $from [expr {$y + $half + $pad}] $to [expr {$y + $half + $pad + 0.23}]
        rect m1 $from [expr {$y - $half - $pad}] $to [expr {$y - $half - $pad - 0.23}]
        lassign [dict get $above $gate] - b - t
        rect m1 [expr {$cx - 0.2}] [expr {$y + $half + $pad}] [expr {$cx + 0.2}] $t
        rect via1 [expr {$cx - 0.15}] [expr {$b + 0.05}] [expr {$cx + 0.15}] [expr {$t - 0.05}]
        if {!$both} continue
        lassign [dict get $below $gate] - b - t
        rect m1 [expr {$cx - 0.2}] [expr {$y - $half - $pad}] [expr {$cx + 0.2}] $b
        rect via1 [expr {$cx - 0.15}] [expr {$b + 0.05}] [expr {$cx + 0.15}] [expr {$t - 0.05}]
    }
    dict create bands $found above $above below $below ring [list $x1 $bottom $x2 $top] \
        reach [expr {$x2 + $spread}]
}

# resistor row

# Legs of one kit width stand side by side in one ring. A leg is {l top bottom hang}, its length and
# the nets of its two ends; one without nets is a dummy with both ends on the ring. A leg shorter
# than the longest stands on the ring's bottom, or hangs from its top with hang set, and its other
# end makes a band level of its own. A level holds the bands of two nets at most.
proc res_row {name x top type pattern legs} {
    set device sky130_fd_pr__res_high_po_$type
    set tallest 0
    foreach letter [split $pattern ""] {
        lassign [dict get $legs $letter] l
        lassign [gen $device [list l $l guard 0]] - width height
        set tallest [expr {max($tallest, $height)}]
    }
    set count [string length $pattern]
    set step [expr {$width + 1.2}]
    set bottom [expr {$top - $tallest - 1.6}]
    set x1 [expr {$x - $count * $step / 2.0 - 0.4}]
    set x2 [expr {$x + $count * $step / 2.0 + 0.4}]
    guard_ring p $x1 $bottom $x2 $top

    # the kit's end contacts reach 2 um into each end of the leg; the nets of each level in order
    set levels {}
    foreach letter [split $pattern ""] {
        lassign [dict get $legs $letter] l upper lower hang
        if {$upper eq ""} continue
        set height [lindex [gen $device [list l $l guard 0]] 2]
        set low [expr {$hang ne "" ? $top - 0.8 - $height : $bottom + 0.8}]
        foreach net [list $upper $lower] level [list [expr {$low + $height - 1.9}] [expr {$low + 0.2}]] {
            set key [format %.3f $level]
            if {![dict exists $levels $key] || $net ni [dict get $levels $key]} { dict lappend levels $key $net }
        }
    }
    set found {}
    dict for {level nets} $levels {
        if {[llength $nets] > 2} { error "$name: nets $nets share one band level" }
        set found [dict merge $found [bands $nets [expr {$x1 - 0.5}] [expr {$x2 + 0.5}] $level 1.7]]
    }

    # a narrow leg's contact is narrower than a via, so each via has its own metal1 pad
    set inner [expr {max($width / 2.0 - 0.08, 0.13)}]
    set index 0
    foreach letter [split $pattern ""] {
        lassign [dict get $legs $letter] l upper lower hang
        set params [list l $l guard 0]
        set height [lindex [gen $device $params] 2]
        set cx [expr {$x + ($index - ($count - 1) / 2.0) * $step}]
        set cy [expr {$hang ne "" ? $top - 0.8 - $height / 2.0 : $bottom + 0.8 + $height / 2.0}]
        place $name$index $device $params $cx $cy
        incr index
        if {$upper eq ""} {
            rect m1 [expr {$cx - $inner}] [expr {$cy + $height / 2.0 - 1.9}] [expr {$cx + $inner}] $top
            rect m1 [expr {$cx - $inner}] [expr {$cy - $height / 2.0 + 1.9}] [expr {$cx + $inner}] $bottom
            continue
        }
        foreach net [list $upper $lower] end [list 1 -1] {
            lassign [dict get $found $net] - b - t
            if {abs(($b + $t) / 2.0 - $cy - $end * ($height / 2.0 - 1.05)) > 1.0} {
                error "$name: band $net misses the end of leg $letter"
            }
            rect m1 [expr {$cx - $inner}] [expr {$b - 0.05}] [expr {$cx + $inner}] [expr {$t + 0.05}]
            rect via1 [expr {$cx - $inner}] $b [expr {$cx + $inner}] $t
        }
    }
    dict create bands $found ring [list $x1 $bottom $x2 $top] reach [expr {$x2 + 0.5}]
}

# capacitor

# The kit's unit has its top plate on metal4 from -(w/2 + 0.53) to w/2 - 0.93 and brings the bottom
# plate up to a metal4 strip at w/2 + 0.43 to w/2 + 0.91. A metal4 bar under the unit joins its top
# plate, and a metal3 plate lies under it. flip -1 mirrors the unit about x, so that the strip faces
# the centre from either side.
proc cap {name x top size flip} {
    lassign $size w l
    set width [expr {$w + 1.86}]
    set bottom [expr {$top - $l - 0.4}]
    set cy [expr {$top - $l / 2.0 - 0.2}]
    set bar [expr {$bottom - 1.0}]
    rect m3 [expr {$x - $width / 2.0}] $bottom [expr {$x + $width / 2.0}] $top
    rect m4 [expr {$x - $width / 2.0}] [expr {$bar - 0.5}] [expr {$x + $width / 2.0}] [expr {$bar + 0.5}]
    place $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] $x $cy [expr {$flip < 0 ? "h" : 0}]
    rect m4 [expr {$x - $flip * ($w / 2.0 + 0.03)}] [expr {$cy - $l / 2.0 + 0.5}] [expr {$x + $flip * ($w / 2.0 - 1.43)}] $bar
    set inner [expr {$flip > 0 ? $x + $width / 2.0 : $x - $width / 2.0}]
    dict create strip [list [expr {$x + $flip * ($w / 2.0 + 0.67)}] $cy] bar [list $inner $bar] \
        box [list [expr {$x - $width / 2.0}] [expr {$bar - 0.5}] [expr {$x + $width / 2.0}] $top]
}

# tracks

# Metal2 bands and metal4 stubs reach vertical metal3 tracks: one over the rows on the axis or beside
# it for each net of both halves, and one on each side of the rows for each half's own nets. A band
# runs out to its own track only, and a side track spans its mirror's reach too, so the p and n nets
# are loaded alike.
proc band_to {x band} {
    global reach
    lassign $band x1 y1 x2 y2
    rect m2 [expr {min($x1, $x - 0.6)}] $y1 [expr {max($x2, $x + 0.6)}] $y2
    rect via2 [expr {$x - 0.2}] [expr {$y1 + 0.05}] [expr {$x + 0.2}] [expr {$y2 - 0.05}]
    lappend reach($x) $y1 $y2
}

proc stub_to {x point} {
    global reach
    lassign $point from y
    rect m4 $from [expr {$y - 0.5}] [expr {$x + ($x > $from ? 0.6 : -0.6)}] [expr {$y + 0.5}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    lappend reach($x) [expr {$y - 0.5}] [expr {$y + 0.5}]
}

proc tracks {first} {
    global reach
    foreach x [array names reach] {
        set ys $reach($x)
        if {abs($x) >= $first && [info exists reach([expr {-$x}])]} { lappend ys {*}$reach([expr {-$x}]) }
        set ys [lsort -real $ys]
        rect m3 [expr {$x - 0.5}] [expr {[lindex $ys 0] - 0.5}] [expr {$x + 0.5}] [expr {[lindex $ys end] + 0.5}]
    }
}

# start

# Magic would read a stale cell back from disk, so make layout clears build/layout first.
file mkdir build/layout
cd build/layout
units internal
drc off
set cells {}
load if_amp
cellname delete (UNNAMED)

set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt

# centre column, top down: the pfet rows share one n-well, the rest one p+ chain on vss. Each row
# sits next to the rows and capacitors that it shares nets with, so that the tracks of the CMFB,
# the first stage's common mode and the input stay short.
proc below {row} {
    global gap
    expr {[lindex [box_of $row] 1] - $gap}
}

set rows {}
lappend rows [set drivers [fet_row m2 $pfet_lvt 0 0 xABBAABBAx [dict create \
    A [list [fet $size(driver) 6] o1_p out_p vdd] B [list [fet $size(driver) 6] o1_n out_n vdd] \
    x [list [fet $size(driver) 2]]] {out_p vdd out_n}]]

# two dummies a side keep the gate risers clear of the tracks over the rows
lappend rows [set loads [fet_row ml $pfet_lvt 0 [below $drivers] xxABxx [dict create \
    A [list [fet $size(load) 1] g1 o1_p vdd] B [list [fet $size(load) 1] g1 o1_n vdd] \
    x [list [fet $size(load) 1]]] {o1_p vdd o1_n}]]

lappend rows [set cmfb_loads [fet_row mc $pfet 0 [below $loads] xABCDDCBAx [dict create \
    A [list [fet $size(cmfb_load) 3] cmfb o1_p vdd] B [list [fet $size(cmfb_load) 3] cmfb o1_n vdd] \
    C [list [fet $size(cmfb_diode) 2] cmfb cmfb vdd] D [list [fet $size(cmfb_diode) 2] cref cref vdd] \
    x [list [fet $size(cmfb_diode) 2]]] {o1_p cmfb vdd cref o1_n}]]
set well_bottom [lindex [box_of $cmfb_loads] 1]

lappend rows [set input [fet_row m1 $nfet_lvt 0 [below $cmfb_loads] xABBAx [dict create \
    A [list [fet $size(input_pair) 4] x_p o1_p tail] B [list [fet $size(input_pair) 4] x_n o1_n tail] \
    x [list [fet $size(input_pair) 2]]] {o1_p tail o1_n}]]

lappend rows [set cmfb_pair [fet_row mca $nfet_lvt 0 [below $input] xABBAx [dict create \
    A [list [fet $size(cmfb_pair) 2] sense cmfb tailc] B [list [fet $size(cmfb_pair) 2] v_cm cref tailc] \
    x [list [fet $size(cmfb_pair) 2]]] {cmfb tailc cref}]]

# R_G and R_S share one ring, their g1 and sense ends up towards the CMFB pair and R_S hanging
# from the ring's top
lassign $size(r_gate) type l_gate
lassign $size(r_sense) - l_sense
lappend rows [set resistor(r_gs) [res_row rgs 0 [below $cmfb_pair] $type xGSTHx [dict create \
    G [list $l_gate g1 o1_p] H [list $l_gate g1 o1_n] S [list $l_sense sense out_p hang] T [list $l_sense sense out_n hang] \
    x [list $l_gate]]]]

foreach {name upper_p lower_p upper_n lower_n} {
    r_null z_p out_p z_n out_n
    r_f fb_n x_p fb_p x_n
    r_in d_p x_p d_n x_n
} {
    lassign $size($name) type l
    lappend rows [set resistor($name) [res_row [string map {_ {}} $name] 0 [below [lindex $rows end]] $type xABx \
        [dict create A [list $l $upper_p $lower_p] B [list $l $upper_n $lower_n] x [list $l]]]]
}

lappend rows [set tails [fet_row mt $nfet 0 [below $resistor(r_in)] xTCDCTx [dict create \
    T [list [fet $size(input_tail) 16] i_ota tail vss] C [list [fet $size(cmfb_tail) 8] i_ota tailc vss] \
    D [list [fet $size(diode) 4] i_ota i_ota vss] x [list [fet $size(diode) 2]]] {vss tail tailc i_ota}]]

foreach row {0 1} {
    lappend rows [fet_row ms$row $nfet 0 [below [lindex $rows end]] xABBAABBAx [dict create \
        A [list [fet $size(sink) 10] i_ota out_p vss] B [list [fet $size(sink) 10] i_ota out_n vss] \
        x [list [fet $size(sink) 2]]] {vss out_p out_n}]
}

# one n-well over the pfet rows, and the rings joined down the axis, vdd above the well's edge
set width 0
foreach row [lrange $rows 0 2] { set width [expr {max($width, [lindex [box_of $row] 2])}] }
rect nwell [expr {-$width - 0.6}] [expr {$well_bottom - 0.6}] [expr {$width + 0.6}] 0.6
foreach upper [lrange $rows 0 end-1] lower [lrange $rows 1 end] {
    if {$upper eq $cmfb_loads} continue
    rect m1 -1.0 [lindex [box_of $lower] 3] 1.0 [lindex [box_of $upper] 1]
}

# tracks over the rows for the nets of both halves, sense on the axis; beside the rows, from the
# centre out, each half's own
set track {sense 0 g1 -2 cmfb 2 cref -4 tailc 4 tail -6 i_ota 6}
set first 0
foreach row $rows { set first [expr {max($first, [dict get $row reach] + 1.5)}] }
set own {out o1 x z fb}
foreach net $own {
    dict set track $net [expr {$first + [lsearch $own $net] * $pitch}]
}

# the track of a net on a side, s -1 for the p side on the left and 1 for the n side
proc track_of {net s} {
    global track
    if {[dict exists $track $net]} { return [dict get $track $net] }
    regexp {^(.*)_([pn])$} $net - stem half
    if {$stem eq "fb"} { set half [expr {$half eq "p" ? "n" : "p"}] }
    if {($half eq "p") != ($s < 0)} { error "$net has no track on side $s" }
    expr {$s * [dict get $track $stem]}
}

proc side_of {net} {
    if {[regexp {^(.*)_([pn])$} $net - stem half]} {
        return [expr {($half eq "p") == ($stem ne "fb") ? -1 : 1}]
    }
    return 0
}

# the bands and upper gate buses of every net with a track
foreach row $rows {
    foreach group {bands above} {
        if {![dict exists $row $group]} continue
        dict for {net band} [dict get $row $group] {
            if {$net in {vdd vss d_p d_n v_cm}} continue
            band_to [track_of $net [side_of $net]] $band
        }
    }
}

# capacitors beyond the tracks, each beside the resistors it works with
set outer [expr {$first + ([llength $own] - 1) * $pitch + 0.5 + $gap}]
foreach s {-1 1} half {p n} other {n p} {
    set top 0
    foreach {name row top_net bottom_net} [list \
            c_gate r_gs o1_$half g1  c_sense r_gs out_$half sense \
            c_miller r_null o1_$half z_$half  c_f r_f fb_$other x_$half] {
        lassign $size($name) w
        set x [expr {$s * ($outer + ($w + 1.86) / 2.0)}]
        set top [expr {min($top, [lindex [box_of $resistor($row)] 3])}]
        set unit [cap [string map {_ {}} $name]$half $x $top $size($name) [expr {-$s}]]
        stub_to [track_of $top_net $s] [dict get $unit bar]
        stub_to [track_of $bottom_net $s] [dict get $unit strip]
        set top [expr {[lindex [dict get $unit box] 1] - $gap}]
    }
}
tracks $first

# ports
set ring [box_of $drivers]
pin vdd metal1 [lindex $ring 0] [middle $ring]
set ring [box_of [lindex $rows end]]
pin vss metal1 [lindex $ring 0] [middle $ring]
foreach net {d_p d_n} x [list [expr {[lindex [box_of $resistor(r_in)] 0] - 0.2}] [expr {[lindex [box_of $resistor(r_in)] 2] + 0.2}]] {
    pin $net metal2 $x [middle [dict get $resistor(r_in) bands $net]]
}
pin v_cm metal2 [expr {[lindex [box_of $cmfb_pair] 2] + 0.3}] [middle [dict get $cmfb_pair above v_cm]]
foreach net {out_p out_n fb_p fb_n i_ota cmfb} {
    set x [track_of $net [side_of $net]]
    pin $net metal3 $x [expr {([lindex $reach($x) 0] + [lindex $reach($x) 1]) / 2.0}]
}

# write
select top cell
writeall force
gds write if_amp.gds
quit -noprompt
