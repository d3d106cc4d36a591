#!/usr/bin/env tclsh
# usage: tclsh scripts/netlist.tcl OUTDIR CELL...

set root [file normalize [file join [file dirname [info script]] ..]]
lassign $argv outdir
set cells [lrange $argv 1 end]
if {$outdir eq "" || [llength $cells] == 0} {
    puts stderr "usage: netlist.tcl OUTDIR CELL..."
    exit 2
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "netlist: PDK_ROOT is not set"
    exit 2
}
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
if {![file exists $rcfile]} {
    puts stderr "netlist: no xschemrc at $rcfile"
    exit 2
}

# xschem exits 1 without a netlist when HOME has no .xschem folder
if {[info exists env(HOME)] && $env(HOME) ne ""} {
    file mkdir [file join $env(HOME) .xschem]
}
file mkdir $outdir

foreach cell $cells {
    set source [file join $root xschem $cell.sch]
    set target [file join $outdir $cell.spice]
    if {![file exists $source]} {
        puts stderr "netlist: no schematic $source"
        exit 1
    }
    file delete -force $target
    if {[catch {exec xschem --rcfile $rcfile -n -s -q -x -o $outdir \
            --tcl {set undo_type memory} $source 2>@1} output]} {
        puts stderr "netlist: xschem failed on $cell\n$output"
        exit 1
    }
    if {![file exists $target] || ![regexp -line {^\*\*\.ends} [read [set f [open $target]]][close $f]]} {
        puts stderr "netlist: xschem wrote no complete netlist for $cell\n$output"
        exit 1
    }
    puts "netlist: $target"
}
