# usage: tclsh scripts/im3_sweep_bench.tcl two_tone|model_core, from the project's root, as a command
# bench with the tone power, time step and LO amplitude in SIGNOFF_TONE_DBM, SIGNOFF_STEP_PS and
# SIGNOFF_V_LO

source [file join [pwd] benches command.tcl]

proc slurp {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# tones, settling and window as the bench that drives the deck sets them
proc bench_settings {script space} {
    set text [slurp [file join $command::root $script]]
    if {![regexp "namespace eval $space \\{(\[^\}\]*)\\}" $text -> body]} {
        command::fail "$script has no namespace $space"
    }
    set settings {}
    foreach name {f_lo f_1 f_2 t_settle t_window} {
        if {![regexp "(?n)^\\s*variable $name (\\S+)\\s*$" $body -> value]
                || ![string is double -strict $value]} {
            command::fail "$script sets no $name in namespace $space"
        }
        dict set settings $name $value
    }
    return $settings
}

proc parameter {name} {
    global env
    set variable SIGNOFF_[string toupper $name]
    if {![info exists env($variable)] || ![string is double -strict $env($variable)]} {
        command::fail "$variable is not set to a number"
    }
    return $env($variable)
}

set deck [lindex $argv 0]
switch -- $deck {
    two_tone {
        set settings [bench_settings benches/two_tone.tcl two_tone]
        set column v_if
        set cells two_tone_cells
        set levels {spice/mixer_top.spice benches/sources.spice}
        set outputs {two_tone_normal.dat two_tone_flipped.dat}
    }
    model_core {
        set settings [bench_settings benches/model.tcl core]
        set column i_pin
        set cells model_cells
        set levels {spice/passives.spice}
        set outputs {model_core_op.dat model_core_normal.dat model_core_flipped.dat}
    }
    default {
        command::fail "usage: tclsh scripts/im3_sweep_bench.tcl two_tone|model_core"
    }
}
if {[llength $argv] != 1} {
    command::fail "usage: tclsh scripts/im3_sweep_bench.tcl two_tone|model_core"
}

set folder [command::start im3_$deck]
set tone_dbm [parameter tone_dbm]
set t_step [expr {[parameter step_ps] * 1e-12}]
dict with settings {}
command::cells $cells $levels

# the core deck's own circuit, which benches/model.tcl places in the run folder the same way
if {$deck eq "model_core"} {
    command::write [file join $folder core_fit.spice] \
        ".include [file join $command::root benches core_fit.spice]\n"
}

command::spice $deck $outputs [dict create p_tone_dbm $tone_dbm t_step $t_step \
    t_settle $t_settle t_window $t_window]

# complex bins of both runs, the odd and even parts being formed by the sweep
set t_to [expr {$t_settle + $t_window}]
set bins {}
foreach sign {normal flipped} {
    foreach side {lower upper} fund [list $f_1 $f_2] im3 [list [expr {2 * $f_1 - $f_2}] [expr {2 * $f_2 - $f_1}]] {
        foreach what {fund im3} freq [list $fund $im3] {
            set z [command::bin ${deck}_$sign.dat $column [expr {$freq - $f_lo}] $t_settle $t_to]
            dict set bins $sign $side $what $z
        }
    }
}
command::write [file join $folder bins.txt] "$bins\n"

foreach side {lower upper} {
    set odd_fund [measure::magnitude [measure::flip_combine [dict get $bins normal $side fund] \
        [dict get $bins flipped $side fund]]]
    set odd_im3 [measure::magnitude [measure::flip_combine [dict get $bins normal $side im3] \
        [dict get $bins flipped $side im3]]]
    measure::report fund_db_$side [measure::db $odd_fund]
    measure::report im3_dbc_$side [expr {[measure::db $odd_im3] - [measure::db $odd_fund]}]
}
