v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {N1 and N2 see V_GS = VDD at the bottom plate, about 60 Ohm
at ss_cold. P1 and P2 have their source on VSS. They
complete the transmission gates and conduct only once p1 or
p2 rises.} 480 600 0 0 0.25 0.25 {}
T {K1 and K2 hold the bottom plates at VSS in range A, so the
change to range B moves no charge. They are long to keep
their 100 kOhm far above the reactance of C1B and C2B at fc.} 1100 600 0 0 0.25 0.25 {}
N 180 90 180 0 {lab=VDD}
N 340 90 340 0 {lab=VDD}
N 180 310 180 560 {lab=VSS}
N 340 310 340 560 {lab=VSS}
N 140 120 140 200 {lab=RANGE}
N 140 200 140 280 {lab=RANGE}
N 80 200 140 200 {lab=RANGE}
N 180 150 180 200 {lab=off}
N 180 200 180 250 {lab=off}
N 180 200 240 200 {lab=off}
N 240 200 300 200 {lab=off}
N 240 200 240 220 {lab=off}
N 300 120 300 200 {lab=off}
N 300 200 300 280 {lab=off}
N 340 150 340 200 {lab=on}
N 340 200 340 250 {lab=on}
N 340 200 400 200 {lab=on}
N 540 470 540 560 {lab=VSS}
N 700 470 700 560 {lab=VSS}
N 860 470 860 560 {lab=VSS}
N 500 440 480 440 {lab=on}
N 660 440 640 440 {lab=off}
N 820 440 800 440 {lab=VDD}
N 540 410 540 360 {lab=p1}
N 540 360 700 360 {lab=p1}
N 700 360 860 360 {lab=p1}
N 860 360 860 410 {lab=p1}
N 700 360 700 410 {lab=p1}
N 700 310 700 360 {lab=p1}
N 960 310 960 560 {lab=VSS}
N 700 250 700 200 {lab=A}
N 700 200 960 200 {lab=A}
N 960 200 960 250 {lab=A}
N 960 200 1020 200 {lab=A}
N 1160 470 1160 560 {lab=VSS}
N 1320 470 1320 560 {lab=VSS}
N 1480 470 1480 560 {lab=VSS}
N 1120 440 1100 440 {lab=on}
N 1280 440 1260 440 {lab=off}
N 1440 440 1420 440 {lab=VDD}
N 1160 410 1160 360 {lab=p2}
N 1160 360 1320 360 {lab=p2}
N 1320 360 1480 360 {lab=p2}
N 1480 360 1480 410 {lab=p2}
N 1320 360 1320 410 {lab=p2}
N 1320 310 1320 360 {lab=p2}
N 1580 310 1580 560 {lab=VSS}
N 1320 250 1320 200 {lab=B}
N 1320 200 1580 200 {lab=B}
N 1580 200 1580 250 {lab=B}
N 1580 200 1640 200 {lab=B}
N 40 0 180 0 {lab=VDD}
N 180 0 340 0 {lab=VDD}
N 340 0 420 0 {lab=VDD}
N 40 560 180 560 {lab=VSS}
N 180 560 340 560 {lab=VSS}
N 340 560 540 560 {lab=VSS}
N 540 560 700 560 {lab=VSS}
N 700 560 860 560 {lab=VSS}
N 860 560 960 560 {lab=VSS}
N 960 560 1160 560 {lab=VSS}
N 1160 560 1320 560 {lab=VSS}
N 1320 560 1480 560 {lab=VSS}
N 1480 560 1580 560 {lab=VSS}
N 1580 560 1680 560 {lab=VSS}
C {devices/iopin.sym} 1020 200 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 1640 200 0 0 {name=p2 lab=B}
C {devices/ipin.sym} 80 200 0 0 {name=p3 lab=RANGE}
C {devices/iopin.sym} 40 0 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} 40 560 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 120 0 0 {name=I1P
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 160 280 0 0 {name=I1N
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 320 120 0 0 {name=I2P
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 320 280 0 0 {name=I2N
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 120 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 120 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 280 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 280 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 220 0 1 {name=l5 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 400 200 0 1 {name=l6 sig_type=std_logic lab=on}
C {sky130_fd_pr/nfet_01v8.sym} 520 440 0 0 {name=N1
W=10
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 680 440 2 1 {name=P1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 840 440 0 0 {name=K1
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 440 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 440 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 440 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 440 0 0 {name=l10 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 640 440 0 0 {name=l11 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 800 440 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 360 0 0 {name=l13 sig_type=std_logic lab=p1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 280 0 0 {name=C1B model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 280 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 440 0 0 {name=N2
W=10
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1300 440 2 1 {name=P2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1460 440 0 0 {name=K2
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 440 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 440 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 440 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 440 0 0 {name=l17 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l18 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l20 sig_type=std_logic lab=p2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 280 0 0 {name=C2B model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 280 0 0 {name=C2 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
