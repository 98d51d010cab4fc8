* delay_line
.subckt delay_line FIRE ARM ARM_B OPEN
