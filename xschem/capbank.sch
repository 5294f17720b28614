v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {K1 and K2 hold the bottom plates at VSS in range A, so the
change to range B moves no charge. They are long to keep
their 100 kOhm far above the reactance of C1B and C2B at fc.} 1100 600 0 0 0.25 0.25 {}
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

C {devices/ipin.sym} 80 190 0 0 {name=p3 lab=RANGE}
C {devices/ipin.sym} 80 760 0 0 {name=p6 lab=IBP}
C {devices/iopin.sym} 40 0 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} 40 560 0 1 {name=p5 lab=VSS}
N 40 0 440 0 {lab=VDD}
N 40 560 540 560 {lab=VSS}
N 80 190 100 190 {lab=RANGE}
N 100 80 100 190 {lab=RANGE}
N 100 190 100 300 {lab=RANGE}
N 100 80 140 80 {lab=RANGE}
N 100 300 140 300 {lab=RANGE}
C {sky130_fd_pr/pfet_01v8.sym} 160 80 0 0 {name=I1P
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
C {devices/lab_pin.sym} 180 80 0 1 {name=l101 sig_type=std_logic lab=VDD}
N 180 50 180 0 {lab=VDD}
N 180 110 180 125 {lab=n1}
N 180 125 180 140 {lab=n1}
C {devices/lab_pin.sym} 180 125 0 1 {name=l102 sig_type=std_logic lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} 160 170 0 0 {name=I1Q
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
C {devices/lab_pin.sym} 140 170 0 0 {name=l103 sig_type=std_logic lab=wait}
C {devices/lab_pin.sym} 180 170 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 300 0 0 {name=I1N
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
C {devices/lab_pin.sym} 180 330 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 300 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 300 0 0 {name=I1M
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
C {devices/lab_pin.sym} 240 300 0 0 {name=l107 sig_type=std_logic lab=wait}
C {devices/lab_pin.sym} 280 330 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 300 0 1 {name=l109 sig_type=std_logic lab=VSS}
N 180 200 180 240 {lab=off}
N 180 240 180 270 {lab=off}
N 180 240 280 240 {lab=off}
N 280 240 280 270 {lab=off}
N 280 240 380 240 {lab=off}
N 380 170 380 240 {lab=off}
N 380 240 380 300 {lab=off}
C {devices/lab_pin.sym} 280 240 0 1 {name=l110 sig_type=std_logic lab=off}
C {sky130_fd_pr/pfet_01v8.sym} 400 170 0 0 {name=I2P
W=0.42
L=3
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
C {devices/lab_pin.sym} 420 140 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 170 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=I2N
W=0.42
L=8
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
C {devices/lab_pin.sym} 420 330 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l114 sig_type=std_logic lab=VSS}
N 420 200 420 235 {lab=on}
N 420 235 420 270 {lab=on}
N 420 235 460 235 {lab=on}
C {devices/lab_pin.sym} 460 235 0 1 {name=l115 sig_type=std_logic lab=on}
T {I1P, I1Q, I1N and I1M form a NOR, so both
switches are closed in range B and while
wait is high.} 20 360 0 0 0.25 0.25 {}
T {I2P and I2N are long and narrow, so the
gates of N1 and N2 move in about 30 ns.
The channel charge then leaves through
the switch while it still conducts, and
the gate line couples slowly into IN and
the plates.} 300 360 0 0 0.25 0.25 {}
N 80 760 140 760 {lab=IBP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 760 0 0 {name=S1
W=8
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 730 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 760 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 860 0 0 {name=D1
W=2
L=4
nf=2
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
C {devices/lab_pin.sym} 140 860 0 0 {name=l118 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 180 860 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 890 0 1 {name=l120 sig_type=std_logic lab=VSS}
N 180 790 180 810 {lab=ready}
N 180 810 180 830 {lab=ready}
N 180 810 240 810 {lab=ready}
N 240 810 300 810 {lab=ready}
C {devices/lab_pin.sym} 240 810 0 0 {name=l124 sig_type=std_logic lab=ready}
C {sky130_fd_pr/pfet_01v8.sym} 320 780 0 0 {name=I0P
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
C {devices/lab_pin.sym} 340 750 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 780 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 880 0 0 {name=I0N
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
C {devices/lab_pin.sym} 340 910 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 880 0 1 {name=l128 sig_type=std_logic lab=VSS}
N 300 780 300 810 {lab=ready}
N 300 810 300 880 {lab=ready}
N 340 810 340 830 {lab=wait}
N 340 830 340 850 {lab=wait}
N 340 830 400 830 {lab=wait}
C {devices/lab_pin.sym} 400 830 0 1 {name=l129 sig_type=std_logic lab=wait}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 870 0 0 {name=CR model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
N 240 810 240 840 {lab=ready}
C {devices/lab_pin.sym} 240 900 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {S1 copies half of the IBP diode of the input
conveyor (4.9 uA at tt). S2 copies an eighth into
D0, and D1 sinks twice that, so CR charges with
half of S1 at every corner and supply. L = 2 um
on the copies and 4 um on the mirror hold the
ratio. wait keeps both switches closed, and the
plates at VSS, while A starts.} 460 720 0 0 0.25 0.25 {}
T {CR delays the release by about 0.5 us after IBP
arrives, so the conveyors have settled when the
switches open.} 460 900 0 0 0.25 0.25 {}
T {N1 and N2 see V_GS = VDD at the bottom plate, about 60 Ohm
at ss_cold. P1 and P2 have their source on VSS. They
complete the transmission gates and conduct only once p1 or
p2 rises.} 480 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 1080 0 0 {name=S2
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 140 1080 0 0 {name=l131 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 180 1050 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 1080 0 1 {name=l133 sig_type=std_logic lab=VDD}
N 180 1110 180 1130 {lab=sink}
N 180 1130 180 1150 {lab=sink}
C {devices/lab_pin.sym} 180 1130 0 1 {name=l134 sig_type=std_logic lab=sink}
C {sky130_fd_pr/nfet_01v8.sym} 160 1180 0 0 {name=D0
W=1
L=4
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
C {devices/lab_pin.sym} 140 1180 0 0 {name=l135 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 180 1180 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1210 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1080 0 0 {name=LP
W=0.42
L=20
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
C {devices/lab_pin.sym} 380 1080 0 0 {name=l138 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 420 1050 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1080 0 1 {name=l140 sig_type=std_logic lab=VDD}
N 420 1110 420 1130 {lab=keep}
N 420 1130 420 1150 {lab=keep}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l141 sig_type=std_logic lab=keep}
C {sky130_fd_pr/nfet_01v8.sym} 400 1180 0 0 {name=LD
W=5
L=2
nf=10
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
C {devices/lab_pin.sym} 380 1180 0 0 {name=l142 sig_type=std_logic lab=keep}
C {devices/lab_pin.sym} 420 1180 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1210 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 1180 0 0 {name=LN
W=0.5
L=2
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
C {devices/lab_pin.sym} 540 1180 0 0 {name=l145 sig_type=std_logic lab=keep}
C {devices/lab_pin.sym} 580 1150 0 1 {name=l146 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 580 1180 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 1210 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {LP is long and feeds LD only while ready is
low. LN copies a tenth of it, 30 to 100 nA, which
holds ready low without IREF. That is under 5%
of the charge current, so ready rises once IBP
is a few percent up, and the leak stops once the
switches are released.} 660 1060 0 0 0.25 0.25 {}
