v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=A dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=B dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=RANGE dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=IBP dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 -100 -40 -80 -40 {}
T {A} -75 -46 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {B} -75 -6 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {RANGE} -75 34 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {IBP} 52 -6 0 0 0.2 0.2 {}
L 4 0 -100 0 -80 {}
T {VDD} -12 -76 0 0 0.2 0.2 {}
L 4 0 100 0 80 {}
T {VSS} -12 64 0 0 0.2 0.2 {}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -104 0 0 0.2 0.2 {}
