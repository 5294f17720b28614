* two cells for the margins tests
.subckt biquad IN OUT VDD VSS
X3 xin_cs xin_vt VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5
X4 VDD xin_g xin_px VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.45
X5 xin_cs xin_cs xin_cs VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25
X6 xin_g a xin_cs VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25
.ends
.subckt bias IREF IBP_IN1 VDD VSS
XO1 m1 nr VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=4.5 nf=1
.ends
