# Every sign-off configuration in signoff/ of the tree at root, as paths from root: each *.toml
# there but the locked *.limits.toml that the configurations include. A tree with none fails,
# because CI would then judge nothing.
proc signoff_configs {root} {
    set folder [file join $root signoff]
    if {![file isdirectory $folder]} {
        error "no folder signoff/ in $root"
    }
    set configs {}
    foreach path [lsort [glob -nocomplain -types f -directory $folder *.toml]] {
        if {![string match *.limits.toml [file tail $path]]} {
            lappend configs signoff/[file tail $path]
        }
    }
    if {![llength $configs]} {
        error "no configuration in $folder"
    }
    return $configs
}
