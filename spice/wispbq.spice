* wispbq: two cascaded biquads, the bias mirror and the VCM decoupling

.subckt wispbq IN OUT VCM RANGE IREF VDD VSS

* BIAS
xbias IREF ibp1 ibx1 ibp2 ibx2 ibp3 ibx3 ibp4 ibx4 VDD VSS bias

* BIQUADS, each conveyor's X joined to its XS here
xbq1 IN mid IN IN xf1 xf1 VCM RANGE ibp1 ibx1 ibp2 ibx2 VDD VSS biquad
xbq2 mid OUT mid mid xf2 xf2 VCM RANGE ibp3 ibx3 ibp4 ibx4 VDD VSS biquad

* VCM DECOUPLING, one 10 pF at each biquad's R1 return
xcv1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xcv2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

.ends
