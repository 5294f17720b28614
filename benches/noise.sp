* noise: input-referred noise current of the whole filter, range A and range B
.include ../spice/wispbq.spice
.param vdd=1.8

* SUPPLY, REFERENCES
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vcma vcmsa 0 {vdd/2}
rcma vcmsa vcma 10
vcmb vcmsb 0 {vdd/2}
rcmb vcmsb vcmb 10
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
noise v(la,mid) iina dec 50 5e6 2e8
setplot noise1
wrdata noise_a.txt inoise_spectrum
noise v(lb,mid) iinb dec 50 2e6 1e8
setplot noise3
wrdata noise_b.txt inoise_spectrum
.endc
.end
