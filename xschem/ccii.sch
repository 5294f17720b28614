v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BP, BT, BX, BN1 and BN2 have L = 2 um,
because these mirrors set the idle current.
Their low V_SG keeps the bias mirror in
saturation.} 60 -110 0 0 0.25 0.25 {}
T {M3 and M4 are regular Vt, so their V_SD (the
V_SG of PX) stays clear of V_DSsat at ff_hot.
The short L puts the mirror pole above 2 GHz.
W = 4 um lowers their V_SG for THD at 1.62 V
and keeps the gm ratio near 2.7.} 640 -110 0 0 0.25 0.25 {}
T {CC sets the dominant pole with the gates of PX
and PZ. A smaller CC trades gain margin at
ss_cold for THD at ff_hot. Biquad 2's filter
conveyor, at 1.6 times the IBX of biquad 1,
sets the gain margin.} 1000 -110 0 0 0.25 0.25 {}
T {The W of PC was set by simulation to split the
headroom between PX and its cascode. THD at
ff_hot favours the cascode.} 1560 -110 0 0 0.25 0.25 {}
T {NX and NZ have L = 2 um for the X to
Z ratio and the idle current.} 380 630 0 0 0.25 0.25 {}
T {M1 and M2 have L = 0.25 um, because r_o at 0.15 um set
R_x near 300 Ohm at 125 C. MT is 5.5 um, enough for a low
V_DSsat at ss_cold, where the pair leaves 0.12 V,
with little capacitance on cs, which the loop's
gain margin feels.} 660 630 0 0 0.25 0.25 {}
T {NB and NP have no cascode, because at ff_hot V_GS
leaves no room for two V_DSsat. Their W was set on
the extracted biquad for 25 uA a sink unit.} 1420 630 0 0 0.25 0.25 {}
T {NC is a long diode that puts VNC one V_DSsat
above the V_GS of the sinks. CN is a MOS
capacitor that filters the reference noise the
2.5x sink mirror would copy.} 1900 630 0 0 0.25 0.25 {}
N 120 50 120 0 {lab=VDD}
N 260 50 260 0 {lab=VDD}
N 120 110 120 170 {lab=IBP}
N 120 170 160 170 {lab=IBP}
N 160 170 160 80 {lab=IBP}
N 60 170 120 170 {lab=IBP}
N 160 80 220 80 {lab=IBP}
N 260 110 260 460 {lab=vt}
N 260 460 260 490 {lab=vt}
N 220 520 220 460 {lab=vt}
N 220 460 260 460 {lab=vt}
N 260 550 260 600 {lab=VSS}
N 480 50 480 0 {lab=VDD}
N 480 110 480 170 {lab=px}
N 480 170 480 230 {lab=px}
N 480 290 480 340 {lab=X}
N 480 340 480 390 {lab=X}
N 400 340 480 340 {lab=X}
N 480 450 480 470 {lab=sx}
N 480 470 480 490 {lab=sx}
N 480 550 480 600 {lab=VSS}
N 520 260 540 260 {lab=vpc}
N 520 420 540 420 {lab=vnc}
N 520 520 540 520 {lab=vn}
N 740 50 740 0 {lab=VDD}
N 920 50 920 0 {lab=VDD}
N 780 80 880 80 {lab=dl}
N 880 80 880 140 {lab=dl}
N 880 140 920 140 {lab=dl}
N 920 110 920 140 {lab=dl}
N 920 140 920 300 {lab=dl}
N 740 110 740 170 {lab=g}
N 740 170 740 300 {lab=g}
N 740 170 740 240 {lab=g}
N 660 330 700 330 {lab=Y}
N 960 330 1000 330 {lab=XS}
N 740 360 740 400 {lab=cs}
N 740 400 830 400 {lab=cs}
N 830 400 920 400 {lab=cs}
N 920 400 920 360 {lab=cs}
N 830 400 830 450 {lab=cs}
N 830 450 830 490 {lab=cs}
N 790 520 770 520 {lab=vt}
N 830 550 830 600 {lab=VSS}
N 740 170 560 170 {lab=g}
N 560 170 560 80 {lab=g}
N 560 80 520 80 {lab=g}
N 1060 90 1060 0 {lab=VDD}
N 1060 150 1060 170 {lab=g}
N 740 170 1060 170 {lab=g}
N 1060 170 1120 170 {lab=g}
N 1120 170 1120 80 {lab=g}
N 1120 80 1160 80 {lab=g}
N 1200 50 1200 0 {lab=VDD}
N 1200 110 1200 170 {lab=pz}
N 1200 170 1200 230 {lab=pz}
N 1200 290 1200 340 {lab=Z}
N 1200 340 1200 390 {lab=Z}
N 1200 340 1280 340 {lab=Z}
N 1200 450 1200 470 {lab=sz}
N 1200 470 1200 490 {lab=sz}
N 1200 550 1200 600 {lab=VSS}
N 1160 260 1140 260 {lab=vpc}
N 1160 420 1140 420 {lab=vnc}
N 1160 520 1140 520 {lab=vn}
N 1400 50 1400 0 {lab=VDD}
N 1540 50 1540 0 {lab=VDD}
N 1680 50 1680 0 {lab=VDD}
N 1980 50 1980 0 {lab=VDD}
N 1540 550 1540 600 {lab=VSS}
N 1680 550 1680 600 {lab=VSS}
N 1980 550 1980 600 {lab=VSS}
N 2140 550 2140 600 {lab=VSS}
N 1400 110 1400 170 {lab=IBX}
N 1400 170 1440 170 {lab=IBX}
N 1440 170 1440 80 {lab=IBX}
N 1340 170 1400 170 {lab=IBX}
N 1440 80 1500 80 {lab=IBX}
N 1540 110 1540 460 {lab=vn}
N 1540 460 1540 490 {lab=vn}
N 1580 520 1580 460 {lab=vn}
N 1580 460 1540 460 {lab=vn}
N 1580 520 1640 520 {lab=vn}
N 1640 80 1640 170 {lab=vpc}
N 1640 170 1680 170 {lab=vpc}
N 1680 110 1680 170 {lab=vpc}
N 1680 170 1680 240 {lab=vpc}
N 1680 240 1680 490 {lab=vpc}
N 1800 90 1800 0 {lab=VDD}
N 1800 150 1800 240 {lab=vpc}
N 1800 240 1680 240 {lab=vpc}
N 1940 80 1920 80 {lab=IBX}
N 1980 110 1980 460 {lab=vnc}
N 1980 460 1980 490 {lab=vnc}
N 1940 520 1940 460 {lab=vnc}
N 1940 460 1980 460 {lab=vnc}
N 2100 520 2080 520 {lab=vn}
N 2140 490 2140 460 {lab=VSS}
N 2140 460 2200 460 {lab=VSS}
N 2200 460 2200 600 {lab=VSS}
N 40 0 120 0 {lab=VDD}
N 120 0 260 0 {lab=VDD}
N 260 0 480 0 {lab=VDD}
N 480 0 740 0 {lab=VDD}
N 740 0 920 0 {lab=VDD}
N 920 0 1060 0 {lab=VDD}
N 1060 0 1200 0 {lab=VDD}
N 1200 0 1400 0 {lab=VDD}
N 1400 0 1540 0 {lab=VDD}
N 1540 0 1680 0 {lab=VDD}
N 1680 0 1800 0 {lab=VDD}
N 1800 0 1980 0 {lab=VDD}
N 1980 0 2220 0 {lab=VDD}
N 40 600 260 600 {lab=VSS}
N 260 600 480 600 {lab=VSS}
N 480 600 830 600 {lab=VSS}
N 830 600 1200 600 {lab=VSS}
N 1200 600 1540 600 {lab=VSS}
N 1540 600 1680 600 {lab=VSS}
N 1680 600 1980 600 {lab=VSS}
N 1980 600 2140 600 {lab=VSS}
N 2140 600 2200 600 {lab=VSS}
N 2200 600 2220 600 {lab=VSS}
C {devices/ipin.sym} 660 330 0 0 {name=p1 lab=Y}
C {devices/iopin.sym} 400 340 0 1 {name=p2 lab=X}
C {devices/ipin.sym} 1000 330 0 1 {name=p3 lab=XS}
C {devices/opin.sym} 1280 340 0 0 {name=p4 lab=Z}
C {devices/ipin.sym} 60 170 0 0 {name=p5 lab=IBP}
C {devices/ipin.sym} 1340 170 0 0 {name=p6 lab=IBX}
C {devices/iopin.sym} 40 0 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} 40 600 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 80 0 1 {name=BP
W=16
L=2
nf=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 80 0 0 {name=BT
W=16
L=2
nf=4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 520 0 0 {name=NT
W=5.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 80 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 80 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 460 0 1 {name=l3 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 260 520 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 80 0 1 {name=PX[3:0]
W=4
L=0.45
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 260 0 1 {name=PXC[3:0]
W=4
L=0.35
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 420 0 1 {name=NXC[3:0]
W=3
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 520 0 1 {name=NX[3:0]
W=6
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 170 0 0 {name=l5 sig_type=std_logic lab=px}
C {devices/lab_pin.sym} 480 470 0 0 {name=l6 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 540 260 0 1 {name=l7 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 540 420 0 1 {name=l8 sig_type=std_logic lab=vnc}
C {devices/lab_pin.sym} 540 520 0 1 {name=l9 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 480 80 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 260 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 420 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 520 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 80 0 1 {name=M3
W=4
L=0.15
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 900 80 0 0 {name=M4
W=4
L=0.15
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 330 0 0 {name=M1
W=16
L=0.25
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 330 0 1 {name=M2
W=16
L=0.25
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 810 520 0 0 {name=MT[9:0]
W=5.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 80 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 80 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 140 0 0 {name=l16 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 740 240 0 1 {name=l17 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 740 330 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 330 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 830 450 0 1 {name=l20 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 770 520 0 0 {name=l21 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 830 520 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 120 2 0 {name=CC model=cap_mim_m3_1 W=5.7 L=5.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 80 0 0 {name=PZ[8:0]
W=4
L=0.45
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 260 0 0 {name=PZC[8:0]
W=4
L=0.35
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 420 0 0 {name=NZC[8:0]
W=3
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 520 0 0 {name=NZ[8:0]
W=6
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l23 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l24 sig_type=std_logic lab=sz}
C {devices/lab_pin.sym} 1140 260 0 0 {name=l25 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 1140 420 0 0 {name=l26 sig_type=std_logic lab=vnc}
C {devices/lab_pin.sym} 1140 520 0 0 {name=l27 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1200 80 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 260 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 420 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 520 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 80 0 1 {name=BX
W=16
L=2
nf=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 80 0 0 {name=BN1
W=16
L=2
nf=4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 520 0 1 {name=NB
W=2.48
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 80 0 0 {name=PC
W=1.55
L=1.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 520 0 0 {name=NP
W=2.48
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 80 0 0 {name=BN2
W=16
L=2
nf=4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 520 0 0 {name=NC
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 520 0 0 {name=CN
W=10
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 120 2 0 {name=CPC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 80 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 80 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 80 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 80 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 520 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 520 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2140 520 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 460 0 1 {name=l40 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1800 240 0 1 {name=l41 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 1920 80 0 0 {name=l42 sig_type=std_logic lab=IBX}
C {devices/lab_pin.sym} 1940 460 0 0 {name=l43 sig_type=std_logic lab=vnc}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l44 sig_type=std_logic lab=vn}
