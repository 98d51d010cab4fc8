* sample_array, extracted by Magic
.subckt sample_array SBUS COL
.ends
