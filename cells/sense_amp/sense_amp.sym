v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 4 -40 -80 -40 -100 {}
L 4 40 -80 40 -100 {}
L 4 -120 -40 -140 -40 {}
L 4 -120 0 -140 0 {}
L 4 -120 40 -140 40 {}
L 4 120 0 140 0 {}
L 4 -40 80 -40 100 {}
L 4 40 80 40 100 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=DL dir=inout}
B 5 37.5 -102.5 42.5 -97.5 {name=DLB dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=PREB dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=SAE dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=STB dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=DOUT dir=out}
B 5 -42.5 97.5 -37.5 102.5 {name=VDD dir=inout}
B 5 37.5 97.5 42.5 102.5 {name=VSS dir=inout}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 125 -100 0 0 0.2 0.2 {}
T {DL} -45 -75 1 0 0.2 0.2 {}
T {DLB} 35 -75 1 0 0.2 0.2 {}
T {PREB} -115 -47.5 0 0 0.2 0.2 {}
T {SAE} -115 -7.5 0 0 0.2 0.2 {}
T {STB} -115 32.5 0 0 0.2 0.2 {}
T {DOUT} 115 -7.5 0 1 0.2 0.2 {}
T {VDD} -45 40 0 0 0.2 0.2 {}
T {VSS} 35 40 0 0 0.2 0.2 {}
