# gyro_osc xschemrc

# Load the kit's settings
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# Add the project's symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Read the device sizes
source [file dirname [file normalize [info script]]]/../sizing/gyro_osc.tcl
