# usage: tclsh scripts/sim.tcl BENCH CORNER

lassign $argv bench corner
if {$bench eq "" || $corner eq ""} {
    puts stderr "usage: sim.tcl BENCH CORNER"
    exit 2
}
cd [file normalize [file join [file dirname [info script]] ..]]
if {[catch {exec signoff sim signoff/mixer.toml $bench --corner $corner >@stdout 2>@stderr}]} {
    exit 1
}
