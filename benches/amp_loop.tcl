# usage: tclsh benches/amp_loop.tcl               from the project's root, as a command bench
#        tclsh benches/amp_loop.tcl --params CORNER   the .param lines of a corner, without a run

source [file join [pwd] benches command.tcl]

# The chain's operating point with the LO off at each corner, on the schematic of tree a240ff5,
# from signoff sim scripts/config/amp_loop_feed.toml amp_loop_feed --schematic: the pair's drain current
# and R_D, C_D at each drain pair, the bias cell's current into the OTA and v_cm_if. One set for
# every corner would shift the slow corners' operating point, where R_D is 16 % higher than at tt.
namespace eval amp_loop {
    variable values {
        tt      {i_pair 1.4839e-3 r_d 297.63 c_d 2.48e-12   i_ota 49.81e-6  v_cm_if 0.9}
        ss_cold {i_pair 1.2552e-3 r_d 329.66 c_d 2.7864e-12 i_ota 41.768e-6 v_cm_if 0.855}
        ss_hot  {i_pair 1.526e-3  r_d 346.5  c_d 2.7864e-12 i_ota 50.219e-6 v_cm_if 0.855}
        ff_hot  {i_pair 1.707e-3  r_d 262.33 c_d 2.1904e-12 i_ota 57.809e-6 v_cm_if 0.945}
    }
}

set params [command::corner_values amp_loop $amp_loop::values $argv]
command::start amp_loop
command::cells amp_loop_cells {}
command::spice amp_loop ota_loop.dat $params

# the measurement of ota_loop, on the table that this deck writes under its name
if {[catch {exec [info nameofexecutable] [file join $command::root benches post ota_loop.tcl] 2>@1} output]} {
    command::fail "ota_loop post: $output"
}
puts $output
