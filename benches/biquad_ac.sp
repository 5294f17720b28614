* biquad_ac: one extracted biquad in range A, loaded by the input of the next biquad
* signoff supplies the biquad, drawn and extracted
.include ../build/xschem/bias.sub.spice
.param vdd=1.8

* SUPPLY, REFERENCES
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vcm vcms 0 {vdd/2}
rcm vcms vcm 10
xcv vcm 0 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
iref 0 iref 25u
vrng rngs 0 0
rrng rngs rng 1k
xbias iref ibp1 ibx1 ibp2 ibx2 ibp3 ibx3 ibp4 ibx4 vdd 0 bias

* SOURCE, DUT, NEXT BIQUAD AS ITS LOAD
iin mid in dc 0 ac 1
rs in mid 50k
cs in mid 0.2p
xdut in out in in xf1 xf1 vcm rng ibp1 ibx1 ibp2 ibx2 vdd 0 biquad
vo out nxt 0
xnext nxt out2 nxt nxt xf2 xf2 vcm rng ibp3 ibx3 ibp4 ibx4 vdd 0 biquad
cl out2 mid 0.2p
rl out2 mid 200

.control
set num_threads=1
ac dec 100 2e6 1e9
let ha = i(vo)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata biquad_ac.txt ha
.endc
.end
