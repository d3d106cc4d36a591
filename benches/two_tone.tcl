# usage: tclsh benches/two_tone.tcl              from the project's root, as a command bench
#        tclsh benches/two_tone.tcl --tree DIR   the same, with the deck and SPICE levels of the copy in DIR
#        tclsh benches/two_tone.tcl --from DIR   the same figures from the tables already in DIR

source [file join [pwd] benches command.tcl]

namespace eval two_tone {
    variable f_lo 2.4e9
    variable f_1 2.42e9
    variable f_2 2.43e9

    # levels on a 5 dB grid through the first one, never above top or under bottom
    variable first_dbm -15
    variable top_dbm -10
    variable bottom_dbm -45

    variable t_settle 30e-9
    variable t_window 100e-9
    variable t_step 5e-12

    # A level under the first is the lower one of a pair below the top, where the IM3 of an
    # intercept under +8 dBm lies only 23 to 30 dB over the floor of 5 ps, so it steps finer.
    variable lower_step 4e-12

    variable simulate 1
}

proc two_tone::prefix {dbm} {
    return two_tone_[command::level_name $dbm]
}

# the odd bins of one level, simulated first unless its tables are already there
proc two_tone::level {dbm} {
    variable f_lo
    variable f_1
    variable f_2
    variable t_settle
    variable t_window
    variable t_step
    variable lower_step
    variable first_dbm
    variable simulate
    set prefix [prefix $dbm]
    if {$simulate} {
        set step [expr {$dbm < $first_dbm ? $lower_step : $t_step}]
        command::level_run two_tone $prefix {two_tone_normal.dat two_tone_flipped.dat} [dict create \
            p_tone_dbm $dbm t_step $step t_settle $t_settle t_window $t_window]
    }
    command::two_tone_bins $prefix v_if [expr {$f_1 - $f_lo}] [expr {$f_2 - $f_lo}] \
        $t_settle [expr {$t_settle + $t_window}]
}

# both slopes of each side, then the worse side's intercept where both sides hold them
proc two_tone::report {result} {
    lassign [dict get $result levels] low high
    measure::report p_low_dbm $low
    measure::report p_high_dbm $high
    measure::report estimate_dbm [dict get $result estimate_dbm]
    set withheld {}
    set figures {}
    foreach side {lower upper} {
        set figures_of_side [dict get $result sides $side]
        measure::report im3_slope [dict get $figures_of_side im3_slope]
        measure::report fund_slope [dict get $figures_of_side fund_slope]
        if {[dict get $figures_of_side check] ne ""} {
            lappend withheld "$side side: [dict get $figures_of_side check]"
        } else {
            lappend figures [dict get $figures_of_side iip3_dbm]
        }
    }
    if {[llength $withheld]} {
        puts "note: iip3 withheld, [join $withheld {; }]"
    } else {
        measure::report iip3_dbm [measure::lowest $figures]
    }
}

set command::name two_tone
lassign $argv option path
if {$option eq "--from" && [llength $argv] == 2} {
    set command::folder $path
    set two_tone::simulate 0
} else {
    if {$option eq "--tree" && [llength $argv] == 2} {
        if {![file isdirectory $path]} {
            command::fail "no folder $path"
        }
        set command::root [file normalize $path]
    } elseif {[llength $argv]} {
        command::fail "usage: tclsh benches/two_tone.tcl \[--tree DIR | --from DIR\]"
    }
    command::start two_tone
    command::cells two_tone_cells {spice/mixer_top.spice benches/sources.spice}
}

if {[catch {measure::two_tone_levels two_tone::level $two_tone::first_dbm $two_tone::top_dbm \
        $two_tone::bottom_dbm} result]} {
    command::fail $result
}
two_tone::report $result
