# Process kits

namespace eval ::gyrosize::kit {
    variable known {ihp-sg13g2}
}

# Refuse a kit the tool does not know, or one that is not installed
proc ::gyrosize::kit::check {name} {
    variable known
    if {$name ni $known} {
        error "gyrosize: kit $name is not known; the only kit known is [join $known {, }]"
    }
    set root [pdk_root]
    if {![file isdirectory [file join $root $name]]} {
        error "gyrosize: kit $name is not installed under $root"
    }
    foreach file [list [init_file $name] [file join [models $name] cornerHBT.lib]] {
        if {![file exists $file]} {
            error "gyrosize: kit $name lacks $file"
        }
    }
    return $name
}

# Return the kits' root folder
proc ::gyrosize::kit::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

# Return the kit's ngspice model folder
proc ::gyrosize::kit::models {name} {
    file join [pdk_root] $name libs.tech ngspice models
}

# Return the kit's ngspice start-up file
proc ::gyrosize::kit::init_file {name} {
    file join [pdk_root] $name libs.tech ngspice .spiceinit
}

# Check one corner's parts against the kit's libraries
proc ::gyrosize::kit::check_corner {corner} {
    set name [dict get $corner name]
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        error "corner $name: process [dict get $corner process] is not one of tt ss ff sf fs"
    }
    foreach part {res cap hbt} {
        if {[dict get $corner $part] ni {typ bcs wcs}} {
            error "corner $name: $part [dict get $corner $part] is not one of typ bcs wcs"
        }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "corner $name: $key is not a number"
        }
    }
}

# Return the model lines of a corner
proc ::gyrosize::kit::header {name corner} {
    check_corner $corner
    set folder [models $name]
    set process [dict get $corner process]
    set diode [expr {$process in {ss ff} ? $process : "tt"}]
    set lines {}
    foreach {library section} [list \
            cornerMOSlv mos_$process cornerMOShv mos_$process \
            cornerRES res_[dict get $corner res] cornerCAP cap_[dict get $corner cap] \
            cornerHBT hbt_[dict get $corner hbt] cornerDIO dio_$diode] {
        lappend lines ".lib [file join $folder $library.lib] $section"
    }
    lappend lines ".temp [dict get $corner temp]"
    return [join $lines \n]
}
