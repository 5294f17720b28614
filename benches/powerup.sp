* powerup: the whole filter from power-up with IREF 1 us after VDD, no tone, then B, A and B again
.include ../spice/wispbq.spice
.param vdd=1.8 iref_dc=25u
.param ramp=100n
.param tref=1000n     ; IREF starts after VDD is up
.param settle=2000n   ; first change to range B after IREF
.param tab1={tref + settle}
.param tba={tab1 + 400n}
.param tab2={tba + 400n}
.param tend={tab2 + 400n}
.csparam settle={settle}
.csparam tab1={tab1}
.csparam tba={tba}
.csparam tab2={tab2}
.csparam tend={tend}

* SUPPLY, REFERENCES
* Every supply and reference ramps from 0 V and the run starts with uic, as in the function bench.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vmid mid 0 pwl(0 0 {ramp} {vdd/2})
vcm vcms 0 pwl(0 0 {ramp} {vdd/2})
rcm vcms vcm 10
iref 0 iref pwl(0 0 {tref} 0 {tref+ramp} {iref_dc})
vrng rngs 0 pwl(0 0 {tab1} 0 {tab1+1n} {vdd} {tba} {vdd} {tba+1n} 0 {tab2} 0 {tab2+1n} {vdd})
rrng rngs rng 1k

* SOURCE, FILTER, LOAD
rs in mid 50k
cs in mid 0.2p
xdut in out vcm rng iref vdd 0 wispbq
cl out mid 0.2p
vs out l 0
rl l mid 200

.control
set num_threads=1
save vs#branch vdd xdut.xbq1.xbank_on xdut.xbq2.xbank_on
tran 0.5n $&tend 0 0.5n uic

* OUTPUT CURRENT IN UA
* Each excursion is taken from the mean over the 100 ns before its edge, over the 300 ns after it.
let iout = 1e6*i(vs)
let before1 = tab1 - 100e-9
let before2 = tba - 100e-9
let before3 = tab2 - 100e-9
let after1 = tab1 + 300e-9
let after2 = tba + 300e-9
let after3 = tab2 + 300e-9
meas tran idle1 avg iout from=$&before1 to=$&tab1
meas tran idle2 avg iout from=$&before2 to=$&tba
meas tran idle3 avg iout from=$&before3 to=$&tab2

* STARTUP PULSE, over the ramps of VDD and IREF
meas tran start_hi max iout from=0 to=$&tab1
meas tran start_lo min iout from=0 to=$&tab1
let startup_pulse_ua = max(start_hi - idle1, idle1 - start_lo)

* EDGES
meas tran ab1_hi max iout from=$&tab1 to=$&after1
meas tran ab1_lo min iout from=$&tab1 to=$&after1
meas tran ba_hi max iout from=$&tba to=$&after2
meas tran ba_lo min iout from=$&tba to=$&after2
meas tran ab2_hi max iout from=$&tab2 to=$&after3
meas tran ab2_lo min iout from=$&tab2 to=$&after3
let first_ab_ua = max(ab1_hi - idle1, idle1 - ab1_lo)
let later_ba_ua = max(ba_hi - idle2, idle2 - ba_lo)
let later_ab_ua = max(ab2_hi - idle3, idle3 - ab2_lo)

* SWITCH GATE LINES BEFORE THE FIRST EDGE, as a fraction of VDD
* Both halves of a bank share their gate line, so one line a biquad covers the four switches.
let gate1 = v(xdut.xbq1.xbank_on)/v(vdd)
let gate2 = v(xdut.xbq2.xbank_on)/v(vdd)
meas tran gate1_max max gate1 from=$&before1 to=$&tab1
meas tran gate2_max max gate2 from=$&before1 to=$&tab1
let gate_before_ab = max(gate1_max, gate2_max)

print startup_pulse_ua first_ab_ua later_ba_ua later_ab_ua gate_before_ab
set wr_singlescale
set wr_vecnames
wrdata powerup.txt iout
.endc
.end
