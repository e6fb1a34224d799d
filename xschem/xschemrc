# gyro_osc xschemrc

# Load the kit's settings
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# Add the project's symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Read the device sizes, of another chip where GYRO_SIZING names its file
if {[info exists env(GYRO_SIZING)] && $env(GYRO_SIZING) ne ""} {
    source $env(GYRO_SIZING)
} else {
    source [file dirname [file normalize [info script]]]/../sizing/gyro_osc.tcl
}
