# Shared by the command benches: their run folder, ngspice runs of the decks in benches/ and the
# odd-order bins of a sign-flipped pair of runs. Sourced from the project's root.

namespace eval command {
    variable root [pwd]
    variable folder ""
    variable name command
    variable tables
}

source [file join $command::root measure measure.tcl]

proc command::fail {message} {
    variable name
    puts stderr "$name: $message"
    exit 1
}

# The bench values of the corner a command bench runs at, from a table keyed on the corner's name.
# With --params CORNER it prints them as .param lines and exits without a run.
proc command::corner_values {bench values arguments} {
    variable name $bench
    lassign $arguments option corner
    if {$option eq "--params" && [llength $arguments] == 2} {
        if {![dict exists $values $corner]} {
            fail "no bench values for corner '$corner'"
        }
        dict for {parameter value} [dict get $values $corner] {
            puts ".param $parameter=$value"
        }
        exit 0
    } elseif {[llength $arguments]} {
        fail "usage: tclsh benches/$bench.tcl \[--params CORNER\]"
    }

    global env
    if {![info exists env(SIGNOFF_CORNER)] || $env(SIGNOFF_CORNER) eq ""} {
        fail "SIGNOFF_CORNER is not set"
    }
    if {![dict exists $values $env(SIGNOFF_CORNER)]} {
        fail "no bench values for corner '$env(SIGNOFF_CORNER)'"
    }
    dict get $values $env(SIGNOFF_CORNER)
}

# SPICE_USERINIT_DIR holds the sign-off's .spiceinit (compatibility mode, one thread), so the run
# folder must not hold one of its own
proc command::start {bench} {
    variable name $bench
    variable folder
    global env
    foreach variable {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SPICE_USERINIT_DIR} {
        if {![info exists env($variable)] || $env($variable) eq ""} {
            fail "$variable is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)
    if {![file readable [file join $env(SPICE_USERINIT_DIR) .spiceinit]]} {
        fail "no .spiceinit in $env(SPICE_USERINIT_DIR)"
    }
    file delete [file join $folder .spiceinit]
    foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
        if {![file readable $path]} {
            fail "cannot read $path"
        }
    }
    return $folder
}

proc command::write {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# the cells of the run and the project's SPICE levels, in the run folder as NAME.spice
# The header comes last, so that its parameters (the supply, the code and LO points of a row)
# stand over the decks' defaults.
proc command::cells {file levels} {
    variable root
    variable folder
    global env
    set lines [list ".include $env(SIGNOFF_NETLIST)"]
    foreach level $levels {
        lappend lines ".include [file join $root $level]"
    }
    lappend lines ".include $env(SIGNOFF_HEADER)" ""
    write [file join $folder $file.spice] [join $lines \n]
}

# one deck of benches/ in the run folder, one thread, with its .param lines in DECK_params.spice
# ngspice ends 0 after most errors, so its log and the tables it must write decide.
proc command::spice {deck outputs {params {}}} {
    variable root
    variable folder
    variable tables
    file copy -force [file join $root benches $deck.sp] [file join $folder $deck.sp]
    set lines {}
    dict for {param value} $params {
        lappend lines ".param $param=$value"
    }
    write [file join $folder ${deck}_params.spice] [join [concat $lines {""}] \n]
    foreach output $outputs {
        file delete [file join $folder $output]
        array unset tables [file join $folder $output]
    }
    set status [catch {exec sh -c "cd '$folder' && ngspice -b $deck.sp -o $deck.log" 2>@1} message]
    set stream [open [file join $folder $deck.log]]
    set log [read $stream]
    close $stream
    if {$status} {
        fail "$deck: ngspice failed: $message"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|doAnalyses|simulation\(s\) aborted|timestep too small} $line]} {
            fail "$deck: $line"
        }
    }
    foreach output $outputs {
        if {![file exists [file join $folder $output]]} {
            fail "$deck wrote no $output"
        }
    }
}

# each table is read once, because every bin of a run comes from the same file
proc command::table {file} {
    variable folder
    variable tables
    set path [file join $folder $file]
    if {![info exists tables($path)]} {
        set tables($path) [measure::read_table $path]
    }
    return $tables($path)
}

proc command::first {file name} {
    lindex [measure::column [table $file] $name] 0
}

# complex bin of one column of a run over the window
proc command::bin {file column freq t_from t_to} {
    set data [table $file]
    measure::bin [measure::column $data time] [measure::column $data $column] $freq $t_from $t_to
}

# odd-order part of a bin: half the difference of the normal and flipped runs
proc command::odd_bin {prefix column freq t_from t_to} {
    measure::flip_combine [bin ${prefix}_normal.dat $column $freq $t_from $t_to] \
        [bin ${prefix}_flipped.dat $column $freq $t_from $t_to]
}

# the odd bins of both sides, as measure::two_tone_levels takes them: IM3 at 2 f1 - f2 against
# f1, and 2 f2 - f1 against f2
proc command::two_tone_bins {prefix column f_1 f_2 t_from t_to} {
    set bins [dict create]
    foreach side {lower upper} fund [list $f_1 $f_2] im3 [list [expr {2 * $f_1 - $f_2}] [expr {2 * $f_2 - $f_1}]] {
        dict set bins $side [list [odd_bin $prefix $column $fund $t_from $t_to] \
            [odd_bin $prefix $column $im3 $t_from $t_to]]
    }
    return $bins
}

# one level of a sign-flipped pair of runs: the deck writes DECK_normal.dat and DECK_flipped.dat,
# which are kept under the level's own prefix so that later levels leave them standing
proc command::level_run {deck prefix outputs params} {
    variable folder
    spice $deck $outputs $params
    foreach sign {normal flipped} {
        file rename -force [file join $folder ${deck}_$sign.dat] [file join $folder ${prefix}_$sign.dat]
    }
}

# file names of a level, such as m15 for -15 dBm and m17p5 for -17.5 dBm
proc command::level_name {dbm} {
    set text [format %g $dbm]
    string map {- m . p} $text
}
