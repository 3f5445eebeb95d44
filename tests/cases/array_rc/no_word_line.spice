* ports as in the array, but no WL0 pieces
.subckt array_16x16 WL0 BL0 BLB0 VDD VSS
R1 BL0 BL0__a 10
C1 BL0__a VSS 1f
.ends array_16x16
