# gyrosize package index

package ifneeded gyrosize 1.0 [list apply {{dir} {
    foreach file {complex limits kit spice devices bias buffer tank wiring waveform cells largesignal search flow output} {
        source [file join $dir $file.tcl]
    }
    package provide gyrosize 1.0
}} $dir]
