v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -200 -120 200 -120 {}
L 4 200 -120 200 120 {}
L 4 200 120 -200 120 {}
L 4 -200 120 -200 -120 {}
L 4 -175 -120 -175 -140 {}
L 4 -125 -120 -125 -140 {}
L 4 -75 -120 -75 -140 {}
L 4 -25 -120 -25 -140 {}
L 4 25 -120 25 -140 {}
L 4 75 -120 75 -140 {}
L 4 125 -120 125 -140 {}
L 4 175 -120 175 -140 {}
L 4 -200 -90 -220 -90 {}
L 4 -200 10 -220 10 {}
L 4 -200 -70 -220 -70 {}
L 4 -200 30 -220 30 {}
L 4 -200 -50 -220 -50 {}
L 4 -200 50 -220 50 {}
L 4 -200 -30 -220 -30 {}
L 4 -200 70 -220 70 {}
L 4 -40 120 -40 140 {}
L 4 40 120 40 140 {}
L 4 200 -40 220 -40 {}
L 4 200 40 220 40 {}
B 5 -177.5 -142.5 -172.5 -137.5 {name=BL0 dir=inout}
B 5 -127.5 -142.5 -122.5 -137.5 {name=BLB0 dir=inout}
B 5 -77.5 -142.5 -72.5 -137.5 {name=BL1 dir=inout}
B 5 -27.5 -142.5 -22.5 -137.5 {name=BLB1 dir=inout}
B 5 22.5 -142.5 27.5 -137.5 {name=BL2 dir=inout}
B 5 72.5 -142.5 77.5 -137.5 {name=BLB2 dir=inout}
B 5 122.5 -142.5 127.5 -137.5 {name=BL3 dir=inout}
B 5 172.5 -142.5 177.5 -137.5 {name=BLB3 dir=inout}
B 5 -222.5 -92.5 -217.5 -87.5 {name=SEL0 dir=in}
B 5 -222.5 -72.5 -217.5 -67.5 {name=SEL1 dir=in}
B 5 -222.5 -52.5 -217.5 -47.5 {name=SEL2 dir=in}
B 5 -222.5 -32.5 -217.5 -27.5 {name=SEL3 dir=in}
B 5 -222.5 7.5 -217.5 12.5 {name=SELB0 dir=in}
B 5 -222.5 27.5 -217.5 32.5 {name=SELB1 dir=in}
B 5 -222.5 47.5 -217.5 52.5 {name=SELB2 dir=in}
B 5 -222.5 67.5 -217.5 72.5 {name=SELB3 dir=in}
B 5 -42.5 137.5 -37.5 142.5 {name=DL dir=inout}
B 5 37.5 137.5 42.5 142.5 {name=DLB dir=inout}
B 5 217.5 -42.5 222.5 -37.5 {name=VDD dir=inout}
B 5 217.5 37.5 222.5 42.5 {name=VSS dir=inout}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 205 -140 0 0 0.2 0.2 {}
T {BL0} -180 -115 1 0 0.2 0.2 {}
T {BLB0} -130 -115 1 0 0.2 0.2 {}
T {BL1} -80 -115 1 0 0.2 0.2 {}
T {BLB1} -30 -115 1 0 0.2 0.2 {}
T {BL2} 20 -115 1 0 0.2 0.2 {}
T {BLB2} 70 -115 1 0 0.2 0.2 {}
T {BL3} 120 -115 1 0 0.2 0.2 {}
T {BLB3} 170 -115 1 0 0.2 0.2 {}
T {SEL0} -195 -97.5 0 0 0.2 0.2 {}
T {SELB0} -195 2.5 0 0 0.2 0.2 {}
T {SEL1} -195 -77.5 0 0 0.2 0.2 {}
T {SELB1} -195 22.5 0 0 0.2 0.2 {}
T {SEL2} -195 -57.5 0 0 0.2 0.2 {}
T {SELB2} -195 42.5 0 0 0.2 0.2 {}
T {SEL3} -195 -37.5 0 0 0.2 0.2 {}
T {SELB3} -195 62.5 0 0 0.2 0.2 {}
T {DL} -45 80 0 0 0.2 0.2 {}
T {DLB} 35 80 0 0 0.2 0.2 {}
T {VDD} 195 -47.5 0 1 0.2 0.2 {}
T {VSS} 195 32.5 0 1 0.2 0.2 {}
