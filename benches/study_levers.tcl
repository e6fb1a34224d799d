# Lever tables from the sizing tool's study runs

namespace eval ::levers {
    variable corners {tt ss_cold ff_hot ss_hot ff_cold tt_cold tt_hot ss_room ff_room}
}

# Read the predictions and the generating command of one parameter file
proc ::levers::read_param {path} {
    if {![file readable $path]} {
        error "levers: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values [dict create]
    set command ""
    foreach line [split $text \n] {
        if {[regexp {^\*\s+(tclsh tools/gyrosize\.tcl .*)$} $line -> found]} {
            set command [string trim $found]
        } elseif {[regexp {^\.param\s+(pred_\S+)\s*=\s*(\S+)$} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "levers: $path: $key is not a number: $value"
            }
            dict set values $key $value
        } elseif {[regexp {^\.param\s+pred_} $line]} {
            error "levers: $path: cannot read '$line'"
        }
    }
    if {$command eq ""} {
        error "levers: $path names no command"
    }
    dict create command $command values $values
}

# Look up one prediction, failing when it is missing
proc ::levers::value {param key} {
    set values [dict get $param values]
    if {![dict exists $values $key]} {
        error "levers: no $key"
    }
    dict get $values $key
}

# Find the least of one figure over the codes run at a corner
proc ::levers::least {param figure corner codes} {
    set best {}
    foreach code $codes {
        set value [value $param pred_${figure}_${corner}_c$code]
        if {$best eq "" || $value < [lindex $best 0]} {
            set best [list $value $code]
        }
    }
    return $best
}

# Find the latest start-up over the codes run at a corner, 1000 ns for never
proc ::levers::latest {param corner codes} {
    set worst {}
    foreach code $codes {
        set value [value $param pred_t150_${corner}_c$code]
        if {$worst eq "" || $value > [lindex $worst 0]} {
            set worst [list $value $code]
        }
    }
    return $worst
}

# Write a start-up time, or never
proc ::levers::time_text {value} {
    expr {$value >= 1000 ? "never" : [format "%.1f ns" $value]}
}

# Find the codes that the lumped model ran at tt
proc ::levers::codes_run {param} {
    set codes {}
    foreach code {0 1 2 3 4 5 6 7} {
        if {[dict exists [dict get $param values] pred_vpp_tt_c$code]} {
            lappend codes $code
        }
    }
    if {![llength $codes]} {
        error "levers: no lumped-model amplitude at tt"
    }
    return $codes
}

# Make one lever's table over the corners, and its least figures
proc ::levers::table {param} {
    variable corners
    set codes [codes_run $param]
    set rows [list "| Corner | Least amplitude at T | Least output | Least margin | Settled ratio f(7)/f(0) | Latest start-up | Code-7 supply, oscillating |" \
        "|---|---|---|---|---|---|---|"]
    set summary [dict create vpp {} vout {} margin {} ratio {} supply {} startup {}]
    foreach corner $corners {
        lassign [least $param vpp $corner $codes] vpp vppCode
        lassign [least $param vout $corner $codes] vout voutCode
        lassign [least $param margin $corner {0 1 2 3 4 5 6 7}] margin marginCode
        set ratio [value $param pred_lsratio_$corner]
        set supply [value $param pred_iosc_${corner}_c7]
        lassign [latest $param $corner $codes] startup startupCode
        lappend rows [format "| %s | %.1f mV (code %d) | %.1f mV (code %d) | %.3f (code %d) | %.3f | %s (code %d) | %.3f mA |" \
            $corner $vpp $vppCode $vout $voutCode $margin $marginCode $ratio [time_text $startup] $startupCode $supply]
        if {[dict get $summary startup] eq "" || $startup > [lindex [dict get $summary startup] 0]} {
            dict set summary startup [list $startup "$corner, code $startupCode"]
        }
        foreach key {vpp vout margin ratio} value [list $vpp $vout $margin $ratio] where [list "$corner, code $vppCode" "$corner, code $voutCode" "$corner, code $marginCode" $corner] {
            if {[dict get $summary $key] eq "" || $value < [lindex [dict get $summary $key] 0]} {
                dict set summary $key [list $value $where]
            }
        }
        if {$corner eq "ff_hot"} {
            dict set summary supply [list $supply ff_hot]
        }
    }
    dict create rows $rows summary $summary codes $codes
}

# Print the tables of every run given as NAME=PATH
proc ::levers::main {arguments} {
    if {![llength $arguments]} {
        error "levers: give one or more NAME=PATH of a study's parameter file"
    }
    set lines {}
    set overview [list "| Lever | Least amplitude at T | Least output | Least margin | Least settled ratio | Latest start-up | Code-7 supply at ff_hot |" \
        "|---|---|---|---|---|---|---|"]
    foreach argument $arguments {
        if {![regexp {^([A-Za-z0-9_]+)=(.+)$} $argument -> name path]} {
            error "levers: '$argument' is not NAME=PATH"
        }
        set param [read_param $path]
        set made [table $param]
        set summary [dict get $made summary]
        lappend lines "#### $name" "" "Command: `[dict get $param command]`" ""
        lappend lines {*}[dict get $made rows] ""
        lassign [dict get $summary startup] startup startupWhere
        lappend overview [format "| %s | %.1f mV (%s) | %.1f mV (%s) | %.3f (%s) | %.3f (%s) | %s (%s) | %.3f mA |" $name \
            {*}[dict get $summary vpp] {*}[dict get $summary vout] {*}[dict get $summary margin] \
            {*}[dict get $summary ratio] [time_text $startup] $startupWhere [lindex [dict get $summary supply] 0]]
    }
    join [concat $overview [list ""] $lines] \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {puts [::levers::main $argv]} message]} {
        puts stderr $message
        exit 1
    }
}
