v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -70 20 -70 {}
L 4 20 -70 20 70 {}
L 4 20 70 -20 70 {}
L 4 -20 70 -20 -70 {}
L 4 -40 0 -20 0 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=PREB dir=inout}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {@symname} 25 -10 0 0 0.25 0.25 {}
T {@name} 25 -90 0 0 0.2 0.2 {}
T {PREB} -15 -5 0 0 0.2 0.2 {}
T {VDD} 5 -67.5 0 0 0.2 0.2 {}
T {VSS} 5 52.5 0 0 0.2 0.2 {}
