v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -120 40 -120 {}
L 4 40 -120 40 120 {}
L 4 40 120 -40 120 {}
L 4 -40 120 -40 -120 {}
L 4 -60 -90 -40 -90 {}
L 4 -60 -70 -40 -70 {}
L 4 -60 -50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 -60 50 -40 50 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -62.5 -92.5 -57.5 -87.5 {name=SEL0 dir=inout}
B 5 -62.5 -72.5 -57.5 -67.5 {name=SEL1 dir=inout}
B 5 -62.5 -52.5 -57.5 -47.5 {name=SEL2 dir=inout}
B 5 -62.5 -32.5 -57.5 -27.5 {name=SEL3 dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=SELB0 dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=SELB1 dir=inout}
B 5 -62.5 27.5 -57.5 32.5 {name=SELB2 dir=inout}
B 5 -62.5 47.5 -57.5 52.5 {name=SELB3 dir=inout}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {@symname} 0 100 0 0 0.2 0.2 {hcenter=true}
T {@name} 45 -140 0 0 0.2 0.2 {}
T {SEL0} -35 -97.5 0 0 0.15 0.15 {}
T {SEL1} -35 -77.5 0 0 0.15 0.15 {}
T {SEL2} -35 -57.5 0 0 0.15 0.15 {}
T {SEL3} -35 -37.5 0 0 0.15 0.15 {}
T {SELB0} -35 -17.5 0 0 0.15 0.15 {}
T {SELB1} -35 2.5 0 0 0.15 0.15 {}
T {SELB2} -35 22.5 0 0 0.15 0.15 {}
T {SELB3} -35 42.5 0 0 0.15 0.15 {}
T {VDD} 5 -117.5 0 0 0.15 0.15 {}
T {VSS} 5 102.5 0 0 0.15 0.15 {}
