package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts merge_fingers.tcl]

proc merged {name} {
    global cases
    set stream [open [file join $cases $name]]
    set text [read $stream]
    close $stream
    fingers::merge $text
}

proc devices {text} {
    lsearch -all -inline -regexp [split $text \n] {^[XC]}
}

test merge_fingers-1.1 {three fingers, one turned, merge with their areas on the right sides} -body {
    devices [merged fingers_pair.spice]
} -result [list \
    {X0 out in tail vss sky130_fd_pr__nfet_01v8 ad=1.6 pd=12 as=0.9 ps=7 w=15 l=0.5 nf=3} \
    {C0 out vss 1.5f} \
    {X3 tail bias vss vss sky130_fd_pr__nfet_01v8 ad=1000 pd=2 as=1 ps=2 w=4 l=1 nf=1} \
    {X4 out vss sky130_fd_pr__res_high_po_2p85 l=4.78}]

test merge_fingers-1.2 {fingers that differ in gate, length, width, model, bulk or diffusion stay apart} -body {
    llength [devices [merged fingers_apart.spice]]
} -result 7

test merge_fingers-1.3 {continuation lines are joined before merging} -body {
    devices [merged fingers_continued.spice]
} -result {{X0 a b c d sky130_fd_pr__pfet_01v8 ad=4 pd=6 as=4 ps=6 w=4 l=0.35 nf=2}}

test merge_fingers-1.4 {the subcircuit lines pass through} -body {
    set lines [split [merged fingers_pair.spice] \n]
    list [lindex $lines 1] [lindex $lines end-1]
} -result {{.subckt pair vdd vss in out bias} .ends}

test merge_fingers-2.1 {a garbled width fails} -body {
    merged fingers_garbled.spice
} -returnCodes error -match glob -result {merge_fingers: w=5x is not a number*}

test merge_fingers-2.2 {a transistor with three nodes fails} -body {
    merged fingers_three_nodes.spice
} -returnCodes error -match glob -result {merge_fingers: a transistor without four nodes*}

test merge_fingers-2.3 {a transistor without a length fails} -body {
    merged fingers_no_length.spice
} -returnCodes error -match glob -result {merge_fingers: no l in*}

test merge_fingers-2.4 {a netlist without a subcircuit fails} -body {
    merged fingers_no_subckt.spice
} -returnCodes error -result {merge_fingers: no .subckt in the netlist}

test merge_fingers-2.5 {a missing netlist fails from the command line} -body {
    exec tclsh [file join $root scripts merge_fingers.tcl] [file join $cases fingers_none.spice] \
        [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] fingers_none_out.spice]
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
