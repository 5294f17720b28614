* intermod: two tones 1 MHz either side of the centre, range A then range B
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

* SOURCE OF TWO TONES, FILTER, LOAD
iin1 mid in dc 0 ac 1 sin(0 5u 52e6)
iin2 mid in dc 0 sin(0 5u 54e6)
rs in mid 50k
cs in mid 0.2p
xdut in out vcm rng iref vdd 0 wispbq
cl out mid 0.2p
vs out l 0
rl l mid 200

* The tones sit on a 1 MHz grid next to the centre, so one 1 us window samples both coherently.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op
let supply = v(vdd)
set vhigh = $&supply
set step = 0.48828125n
set stop = 3u

* RANGE A
ac dec 200 5e6 5e8
let ga = mag(i(vs))
let dga = deriv(ga)
meas ac fa when dga=0 fall=1
let centre = 1e6*floor(fa/1e6 + 0.5)
let low = centre - 1e6
let high = centre + 1e6
print centre > centre_a.txt
set low = "$&low"
set high = "$&high"
foreach peak 2.5u 5u 10u
  alter @iin1[sin] = [ 0 $peak $low ]
  alter @iin2[sin] = [ 0 $peak $high ]
  tran $step $stop 0 $step
  linearize i(vs)
  let iout = i(vs)
  wrdata imd_a_$peak iout
end

* RANGE B
alter @vrng[pulse] = [ $vhigh $vhigh 0 1n 1n 1 2 ]
ac dec 200 2e6 2e8
let gb = mag(i(vs))
let dgb = deriv(gb)
meas ac fb when dgb=0 fall=1
let centre = 1e6*floor(fb/1e6 + 0.5)
let low = centre - 1e6
let high = centre + 1e6
print centre > centre_b.txt
set low = "$&low"
set high = "$&high"
foreach peak 2.5u 5u 10u
  alter @iin1[sin] = [ 0 $peak $low ]
  alter @iin2[sin] = [ 0 $peak $high ]
  tran $step $stop 0 $step
  linearize i(vs)
  let iout = i(vs)
  wrdata imd_b_$peak iout
end
.endc
.end
