# xschemrc  Project symbol paths on top of the kit set-up
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Leaf symbols go first, so that delay_line.sym finds the leaf rather than
# the xschem device of the same name.
set XSCHEM_LIBRARY_PATH [file dirname [info script]]/xschem:$XSCHEM_LIBRARY_PATH
