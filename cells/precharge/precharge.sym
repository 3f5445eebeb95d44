v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 60 -30 80 -30 {}
L 4 -80 20 -60 20 {}
L 4 0 -70 0 -50 {}
L 4 40 -70 40 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=BL dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=BLB dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=PREB dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 37.5 -72.5 42.5 -67.5 {name=VPB dir=inout}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -70 0 0 0.2 0.2 {}
T {BL} -55 -37.5 0 0 0.2 0.2 {}
T {BLB} 55 -37.5 0 1 0.2 0.2 {}
T {PREB} -55 12.5 0 0 0.2 0.2 {}
T {VDD} 5 -47.5 0 0 0.2 0.2 {}
T {VSS} 5 32.5 0 0 0.2 0.2 {}
T {VPB} 45 -47.5 0 0 0.2 0.2 {}
