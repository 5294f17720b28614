* Conveyor alone, X current swept for the model fit, biased as in biquad 1 and biquad 2
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vcm vcm 0 {vdd/2}

* BIAS MIRROR, outputs 1 and 2 at biquad 1's currents, 5 and 6 at biquad 2's
ir 0 ir 25u
xb ir bp1 bx1 vdd vdd bp2 bx2 vdd vdd vdd 0 bias

* Source current into X beside RD and CD, Y at VCM, Z into a short to mid-rail. The bias pins
* are read through zero-volt sources.
.subckt swept bp bx sweep mid vcm vdd
gin mid in sweep 0 1
vx in x 0
vp bpc bp 0
vq bxc bx 0
xd vcm x x z bpc bxc vdd 0 ccii
xrd in nd 0 sky130_fd_pr__res_high_po_1p41 l=3.14
xcd nd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
vz z mid 0
.ends

* One swept current drives both conveyors, because every DC point needs gmin stepping and the
* points, not the conveyors, set the run time.
isweep 0 sweep dc 0
rsweep sweep 0 1 noisy=0
xd1 bp1 bx1 sweep mid vcm vdd swept
xd2 bp2 bx2 sweep mid vcm vdd swept

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* X current up to past each conveyor's cut-off
dc isweep -120u 240u 8u
foreach level 1 2
  let vx = v(xd{$level}.x) - v(vcm)
  let iz = -i(v.xd{$level}.vz)
  let vbp = v(vdd) - v(xd{$level}.bpc)
  let vbx = v(vdd) - v(xd{$level}.bxc)
  let ibp = i(v.xd{$level}.vp)
  let ibx = i(v.xd{$level}.vq)
  wrdata fit_dc{$level}.txt vx iz vbp vbx ibp ibx
end
.endc
.end
