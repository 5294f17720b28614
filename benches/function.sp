* function: the whole filter in transient, a tone at each range's centre through a RANGE change
.include ../spice/biquad.spice
.include ../spice/wispbq.spice
.param vdd=1.8

* SUPPLY, REFERENCES
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vcm vcms 0 {vdd/2}
rcm vcms vcm 10
iref 0 iref 25u
rref iref 0 1meg
vrng rngs 0 pulse(0 {vdd} 600n 1n 1n 1 2)
rrng rngs rng 1k

* SOURCE, FILTER, LOAD
* tone A up to the range change, then tone B; vin senses the source current
bin mid inx i = time < 600n ? 5u*sin(2*pi*53.1e6*time) : 5u*sin(2*pi*26.55e6*(time - 600n))
vin inx in 0
rs in mid 50k
cs in mid 0.2p
xdut in out vcm rng iref vdd 0 wispbq
cl out mid 0.2p
vs out l 0
rl l mid 200

.control
set num_threads=1
tran 0.2n 1500n 0 0.2n
let iout = i(vs)
let isrc = i(vin)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata function.txt iout isrc
.endc
.end
