strobe_line: strobe window of the extracted delay line
* ==============================================================================
* strobe_line.sp  Strobe window of the extracted delay line
* ==============================================================================
* The receivers, the bias and the array are not cells of this configuration,
* so their schematic netlists are included as plain files. The array's switch
* gates load every strobe line.
.include ../build/netlist/receiver.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/sample_cell.spice
.include ../spice/sample_array.spice
.include strobe.inc

.end
