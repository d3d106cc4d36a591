source [file join [file dirname [info script]] .. .. measure measure.tcl]

set folder $env(SIGNOFF_DIR)
set stimulus [measure::read_table [file join $folder s11_stimulus.dat]]
foreach name {t_from_s t_to_s} {
    set $name [lindex [measure::column $stimulus $name] 0]
}

set s11 {}
foreach run {1 2 3} {
    set freq [lindex [measure::column $stimulus f_rf${run}_hz] 0]
    set data [measure::read_table [file join $folder s11_$run.dat]]
    set time [measure::column $data time]
    set v [measure::bin $time [measure::column $data v(rf_in)] $freq $t_from_s $t_to_s]
    set i [measure::bin $time [measure::column $data i_port] $freq $t_from_s $t_to_s]
    lappend s11 [measure::s11_db $v $i 50]
}

# all three runs come first, so a bad file leaves no figure behind
foreach value $s11 {
    measure::report s11_db $value
}
