* margins: V_DS - V_DSsat of the conveyors and the bias mirror at the operating point
.include ../spice/wispbq.spice
.param vdd=1.8

* SUPPLY, REFERENCES
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vcm vcms 0 {vdd/2}
rcm vcms vcm 10
iref 0 iref 25u
vrng rngs 0 0
rrng rngs rng 1k

* SOURCE, FILTER, LOAD
iin mid in dc 0
rs in mid 50k
cs in mid 0.2p
* show prints 21 characters of each device path, and the post fails on a judged device whose path it cuts,
* so the instance names on the way down stay short.
xdut in out vcm rng iref vdd 0 wispbq
cl out mid 0.2p
vs out l 0
rl l mid 200

.control
set num_threads=1
op
show m : vds vdsat id > devices.txt
.endc
.end
