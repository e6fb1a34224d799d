# Reference current study

namespace eval ::reference {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit ihp-sg13g2
    variable kinds {flat_ua vbe_r_ua delta_vbe_ua}
}
lappend auto_path [file join $::reference::root tools]
package require gyrosize

# Return the deck's lines after its title, with {vdd} set to a corner's supply
proc ::reference::body {path vdd} {
    set channel [open $path]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    string map [list "{vdd}" $vdd] [join $lines \n]
}

# Run the deck at every corner and return corner -> figures
proc ::reference::run {limitsPath deckPath workdir jobs} {
    variable kit
    variable kinds
    set corners [::gyrosize::limits::corners [::gyrosize::limits::read_file $limitsPath]]
    set runs {}
    foreach corner $corners {
        set name [dict get $corner name]
        set deck "study_reference at $name\n[::gyrosize::kit::header $kit $corner]\n[body $deckPath [dict get $corner vdd]]"
        lappend runs [list $name [file join $workdir $name] $deck]
    }
    set done [::gyrosize::spice::run $kit $runs $jobs]
    set result [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        dict set result $name [::gyrosize::spice::figures [dict get $done $name] $kinds "study_reference at $name"]
    }
    return $result
}

# Return each kind's current against tt, corner -> kind -> ratio
proc ::reference::spreads {result} {
    variable kinds
    if {![dict exists $result tt]} {
        error "study_reference: no tt corner to compare with"
    }
    set spreads [dict create]
    dict for {name figures} $result {
        foreach kind $kinds {
            dict set spreads $name $kind [expr {[dict get $figures $kind] / [dict get $result tt $kind]}]
        }
    }
    return $spreads
}

# Run and print the table
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root $::reference::root
    set workdir [file join $root build study_reference]
    puts "study_reference: running the three cores at every corner"
    if {[catch {::reference::run [file join $root signoff gyro_osc.limits.toml] \
            [file join $root benches study_reference.sp] $workdir [::gyrosize::spice::cores]} result]} {
        puts stderr $result
        exit 1
    }
    set spreads [::reference::spreads $result]
    puts [format "%-8s %10s %10s %10s   %6s %6s %6s" corner flat_uA vbe_r_uA dvbe_uA flat vbe_r dvbe]
    dict for {name figures} $result {
        puts [format "%-8s %10.2f %10.2f %10.2f   %6.3f %6.3f %6.3f" $name \
            [dict get $figures flat_ua] [dict get $figures vbe_r_ua] [dict get $figures delta_vbe_ua] \
            [dict get $spreads $name flat_ua] [dict get $spreads $name vbe_r_ua] [dict get $spreads $name delta_vbe_ua]]
    }
}
