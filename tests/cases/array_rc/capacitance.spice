* WL0 pieces: 1 fF to VSS, 2 fF to WL1, 0.5 fF between two of its own pieces (not counted)
.subckt capacitance WL0 WL1 VSS
R1 WL0 WL0__a 100
C1 WL0__a VSS 1f
C2 WL1__x WL0 2f
C3 WL0 WL0__a 0.5f
C4 WL1 VSS 7f
.ends capacitance
