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
L 4 60 -30 80 -30 {}
L 4 -80 0 -60 0 {}
L 4 60 30 80 30 {}
L 4 0 70 0 90 {}
B 5 77.5 -32.5 82.5 -27.5 {name=D dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=G dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=S dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {@symname} -55 -60 0 0 0.25 0.25 {}
T {@name} 25 -90 0 0 0.2 0.2 {}
T {D} 55 -37.5 0 1 0.2 0.2 {}
T {G} -55 -7.5 0 0 0.2 0.2 {}
T {S} 55 22.5 0 1 0.2 0.2 {}
T {VSS} 5 52.5 0 0 0.2 0.2 {}
