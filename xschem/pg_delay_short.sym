v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 40 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=A dir=in}
T {A} -76 -6 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=Y dir=out}
T {Y} 76 -6 0 1 0.2 0.2 {}
L 4 -40 40 -40 60 {}
B 5 -42.5 57.5 -37.5 62.5 {name=VDD dir=inout}
T {VDD} -36 26 0 0 0.2 0.2 {}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {VSS} 4 26 0 0 0.2 0.2 {}
T {short delay} -76 -36 0 0 0.25 0.25 {}
T {@name} -76 70 0 0 0.2 0.2 {}
