v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=PRE dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUT dir=out}
T {VDD} 0 -54 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 42 0 0 0.2 0.2 {hcenter=true}
T {IN} -74 0 0 0 0.2 0.2 {vcenter=true}
T {PRE} 74 -20 0 1 0.2 0.2 {vcenter=true}
T {OUT} 74 20 0 1 0.2 0.2 {vcenter=true}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 85 -78 0 0 0.2 0.2 {}
