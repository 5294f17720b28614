* function: the whole filter from power-up in range A, through a change to range B and back
.include ../spice/wispbq.spice
.param vdd=1.8
.param ramp=100n
.param tab=2000n      ; the keepers need about ten time constants of 200 ns after power-up
.param tba=3000n      ; the post settles each range over the 400 ns before a change or the end
.param fa=53.1e6
.param fb=26.55e6
.csparam tab={tab}
.csparam plates={tab - 4/fa}

* SUPPLY, REFERENCES
* Every supply and reference ramps from 0 V, and the run starts with uic, so the bottom plates
* start where a real power-up leaves them.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vmid mid 0 pwl(0 0 {ramp} {vdd/2})
vcm vcms 0 pwl(0 0 {ramp} {vdd/2})
rcm vcms vcm 10
iref 0 iref pwl(0 0 {ramp} 25u)
vrng rngs 0 pwl(0 0 {tab} 0 {tab+1n} {vdd} {tba} {vdd} {tba+1n} 0)
rrng rngs rng 1k

* SOURCE, FILTER, LOAD
* The tone moves to the centre of each range with its phase kept, so the input itself has no step.
bin mid inx i = 5u*sin(2*pi*(time < {tab} ? {fa}*time : time < {tba} ? {fa*tab} + {fb}*(time - {tab})
+ : {fa*tab + fb*(tba - tab)} + {fa}*(time - {tba})))
vin inx in 0
rs in mid 50k
cs in mid 0.2p
xdut in out vcm rng iref vdd 0 wispbq
cl out mid 0.2p
vs out l 0
rl l mid 200

.control
set num_threads=1
save vs#branch vin#branch rng xdut.xbq1.xbank_p1 xdut.xbq1.xbank_p2 xdut.xbq2.xbank_p1 xdut.xbq2.xbank_p2
tran 0.2n 4000n 0 0.2n uic

* BOTTOM PLATES BEFORE THE FIRST CHANGE
* mean over the last four periods of the tone in range A
let p11 = 1e3*v(xdut.xbq1.xbank_p1)
let p12 = 1e3*v(xdut.xbq1.xbank_p2)
let p21 = 1e3*v(xdut.xbq2.xbank_p1)
let p22 = 1e3*v(xdut.xbq2.xbank_p2)
meas tran plate1_c1b_mv avg p11 from=$&plates to=$&tab
meas tran plate1_c2b_mv avg p12 from=$&plates to=$&tab
meas tran plate2_c1b_mv avg p21 from=$&plates to=$&tab
meas tran plate2_c2b_mv avg p22 from=$&plates to=$&tab

let iout = i(vs)
let isrc = i(vin)
let range = v(rng)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata function.txt iout isrc range
.endc
.end
