# usage: tclsh benches/bias_ramp.tcl               from the project's root, as a command bench
#        tclsh benches/bias_ramp.tcl --params CORNER   the .param lines of a corner, without a run

source [file join [pwd] benches command.tcl]

# V_GS of the core, LO and OTA mirror diodes in the chain at code 10, from a 10 us transient of
# mixer_top with the drawn rf_core and if_amp beside the schematic bias (signoff sim, tree 457687a
# with the bias cell's ports). One set for every corner would move the mirror legs' drains by up
# to 80 mV against the chain.
namespace eval bias_ramp {
    variable values {
        tt      {v_core 0.81197 v_lo 0.81197 v_ota 0.68758}
        ss_cold {v_core 0.83737 v_lo 0.83737 v_ota 0.73318}
        ss_hot  {v_core 0.81836 v_lo 0.81836 v_ota 0.67748}
        ff_hot  {v_core 0.79465 v_lo 0.79465 v_ota 0.65260}
    }
}

set params [command::corner_values bias_ramp $bias_ramp::values $argv]
command::start bias_ramp
command::cells bias_ramp_cells {}
set runs {}
foreach run {ramp_10n ramp_1u ramp_100u forced zero} {
    lappend runs bias_ramp_$run.dat
}
command::spice bias_ramp $runs $params

# the measurement of bias_start, on the tables that this deck writes under its own name
if {[catch {exec [info nameofexecutable] [file join $command::root benches post bias_start.tcl] bias_ramp 2>@1} output]} {
    command::fail "bias_start post: $output"
}
puts $output
