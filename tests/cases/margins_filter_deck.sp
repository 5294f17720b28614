* margins: the top of the bench, as signoff writes it into run.sp
.include cells.spice
.subckt wispbq IN OUT VCM IREF VDD VSS
xbias IREF ibp1 VDD VSS bias
xbq1 IN mid VCM ibp1 VDD VSS biquad
xbq2 mid OUT VCM ibp1 VDD VSS biquad_schematic
.ends
vdd vdd 0 1.8
xdut in out vcm iref vdd 0 wispbq

.control
op
show m : vds vdsat id > devices.txt
.endc
.end
