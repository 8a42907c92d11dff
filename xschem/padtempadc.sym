v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -160 -60 160 100 {}
L 4 -180 -40 -160 -40 {}
B 5 -182.5 -42.5 -177.5 -37.5 {name=clk dir=in}
T {clk} -154 -46 0 0 0.2 0.2 {}
L 4 -180 0 -160 0 {}
B 5 -182.5 -2.5 -177.5 2.5 {name=pd dir=in}
T {pd} -154 -6 0 0 0.2 0.2 {}
L 4 -180 40 -160 40 {}
B 5 -182.5 37.5 -177.5 42.5 {name=trim[3:0] dir=in}
T {trim[3:0]} -154 34 0 0 0.2 0.2 {}
L 4 160 -40 180 -40 {}
B 5 177.5 -42.5 182.5 -37.5 {name=code[10:0] dir=out}
T {code[10:0]} 154 -46 0 1 0.2 0.2 {}
L 4 160 0 180 0 {}
B 5 177.5 -2.5 182.5 2.5 {name=valid dir=out}
T {valid} 154 -6 0 1 0.2 0.2 {}
L 4 -40 -60 -40 -80 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VDD dir=inout}
T {VDD} -36 -56 0 0 0.2 0.2 {}
L 4 40 100 40 120 {}
B 5 37.5 117.5 42.5 122.5 {name=VSS dir=inout}
T {VSS} 44 80 0 0 0.2 0.2 {}
T {padtempadc} -154 -90 0 0 0.3 0.3 {}
T {@name} -154 126 0 0 0.2 0.2 {}
