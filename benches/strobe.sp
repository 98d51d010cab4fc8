strobe: strobe window and lines of the delay line
* ==============================================================================
* strobe.sp  Strobe window and lines of the delay line
* ==============================================================================
.include ../spice/sample_array.spice
.include strobe.inc

.end
