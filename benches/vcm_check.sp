* vcm_check: the whole filter in both ranges with VCM through rvcm
.include ../spice/wispbq.spice
.param vdd=1.8
.param rvcm=10

* SUPPLY, REFERENCES
* ngspice refuses a resistor of zero, so 0 Ohm is taken as 1 uOhm
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vcma vcmsa 0 {vdd/2}
rcma vcmsa vcma {max(rvcm, 1e-6)}
vcmb vcmsb 0 {vdd/2}
rcmb vcmsb vcmb {max(rvcm, 1e-6)}
irefa 0 irefa 25u
irefb 0 irefb 25u
vrngl rngsa 0 0
rrnga rngsa rnga 1k
vrngh rngsb 0 {vdd}
rrngb rngsb rngb 1k

* RANGE A
iina mid ina dc 0 ac 1
rsa ina mid 50k
csa ina mid 0.2p
xa ina outa vcma rnga irefa vdd 0 wispbq
cla outa mid 0.2p
vsa outa la 0
rla la mid 200

* RANGE B
iinb mid inb dc 0 ac 1
rsb inb mid 50k
csb inb mid 0.2p
xb inb outb vcmb rngb irefb vdd 0 wispbq
clb outb mid 0.2p
vsb outb lb 0
rlb lb mid 200

.control
set num_threads=1
ac dec 100 2e6 1e9
let ha = i(vsa)
let hb = i(vsb)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata ac.txt ha hb
let ripple_a_mv_per_ua = 1e3*1e-6*mag(v(vcma))
meas ac vcm_ripple_a_mv_per_ua max ripple_a_mv_per_ua
.endc
.end
