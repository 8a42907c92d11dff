v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 60 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=A dir=in}
T {A} -76 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=B dir=in}
T {B} -76 14 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=Y dir=out}
T {Y} 76 -6 0 1 0.2 0.2 {}
L 4 -40 60 -40 80 {}
B 5 -42.5 77.5 -37.5 82.5 {name=VDD dir=inout}
T {VDD} -36 46 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VSS} 4 46 0 0 0.2 0.2 {}
T {nor} -76 -36 0 0 0.25 0.25 {}
T {@name} -76 90 0 0 0.2 0.2 {}
