* bias_block: the bias mirror's eight outputs into the conveyors' bias diodes
.param vdd=1.8

* SUPPLY, REFERENCE
vdd vdd 0 {vdd}
iref 0 iref 25u

* MIRROR
xdut iref ibp_in1 ibx_in1 ibp_fil1 ibx_fil1 ibp_in2 ibx_in2 ibp_fil2 ibx_fil2 vdd 0 bias

* BIAS DIODES OF IBP AND IBX, as drawn in ccii
vm1 d1 ibp_in1 0
xd1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vm2 d2 ibx_in1 0
xd2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vm3 d3 ibp_fil1 0
xd3 d3 d3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vm4 d4 ibx_fil1 0
xd4 d4 d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vm5 d5 ibp_in2 0
xd5 d5 d5 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vm6 d6 ibx_in2 0
xd6 d6 d6 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vm7 d7 ibp_fil2 0
xd7 d7 d7 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vm8 d8 ibx_fil2 0
xd8 d8 d8 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
set numdgt=6
op
let vds_margin_min_mv = 1e6
foreach k 1 2 3 4 5 6 7 8
  let iout{$k}_ua = 1e6*i(vm$k)
  print iout{$k}_ua
end
* VDS - VDSAT of every device, output cascodes first
foreach device oc1 oc2 oc3 oc4 oc5 oc6 oc7 oc8
  let margin = 1e3*(@m.xdut.x{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.x{$device}.msky130_fd_pr__nfet_01v8[vdsat])
  let vds_margin_{$device}_mv = margin
  print vds_margin_{$device}_mv
  if margin < vds_margin_min_mv
    let vds_margin_min_mv = margin
  end
end
foreach device o1 o2 o3 o4 o5 o6 o7 o8 rc r
  let margin = 1e3*(@m.xdut.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let vds_margin_{$device}_mv = margin
  print vds_margin_{$device}_mv
  if margin < vds_margin_min_mv
    let vds_margin_min_mv = margin
  end
end
print vds_margin_min_mv
.endc
.end
