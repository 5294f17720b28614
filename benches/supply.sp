* supply: idle VDD current of the whole filter, from a transient
.include ../spice/wispbq.spice
.param vdd=1.8

* SUPPLY, REFERENCES
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vcm vcms 0 {vdd/2}
rcm vcms vcm 10
iref 0 iref 25u
vrng rngs 0 pulse(0 0 0 1n 1n 1 2)
rrng rngs rng 1k

* SOURCE, FILTER, LOAD
iin mid in dc 0
rs in mid 50k
cs in mid 0.2p
xdut in out vcm rng iref vdd 0 wispbq
cl out mid 0.2p
vs out l 0
rl l mid 200

.control
set num_threads=1
tran 0.5n 300n
meas tran iavg avg i(vdd) from=200n to=300n
let idd_ma = -1e3*iavg
print idd_ma
.endc
.end
