* thd: distortion of a 10 uA peak tone at the centre, range A then range B
.include ../spice/wispbq.spice
.param vdd=1.8
.param vcm_shift=0 iref_dc=25u
.param rload=200 vret=0

* SUPPLY, REFERENCES
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vcm vcms 0 {vdd/2 + vcm_shift}
rcm vcms vcm 10
iref 0 iref {iref_dc}
vrng rngs 0 pulse(0 0 0 1n 1n 1 2)
rrng rngs rng 1k

* SOURCE, FILTER, LOAD
iin mid in dc 0 ac 1 sin(0 10u 53.1e6)
rs in mid 50k
cs in mid 0.2p
xdut in out vcm rng iref vdd 0 wispbq
cl out mid 0.2p
vs out l 0
rl l ret {rload}
* load returned vret off the VCM pin's level
vlr ret 0 {vdd/2 + vcm_shift + vret}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op
let high = v(vdd)
set vhigh = $&high

* RANGE A
ac dec 200 5e6 5e8
let ga = mag(i(vs))
let dga = deriv(ga)
meas ac fa when dga=0 fall=1
let step = 1e-13*floor(1e13/(128*fa))
let tone = 1/(128*step)
print tone > tone_a.txt
let stop = 3072*step
alter @iin[sin] = [ 0 10u $&tone ]
tran $&step $&stop 0 $&step
linearize i(vs)
let ia = i(vs)
wrdata thd_a.txt ia

* RANGE B
alter @vrng[pulse] = [ $vhigh $vhigh 0 1n 1n 1 2 ]
ac dec 200 2e6 2e8
let gb = mag(i(vs))
let dgb = deriv(gb)
meas ac fb when dgb=0 fall=1
let step = 1e-13*floor(1e13/(128*fb))
let tone = 1/(128*step)
print tone > tone_b.txt
let stop = 3072*step
alter @iin[sin] = [ 0 10u $&tone ]
tran $&step $&stop 0 $&step
linearize i(vs)
let ib = i(vs)
wrdata thd_b.txt ib
.endc
.end
