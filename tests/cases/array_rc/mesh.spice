* Magic's triangle at the pin (508.027, 508.027, 507.553 ohm) and an unbalanced bridge of 1, 2, 2, 1
* and 1 kohm; the port sees 338.63 ohm to each corner of the triangle and 1.4 kohm across the bridge
.subckt mesh WL0 WL1 BL0 VSS
Rw0 WL0 WL0__a 508.027
Rw1 WL0 WL0__b 508.027
Rw2 WL0__a WL0__b 507.553
R1 WL1 WL1__a 1k
R2 WL1 WL1__b 2k
R3 WL1__a WL1__t 2k
R4 WL1__b WL1__t 1k
R5 WL1__a WL1__b 1k
X1 BL0 WL1__t q0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends mesh
