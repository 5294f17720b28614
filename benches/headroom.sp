* headroom: midband gain and the input stages' V_DS margins as the bench lowers its own supply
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
iin mid in dc 0 ac 1
rs in mid 50k
cs in mid 0.2p
xdut in out vcm rng iref vdd 0 wispbq
cl out mid 0.2p
vs out l 0
rl l mid 200

.control
set num_threads=1
set numdgt=12
echo "vdd gain_db" > headroom.txt
foreach supply 1.80 1.78 1.76 1.74 1.72 1.70 1.68 1.66 1.64 1.62 1.60 1.58 1.56 1.54 1.52 1.50 1.48 1.46 1.44 1.42 1.40
  let half = $supply/2
  alter vdd dc = $supply
  alter vmid dc = $&half
  alter vcm dc = $&half
  op
  show m : vds vdsat id > devices_{$supply}.txt
  ac dec 50 1e7 2e8
  let gain = db(vecmax(mag(i(vs))))
  echo "$supply $&gain" >> headroom.txt
end
.endc
.end
