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
    set status [catch {exec [info nameofexecutable] benches/bias_ramp.tcl {*}$args 2>@1} output]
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
} -result {v_core 0.81197 v_lo 0.81197 v_ota 0.68758}

test params-1.2 {the diodes' V_GS is highest cold and slow and lowest fast and hot} -body {
    set cold [params ss_cold]
    set fast [params ff_hot]
    set typical [params tt]
    set order {}
    foreach name {v_core v_lo v_ota} {
        lappend order [expr {[dict get $cold $name] > [dict get $typical $name] && [dict get $typical $name] > [dict get $fast $name]}]
    }
    set order
} -result {1 1 1}

test params-1.3 {every corner of the bias cell's locked limits has values} -body {
    set stream [open signoff/bias.limits.toml]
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
} -result {1 {bias_ramp: no bench values for corner 'ff_cold'}}

test refused-1.2 {the bench without SIGNOFF_CORNER fails} -body {
    bench {SIGNOFF_DIR /nonexistent}
} -result {1 {bias_ramp: SIGNOFF_CORNER is not set}}

test refused-1.3 {the bench at a corner without values fails before any run} -body {
    bench {SIGNOFF_CORNER ss_warm SIGNOFF_DIR /nonexistent}
} -result {1 {bias_ramp: no bench values for corner 'ss_warm'}}

test refused-1.4 {an unknown option fails} -body {
    bench {} --corner tt
} -result {1 {bias_ramp: usage: tclsh benches/bias_ramp.tcl [--params CORNER]}}

cleanupTests
