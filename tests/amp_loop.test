package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# status, standard output and standard error of the bench script with the given environment
proc bench {environment args} {
    global env
    set names {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}
    set saved [array get env SIGNOFF_*]
    foreach name $names {
        unset -nocomplain env($name)
    }
    dict for {name value} $environment {
        set env($name) $value
    }
    set status [catch {exec [info nameofexecutable] benches/amp_loop.tcl {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    foreach name $names {
        unset -nocomplain env($name)
    }
    dict for {name value} $saved {
        set env($name) $value
    }
    list $status $output
}

proc params {corner} {
    lassign [bench {} --params $corner] status output
    if {$status} { error $output }
    set values {}
    foreach line [split $output \n] {
        if {![regexp {^\.param (\w+)=(\S+)$} $line -> name value]} { error "not a .param line: $line" }
        dict set values $name $value
    }
    return $values
}

test params-1.1 {the tt values as the operating point run gave them} -body {
    params tt
} -result {i_pair 1.4839e-3 r_d 297.63 c_d 2.48e-12 i_ota 49.81e-6 v_cm_if 0.9}

test params-1.2 {each slow corner has its own R_D, pair current and bias current} -body {
    set cold [params ss_cold]
    set hot [params ss_hot]
    set typical [params tt]
    list [expr {[dict get $hot r_d] > 1.1 * [dict get $typical r_d]}] \
        [expr {[dict get $cold r_d] < [dict get $hot r_d]}] \
        [expr {[dict get $cold i_pair] < [dict get $hot i_pair]}] \
        [expr {[dict get $cold i_ota] < [dict get $typical i_ota]}] \
        [expr {[dict get $cold v_cm_if] == [dict get $hot v_cm_if]}]
} -result {1 1 1 1 1}

test params-1.3 {every corner of the amplifier's locked limits has values} -body {
    set stream [open signoff/if_amp.limits.toml]
    set text [read $stream]
    close $stream
    set corners {}
    set section ""
    foreach line [split $text \n] {
        regexp {^\[\[(\w+)\]\]} $line -> section
        if {$section eq "corner" && [regexp {^name = "(\w+)"$} $line -> corner]} { lappend corners $corner }
    }
    set missing {}
    foreach corner $corners {
        if {[catch {params $corner}]} { lappend missing $corner }
    }
    list [llength $corners] $missing
} -result {4 {}}

test refused-1.1 {a corner without values fails} -body {
    bench {} --params ff_cold
} -result {1 {amp_loop: no bench values for corner 'ff_cold'}}

test refused-1.2 {the bench without SIGNOFF_CORNER fails} -body {
    bench {SIGNOFF_DIR /nonexistent}
} -result {1 {amp_loop: SIGNOFF_CORNER is not set}}

test refused-1.3 {the bench at a corner without values fails before any run} -body {
    bench {SIGNOFF_CORNER ss_warm SIGNOFF_DIR /nonexistent}
} -result {1 {amp_loop: no bench values for corner 'ss_warm'}}

test refused-1.4 {an unknown option fails} -body {
    bench {} --corner tt
} -result {1 {amp_loop: usage: tclsh benches/amp_loop.tcl [--params CORNER]}}

cleanupTests
