* Conveyor alone, small signal and noise for the model fit, biased as in biquad 1 and biquad 2
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vcm vcm 0 {vdd/2}

* BIAS MIRRORS
* Each mirror feeds two conveyors at biquad 1's IBX current (outputs 1 to 4) and two at biquad 2's
* (outputs 5 to 8), so every conveyor here gets exactly the current it has in the filter.
ir1 0 ir1 25u
xb1 ir1 bpf1 bxf1 bpi1 bxi1 bpf2 bxf2 bpi2 bxi2 vdd 0 bias
ir2 0 ir2 25u
xb2 ir2 bpa1 bxa1 bpb1 bxb1 bpa2 bxa2 bpb2 bxb2 vdd 0 bias
ir3 0 ir3 25u
xb3 ir3 bpz1 bxz1 vdd vdd bpz2 bxz2 vdd vdd vdd 0 bias

.subckt positions bpf bxf bpi bxi bpa bxa bpb bxb bpz bxz mid vcm vdd
* FILTER POSITION: Y driven, X into R2 and C2, Z into a short to mid-rail
vyf yf vcm dc 0 ac 1
xf yf xf xf zf bpf bxf vdd 0 ccii
vxf xf xlf 0
xr2 xlf bf 0 sky130_fd_pr__res_high_po_1p41 l=5.3
xc2 bf 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
vzf zf mid 0

* INPUT POSITION: source current into X beside RD and CD, Y at VCM
iini mid ini dc 0 ac 1
rsi ini mid 50k
csi ini mid 0.2p
vxi ini xi 0
xi vcm xi xi zi bpi bxi vdd 0 ccii
xrd ini ndi 0 sky130_fd_pr__res_high_po_1p41 l=3.14
xcd ndi 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
vzi zi mid 0

* NOISE, LOW LOAD: Y driven, X into a noiseless 200 Ohm
vya ya vcm dc 0 ac 1
xa ya xa xa za bpa bxa vdd 0 ccii
vla xa la 0
rla la mid 200 noisy=0
vza za mid 0
hza oza 0 vza 1

* NOISE, HIGH LOAD: the input position with noiseless source, RD and CD
iinb mid inb dc 0 ac 1
rsb inb mid 50k noisy=0
csb inb mid 0.2p
vxb inb xb 0
xnb vcm xb xb zb bpb bxb vdd 0 ccii
rdb inb ndb 1k noisy=0
cdb ndb 0 5p
vzb zb mid 0
hzb ozb 0 vzb 1

* Z ADMITTANCE: input position without a signal, AC voltage on the Z short
iinz mid inz dc 0
vxz inz xz 0
xz vcm xz xz zz bpz bxz vdd 0 ccii
xrdz inz ndz 0 sky130_fd_pr__res_high_po_1p41 l=3.14
xcdz ndz 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
vzz zz mid dc 0 ac 1
.ends

* CONVEYORS
xpos1 bpf1 bxf1 bpi1 bxi1 bpa1 bxa1 bpb1 bxb1 bpz1 bxz1 mid vcm vdd positions
xpos2 bpf2 bxf2 bpi2 bxi2 bpa2 bxa2 bpb2 bxb2 bpz2 bxz2 mid vcm vdd positions

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* SMALL SIGNAL
ac dec 50 1e3 1e9
foreach level 1 2
  let vyf = v(xpos{$level}.yf)
  let vxf = v(xpos{$level}.xf)
  let ixf = -i(v.xpos{$level}.vxf)
  let izf = -i(v.xpos{$level}.vzf)
  let iyf = -i(v.xpos{$level}.vyf)
  let vxi = v(xpos{$level}.xi)
  let ixi = i(v.xpos{$level}.vxi)
  let izi = -i(v.xpos{$level}.vzi)
  let izd = -i(v.xpos{$level}.vzz)
  let zla = v(xpos{$level}.xa)/i(v.xpos{$level}.vla)
  let zlb = v(xpos{$level}.xb)/(1 - i(v.xpos{$level}.vxb))
  wrdata fit_ac{$level}.txt vyf vxf ixf izf iyf vxi ixi izi izd zla zlb
end

* NOISE, referred to Y (low load) and to the X current (high load)
noise v(xpos1.oza) v.xpos1.vya dec 10 1e3 3e8
setplot noise1
wrdata fit_noise_low1.txt inoise_spectrum
noise v(xpos1.ozb) i.xpos1.iinb dec 10 1e3 3e8
setplot noise3
wrdata fit_noise_high1.txt inoise_spectrum
noise v(xpos2.oza) v.xpos2.vya dec 10 1e3 3e8
setplot noise5
wrdata fit_noise_low2.txt inoise_spectrum
noise v(xpos2.ozb) i.xpos2.iinb dec 10 1e3 3e8
setplot noise7
wrdata fit_noise_high2.txt inoise_spectrum
.endc
.end
