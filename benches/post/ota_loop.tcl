source [file join [file dirname [info script]] .. .. measure measure.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "ota_loop: SIGNOFF_DIR is not set"
    exit 1
}
set table [measure::read_table [file join $env(SIGNOFF_DIR) ota_loop.dat]]
set freqs [measure::column $table frequency]
set figures [dict create]

foreach {loop name} {dm loop_dm cm loop_cm} {
    set re [measure::column $table real($name)]
    set im [measure::column $table imag($name)]
    dict set figures pm_${loop}_deg [measure::phase_margin $freqs $re $im]
    dict set figures xover_${loop}_mhz [expr {[measure::crossover_hz $freqs $re $im] / 1e6}]
}

# nothing is printed until both loops are measured
dict for {name value} $figures {
    measure::report $name $value
}
