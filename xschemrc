# xschemrc  Project symbol paths on top of the kit set-up
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/xschem
