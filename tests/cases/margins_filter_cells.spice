* cells of the filter as signoff writes them: biquad 1 extracted flat, biquad 2 as schematic
.subckt biquad IN OUT VCM IBP1 VDD VSS
X3 xin_cs xin_vt VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3.8 as=0.5 ps=3.8 w=3.5 l=0.5
X4 VDD xin_g xin_px VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.45
X5 xin_cs xin_vn xin_cs VSS sky130_fd_pr__nfet_01v8_lvt ad=1.5 pd=10.6 as=1.5 ps=10.6 w=10 l=10
X6 xin_g a xin_cs VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.25
X7 xbank_dm VDD VSS VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=10
X8 IBP1 IBP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=2
X9 a xbank_p1 sky130_fd_pr__cap_mim_m3_1 l=31.5 w=31.5
.ends

.subckt ccii Y X Z IBP VDD VSS
XPX0 px g VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.45 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XCN VSS vn VSS VSS sky130_fd_pr__nfet_01v8_lvt L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends

.subckt capbank A B IBP VDD VSS
XD1 ready VDD dm VSS sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt biquad_schematic IN OUT VCM IBP1 VDD VSS
xfil A XF OUT IBP1 VDD VSS ccii ; filter conveyor
xbank A B IBP1 VDD VSS capbank
.ends

.subckt bias IREF IBP_IN1 VDD VSS
XO1 m1 nr VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=4.5 nf=1 ad=1.3 as=1.3 pd=9.6 ps=9.6
.ends
