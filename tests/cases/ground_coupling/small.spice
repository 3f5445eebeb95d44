* two cells of a made-up array, in the form of Magic's extraction
.subckt tiny WL0 BL0 BLB0 VDD VSS
X0 BL0__label1xt1 WL0__label2xt1 cell_q__a VSS__label3xt1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 BLB0 WL0__label2xt2 cell_qb VSS__label3xt2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X2 cell_q__a cell_qb VSS__label3xt1 VSS__label3xt1 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Rw0 WL0 WL0__label2xn1 100
Rw1 WL0__label2xn1 WL0__label2xt1 200
Rw2 WL0__label2xt1 WL0__label2xt2 300
Rw3 BL0 BL0__label1xt1 12.5
Rw4 VSS VSS__label3xt1 2.5
Rw5 VSS__label3xt1 VSS__label3xt2 4.0
Cw0 cell_q__a cell_qb 3e-17
Cw1 cell_q__a WL0__label2xn1 9.99e-17
Cw2 cell_qb WL0__label2xt2 1e-16
Cw3 BL0__label1xt1 cell_q__a 2e-18
Cw4 BL0 WL0 4e-18
Cw5 cell_qb VDD 5e-18
Cw6 WL0 VSS 1.5f
.ends
