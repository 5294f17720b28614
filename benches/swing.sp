* swing: V_DS - V_DSsat of each conveyor's tail and top stack over the THD tone, range A
.include ../spice/wispbq.spice
.param vdd=1.8
.param vcm_shift=0 iref_dc=25u

* SUPPLY, REFERENCES
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vcm vcms 0 {vdd/2 + vcm_shift}
rcm vcms vcm 10
iref 0 iref {iref_dc}
vrng rngs 0 0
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
ac dec 200 5e6 5e8
let ga = mag(i(vs))
let dga = deriv(ga)
meas ac fa when dga=0 fall=1
let step = 1e-13*floor(1e13/(128*fa))
let tone = 1/(128*step)
print tone > tone.txt
let stop = 1536*step
alter @iin[sin] = [ 0 10u $&tone ]

* one unit of each device, the units of a row share their bias
save @m.xdut.xbq1.xin.xmt0.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbq1.xin.xmt0.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xbq1.xin.xpx0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq1.xin.xpx0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbq1.xin.xpxc0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq1.xin.xpxc0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbq1.xin.xpz0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq1.xin.xpz0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbq1.xin.xpzc0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq1.xin.xpzc0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbq1.xfil.xmt0.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbq1.xfil.xmt0.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xbq1.xfil.xpx0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq1.xfil.xpx0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbq1.xfil.xpxc0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq1.xfil.xpxc0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbq1.xfil.xpz0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq1.xfil.xpz0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbq1.xfil.xpzc0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq1.xfil.xpzc0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbq2.xin.xmt0.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbq2.xin.xmt0.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xbq2.xin.xpx0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq2.xin.xpx0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbq2.xin.xpxc0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq2.xin.xpxc0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbq2.xin.xpz0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq2.xin.xpz0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbq2.xin.xpzc0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq2.xin.xpzc0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbq2.xfil.xmt0.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbq2.xfil.xmt0.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xbq2.xfil.xpx0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq2.xfil.xpx0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbq2.xfil.xpxc0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq2.xfil.xpxc0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbq2.xfil.xpz0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq2.xfil.xpz0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbq2.xfil.xpzc0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq2.xfil.xpzc0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran $&step $&stop 0 $&step
wrdata swing.txt @m.xdut.xbq1.xin.xmt0.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbq1.xin.xmt0.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xbq1.xin.xpx0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq1.xin.xpx0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbq1.xin.xpxc0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq1.xin.xpxc0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbq1.xin.xpz0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq1.xin.xpz0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbq1.xin.xpzc0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq1.xin.xpzc0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbq1.xfil.xmt0.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbq1.xfil.xmt0.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xbq1.xfil.xpx0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq1.xfil.xpx0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbq1.xfil.xpxc0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq1.xfil.xpxc0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbq1.xfil.xpz0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq1.xfil.xpz0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbq1.xfil.xpzc0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq1.xfil.xpzc0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbq2.xin.xmt0.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbq2.xin.xmt0.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xbq2.xin.xpx0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq2.xin.xpx0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbq2.xin.xpxc0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq2.xin.xpxc0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbq2.xin.xpz0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq2.xin.xpz0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbq2.xin.xpzc0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq2.xin.xpzc0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbq2.xfil.xmt0.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbq2.xfil.xmt0.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xbq2.xfil.xpx0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq2.xfil.xpx0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbq2.xfil.xpxc0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq2.xfil.xpxc0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbq2.xfil.xpz0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq2.xfil.xpz0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbq2.xfil.xpzc0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbq2.xfil.xpzc0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.endc
.end
