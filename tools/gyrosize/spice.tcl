# ngspice runs

namespace eval ::gyrosize::spice {
    variable running [dict create]
    variable done [dict create]
}

# Return the number of cores to use
proc ::gyrosize::spice::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

# Start one run in its own folder
proc ::gyrosize::spice::start {name folder} {
    variable running
    set command [list sh -c {cd "$0" && exec ngspice -b deck.sp 2>stderr.log} $folder]
    set channel [open |$command r]
    fconfigure $channel -blocking 0 -translation auto
    dict set running $channel [dict create name $name folder $folder log ""]
    fileevent $channel readable [list ::gyrosize::spice::collect $channel]
}

# Read a run's output, and its status at the end
proc ::gyrosize::spice::collect {channel} {
    variable running
    variable done
    set chunk [read $channel]
    dict with running $channel {
        append log $chunk
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
        if {$code == -1} {
            dict with running $channel {
                append log "\n$message"
            }
        }
    }
    set entry [dict get $running $channel]
    dict unset running $channel

    # Keep the output beside the deck, and read the messages apart from it
    set folder [dict get $entry folder]
    set out [open [file join $folder run.log] w]
    puts -nonewline $out [dict get $entry log]
    close $out
    set messages ""
    if {[file readable [file join $folder stderr.log]]} {
        set in [open [file join $folder stderr.log]]
        set messages [read $in]
        close $in
    }
    dict set done [dict get $entry name] [dict create code $code log [dict get $entry log] \
        messages $messages folder $folder]
}

# Return the options that a second try of a failed run adds before its
# control block: no direct Newton iteration, and more gmin and source steps
proc ::gyrosize::spice::stepping {} {
    return ".option noopiter gminsteps=100 srcsteps=100 itl1=500 itl2=500"
}

# Tell whether a run failed: a non-zero exit or an error line
proc ::gyrosize::spice::failed {run} {
    if {[dict get $run code] != 0} {
        return 1
    }
    foreach text [list [dict get $run log] [dict get $run messages]] {
        foreach line [split $text \n] {
            if {[error_line $line]} {
                return 1
            }
        }
    }
    return 0
}

# Write a deck beside a copy of the kit's start-up file
proc ::gyrosize::spice::write_deck {init folder deck} {
    file delete -force $folder
    file mkdir $folder
    file copy $init [file join $folder .spiceinit]
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
}

# Run decks in parallel, one folder and one thread each, and return name ->
# {code log messages folder retried}; a run that fails is run once more with
# gmin and source stepping
proc ::gyrosize::spice::run {kit jobs workers} {
    variable running
    variable done
    if {[auto_execok ngspice] eq ""} {
        error "gyrosize: ngspice is not on the path"
    }
    set ::env(PDK) $kit
    set ::env(PDK_ROOT) [::gyrosize::kit::pdk_root]
    set init [::gyrosize::kit::init_file $kit]
    set workers [expr {max(1, $workers)}]
    set result [dict create]
    set queue $jobs
    for {set try 1} {$try <= 2 && [llength $queue]} {incr try} {
        set done [dict create]
        foreach job $queue {
            lassign $job name folder deck
            if {$try == 2} {
                set index [string first "\n.control" $deck]
                if {$index < 0} {
                    set deck "$deck\n[stepping]"
                } else {
                    set deck "[string range $deck 0 $index][stepping][string range $deck $index end]"
                }
            }
            write_deck $init $folder $deck
        }

        # Keep at most workers runs going
        set waiting $queue
        while {[llength $waiting] || [dict size $running]} {
            while {[llength $waiting] && [dict size $running] < $workers} {
                lassign [lindex $waiting 0] name folder
                set waiting [lrange $waiting 1 end]
                start $name $folder
            }
            vwait ::gyrosize::spice::done
        }
        set again {}
        foreach job $queue {
            set name [lindex $job 0]
            set run [dict get $done $name]
            dict set run retried [expr {$try == 2}]
            dict set result $name $run
            if {$try == 1 && [failed $run]} {
                lappend again $job
            }
        }
        set queue $again
    }
    return $result
}

# Tell whether a line of ngspice's output reports a failure
proc ::gyrosize::spice::error_line {line} {
    expr {[regexp {(Error|ERROR)\M} $line] || [regexp {failed!} $line]
        || [regexp {could not be simulated|simulation\(s\) aborted|Transient op failed} $line]}
}

# Parse the figures of a run, refusing a failed run, an error or a garbled line
proc ::gyrosize::spice::figures {run names {what run}} {
    set problems {}
    if {[dict get $run code] != 0} {
        lappend problems "ngspice exit code [dict get $run code]"
    }
    set figures [dict create]
    set messages [expr {[dict exists $run messages] ? [dict get $run messages] : ""}]
    foreach line [split $messages \n] {
        if {[error_line $line]} {
            lappend problems "ngspice: [string trim $line]"
        }
    }
    foreach line [split [dict get $run log] \n] {
        if {[error_line $line]} {
            lappend problems "ngspice: [string trim $line]"
            continue
        }
        if {![regexp {^([a-z][a-z0-9_]*) = (.*)$} $line -> name value]} {
            continue
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
                || abs(double($value)) > 1e300} {
            lappend problems "unparsed figure line '$line'"
        } elseif {[dict exists $figures $name]} {
            lappend problems "figure $name printed twice"
        } else {
            dict set figures $name [expr {double($value)}]
        }
    }
    set missing {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        set shown [lrange $missing 0 4]
        lappend problems "missing [llength $missing] figures, among them: $shown"
    }
    if {[llength $problems]} {
        set where [expr {[dict exists $run folder] ? " ([file join [dict get $run folder] run.log])" : ""}]
        if {[dict exists $run retried] && [dict get $run retried]} {
            error "gyrosize: $what did not converge, also with gmin and source stepping: [lindex $problems 0]$where"
        }
        error "gyrosize: $what failed: [lindex $problems 0]$where"
    }
    return $figures
}
