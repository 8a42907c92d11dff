v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 80 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=D dir=in}
T {D} -76 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=EN dir=in}
T {EN} -76 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ENB dir=in}
T {ENB} -76 34 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=Q dir=out}
T {Q} 76 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=QB dir=out}
T {QB} 76 14 0 1 0.2 0.2 {}
L 4 -40 80 -40 100 {}
B 5 -42.5 97.5 -37.5 102.5 {name=VDD dir=inout}
T {VDD} -36 66 0 0 0.2 0.2 {}
L 4 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {VSS} 4 66 0 0 0.2 0.2 {}
T {latch driver} -76 -36 0 0 0.25 0.25 {}
T {@name} -76 110 0 0 0.2 0.2 {}
