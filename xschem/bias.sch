v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CWI and CWR are estimated wire loads, kept until
the bias mirror is drawn. RC is wide for a low
V_GS that lets the output cascodes sit low.} 60 480 0 0 0.25 0.25 {}
T {OC1 to OC8 are regular Vt, which lowers their sources and
keeps their margin at ss_cold. The W of the outputs was set
by simulation for 10 uA.} 500 480 0 0 0.25 0.25 {}
T {IBX_IN1 and IBX_FIL1 give 8 uA, because the swing of biquad
1 is small. IBX_IN2 and IBX_FIL2 give 13 uA, because the
conveyors of biquad 2 carry up to 28 uA of signal.} 1160 480 0 0 0.25 0.25 {}
N 60 140 120 140 {lab=IREF}
N 120 140 220 140 {lab=IREF}
N 220 140 260 140 {lab=IREF}
N 260 140 260 170 {lab=IREF}
N 220 200 220 140 {lab=IREF}
N 260 230 260 260 {lab=nr}
N 260 260 260 290 {lab=nr}
N 220 320 220 260 {lab=nr}
N 220 260 260 260 {lab=nr}
N 260 350 260 440 {lab=VSS}
N 120 260 120 140 {lab=IREF}
N 120 320 120 440 {lab=VSS}
N 260 260 360 260 {lab=nr}
N 360 260 360 290 {lab=nr}
N 360 350 360 440 {lab=VSS}
N 520 170 520 100 {lab=IBP_IN1}
N 520 100 560 100 {lab=IBP_IN1}
N 520 230 520 260 {lab=m1}
N 520 260 520 290 {lab=m1}
N 520 350 520 440 {lab=VSS}
N 480 200 460 200 {lab=IREF}
N 480 320 460 320 {lab=nr}
N 740 170 740 100 {lab=IBX_IN1}
N 740 100 780 100 {lab=IBX_IN1}
N 740 230 740 260 {lab=m2}
N 740 260 740 290 {lab=m2}
N 740 350 740 440 {lab=VSS}
N 700 200 680 200 {lab=IREF}
N 700 320 680 320 {lab=nr}
N 960 170 960 100 {lab=IBP_FIL1}
N 960 100 1000 100 {lab=IBP_FIL1}
N 960 230 960 260 {lab=m3}
N 960 260 960 290 {lab=m3}
N 960 350 960 440 {lab=VSS}
N 920 200 900 200 {lab=IREF}
N 920 320 900 320 {lab=nr}
N 1180 170 1180 100 {lab=IBX_FIL1}
N 1180 100 1220 100 {lab=IBX_FIL1}
N 1180 230 1180 260 {lab=m4}
N 1180 260 1180 290 {lab=m4}
N 1180 350 1180 440 {lab=VSS}
N 1140 200 1120 200 {lab=IREF}
N 1140 320 1120 320 {lab=nr}
N 1400 170 1400 100 {lab=IBP_IN2}
N 1400 100 1440 100 {lab=IBP_IN2}
N 1400 230 1400 260 {lab=m5}
N 1400 260 1400 290 {lab=m5}
N 1400 350 1400 440 {lab=VSS}
N 1360 200 1340 200 {lab=IREF}
N 1360 320 1340 320 {lab=nr}
N 1620 170 1620 100 {lab=IBX_IN2}
N 1620 100 1660 100 {lab=IBX_IN2}
N 1620 230 1620 260 {lab=m6}
N 1620 260 1620 290 {lab=m6}
N 1620 350 1620 440 {lab=VSS}
N 1580 200 1560 200 {lab=IREF}
N 1580 320 1560 320 {lab=nr}
N 1840 170 1840 100 {lab=IBP_FIL2}
N 1840 100 1880 100 {lab=IBP_FIL2}
N 1840 230 1840 260 {lab=m7}
N 1840 260 1840 290 {lab=m7}
N 1840 350 1840 440 {lab=VSS}
N 1800 200 1780 200 {lab=IREF}
N 1800 320 1780 320 {lab=nr}
N 2060 170 2060 100 {lab=IBX_FIL2}
N 2060 100 2100 100 {lab=IBX_FIL2}
N 2060 230 2060 260 {lab=m8}
N 2060 260 2060 290 {lab=m8}
N 2060 350 2060 440 {lab=VSS}
N 2020 200 2000 200 {lab=IREF}
N 2020 320 2000 320 {lab=nr}
N 40 440 120 440 {lab=VSS}
N 120 440 260 440 {lab=VSS}
N 260 440 360 440 {lab=VSS}
N 360 440 520 440 {lab=VSS}
N 520 440 740 440 {lab=VSS}
N 740 440 960 440 {lab=VSS}
N 960 440 1180 440 {lab=VSS}
N 1180 440 1400 440 {lab=VSS}
N 1400 440 1620 440 {lab=VSS}
N 1620 440 1840 440 {lab=VSS}
N 1840 440 2060 440 {lab=VSS}
N 2060 440 2260 440 {lab=VSS}
C {devices/ipin.sym} 60 140 0 0 {name=p1 lab=IREF}
C {devices/opin.sym} 560 100 0 0 {name=p2 lab=IBP_IN1}
C {devices/opin.sym} 780 100 0 0 {name=p3 lab=IBX_IN1}
C {devices/opin.sym} 1000 100 0 0 {name=p4 lab=IBP_FIL1}
C {devices/opin.sym} 1220 100 0 0 {name=p5 lab=IBX_FIL1}
C {devices/opin.sym} 1440 100 0 0 {name=p6 lab=IBP_IN2}
C {devices/opin.sym} 1660 100 0 0 {name=p7 lab=IBX_IN2}
C {devices/opin.sym} 1880 100 0 0 {name=p8 lab=IBP_FIL2}
C {devices/opin.sym} 2100 100 0 0 {name=p9 lab=IBX_FIL2}
C {devices/iopin.sym} 40 20 0 1 {name=p10 lab=VDD}
C {devices/iopin.sym} 40 440 0 1 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 200 0 0 {name=RC
W=15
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 320 0 0 {name=R
W=10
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
C {devices/lab_pin.sym} 220 260 0 0 {name=l1 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 260 200 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 320 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 120 290 0 0 {name=CWI value=5f m=1}
C {devices/capa.sym} 360 320 0 0 {name=CWR value=5f m=1}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=OC1
W=2.25
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 320 0 0 {name=O1
W=4.5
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
C {devices/lab_pin.sym} 520 260 0 1 {name=l4 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 460 200 0 0 {name=l5 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 520 200 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 320 0 0 {name=l7 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 520 320 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=OC2
W=1.8
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 320 0 0 {name=O2
W=3.6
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
C {devices/lab_pin.sym} 740 260 0 1 {name=l9 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 680 200 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 740 200 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 320 0 0 {name=l12 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 740 320 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 200 0 0 {name=OC3
W=2.25
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 320 0 0 {name=O3
W=4.5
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
C {devices/lab_pin.sym} 960 260 0 1 {name=l14 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 900 200 0 0 {name=l15 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 960 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 320 0 0 {name=l17 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 960 320 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 200 0 0 {name=OC4
W=1.8
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 320 0 0 {name=O4
W=3.6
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
C {devices/lab_pin.sym} 1180 260 0 1 {name=l19 sig_type=std_logic lab=m4}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l20 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l22 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1180 320 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1380 200 0 0 {name=OC5
W=2.25
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 320 0 0 {name=O5
W=4.5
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
C {devices/lab_pin.sym} 1400 260 0 1 {name=l24 sig_type=std_logic lab=m5}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l25 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1400 200 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 320 0 0 {name=l27 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1400 320 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=OC6
W=2.925
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 320 0 0 {name=O6
W=5.85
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
C {devices/lab_pin.sym} 1620 260 0 1 {name=l29 sig_type=std_logic lab=m6}
C {devices/lab_pin.sym} 1560 200 0 0 {name=l30 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1560 320 0 0 {name=l32 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 200 0 0 {name=OC7
W=2.25
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 320 0 0 {name=O7
W=4.5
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
C {devices/lab_pin.sym} 1840 260 0 1 {name=l34 sig_type=std_logic lab=m7}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l35 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1840 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l37 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1840 320 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2040 200 0 0 {name=OC8
W=2.925
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 320 0 0 {name=O8
W=5.85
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
C {devices/lab_pin.sym} 2060 260 0 1 {name=l39 sig_type=std_logic lab=m8}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l40 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2060 200 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 320 0 0 {name=l42 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 2060 320 0 1 {name=l43 sig_type=std_logic lab=VSS}
