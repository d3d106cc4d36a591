source [file join [file dirname [info script]] .. .. measure measure.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "ota_loop: SIGNOFF_DIR is not set"
    exit 1
}
set table [measure::read_table [file join $env(SIGNOFF_DIR) ota_loop.dat]]
set freqs [measure::column $table frequency]

foreach {loop name} {dm loop_dm cm loop_cm} {
    set re [measure::column $table real($name)]
    set im [measure::column $table imag($name)]
    measure::report pm_${loop}_deg [measure::phase_margin $freqs $re $im]
    measure::report xover_${loop}_mhz [expr {[measure::crossover_hz $freqs $re $im] / 1e6}]
}
