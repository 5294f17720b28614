* Conveyor alone, a tone on Y for the model fit, biased as in biquad 1 and biquad 2
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param tone=53.1e6 swing=60m
.csparam tone_hz={tone}

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vcm vcm 0 {vdd/2}

* BIAS MIRROR, outputs 1 and 2 at biquad 1's currents, 5 and 6 at biquad 2's
ir 0 ir 25u
xb ir bp1 bx1 vdd vdd bp2 bx2 vdd vdd vdd 0 bias

* Filter position, Y swung so that X carries about the 28 uA peak of the last conveyor in the filter
.subckt toned bp bx mid vcm vdd
vy y vcm dc 0 sin(0 {swing} {tone})
xf y x x z bp bx vdd 0 ccii
vx x xl 0
xr2 xl b 0 sky130_fd_pr__res_high_po_1p41 l=5.3
xc2 b 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
vz z mid 0
.ends

xt1 bp1 bx1 mid vcm vdd toned
xt2 bp2 bx2 mid vcm vdd toned

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* Eight periods to settle, eight to measure, 128 points a period
let frequency = tone_hz
let step = 1/(128*frequency)
let stop = 16/frequency
tran $&step $&stop 0 $&step
linearize v(xt1.x) v(xt2.x) i(v.xt1.vx) i(v.xt2.vx) v(vcm)
foreach level 1 2
  let ix = -i(v.xt{$level}.vx)
  let vx = v(xt{$level}.x) - v(vcm)
  let tone = ix*0 + frequency
  wrdata fit_tone{$level}.txt ix vx tone
end
.endc
.end
