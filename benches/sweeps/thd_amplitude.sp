* thd_amplitude: gain and THD of a tone at the centre against its peak, range A then range B
.include header.spice
.include filter.spice

* SUPPLY, REFERENCES
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vcm vcms 0 {vdd/2}
rcm vcms vcm 10
iref 0 iref 25u
vrng rngs 0 pulse(0 0 0 1n 1n 1 2)
rrng rngs rng 1k

* SOURCE, FILTER, LOAD
iin mid in dc 0 ac 1 sin(0 10u 53.1e6)
rs in mid 50k
cs in mid 0.2p
xdut in out vcm rng iref vdd 0 wispbq
cl out mid 0.2p
vs out l 0
rl l mid 200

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
set tone = "$&tone"
set step = "$&step"
set stop = "$&stop"
foreach peak 1u 2u 5u 10u 15u 20u 25u 30u 35u 40u
  alter @iin[sin] = [ 0 $peak $tone ]
  tran $step $stop 0 $step
  linearize i(vs)
  let iout = i(vs)
  wrdata thd_a_$peak iout
end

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
set tone = "$&tone"
set step = "$&step"
set stop = "$&stop"
foreach peak 1u 2u 5u 10u 15u 20u 25u 30u 35u 40u
  alter @iin[sin] = [ 0 $peak $tone ]
  tran $step $stop 0 $step
  linearize i(vs)
  let iout = i(vs)
  wrdata thd_b_$peak iout
end
.endc
.end
