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
B 5 -102.5 -62.5 -97.5 -57.5 {name=Y dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=X dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=XS dir=in}
B 5 97.5 17.5 102.5 22.5 {name=Z dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=IBP dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=IBX dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 -100 -60 -80 -60 {}
T {Y} -75 -66 0 0 0.2 0.2 {}
L 4 100 -20 80 -20 {}
T {X} 75 -26 0 1 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {XS} -75 -26 0 0 0.2 0.2 {}
L 4 100 20 80 20 {}
T {Z} 75 14 0 1 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {IBP} -75 14 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {IBX} -75 54 0 0 0.2 0.2 {}
L 4 0 -100 0 -80 {}
T {VDD} -12 -76 0 0 0.2 0.2 {}
L 4 0 100 0 80 {}
T {VSS} -12 64 0 0 0.2 0.2 {}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -104 0 0 0.2 0.2 {}
