v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IREF dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=IBP_IN1 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=IBX_IN1 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=IBP_FIL1 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=IBX_FIL1 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=IBP_IN2 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=IBX_IN2 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=IBP_FIL2 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=IBX_FIL2 dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 4 -100 0 -80 0 {}
T {IREF} -75 -6 0 0 0.2 0.2 {}
L 4 100 -60 80 -60 {}
T {IBP_IN1} 75 -66 0 1 0.2 0.2 {}
L 4 100 -40 80 -40 {}
T {IBX_IN1} 75 -46 0 1 0.2 0.2 {}
L 4 100 -20 80 -20 {}
T {IBP_FIL1} 75 -26 0 1 0.2 0.2 {}
L 4 100 0 80 0 {}
T {IBX_FIL1} 75 -6 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
T {IBP_IN2} 75 14 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
T {IBX_IN2} 75 34 0 1 0.2 0.2 {}
L 4 100 60 80 60 {}
T {IBP_FIL2} 75 54 0 1 0.2 0.2 {}
L 4 100 80 80 80 {}
T {IBX_FIL2} 75 74 0 1 0.2 0.2 {}
L 4 0 -120 0 -100 {}
T {VDD} -12 -96 0 0 0.2 0.2 {}
L 4 0 120 0 100 {}
T {VSS} -12 84 0 0 0.2 0.2 {}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -124 0 0 0.2 0.2 {}
