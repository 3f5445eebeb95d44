v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 60 -50 80 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
L 4 -80 30 -60 30 {}
L 4 40 -90 40 -70 {}
L 4 40 70 40 90 {}
L 4 60 30 80 30 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=BL dir=inout}
B 5 77.5 -52.5 82.5 -47.5 {name=BLB dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=WL dir=in}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=Q dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=QB dir=inout}
B 5 37.5 -92.5 42.5 -87.5 {name=VPB dir=inout}
B 5 37.5 87.5 42.5 92.5 {name=VNB dir=inout}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -90 0 0 0.2 0.2 {}
T {BL} -55 -57.5 0 0 0.2 0.2 {}
T {BLB} 55 -57.5 0 1 0.2 0.2 {}
T {WL} -55 -27.5 0 0 0.2 0.2 {}
T {VDD} 5 -67.5 0 0 0.2 0.2 {}
T {VSS} 5 52.5 0 0 0.2 0.2 {}
T {Q} -55 22.5 0 0 0.2 0.2 {}
T {QB} 55 22.5 0 1 0.2 0.2 {}
T {VPB} 45 -67.5 0 0 0.2 0.2 {}
T {VNB} 45 52.5 0 0 0.2 0.2 {}
