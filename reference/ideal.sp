* ideal: the whole filter with transistor conveyors against the same filter with ideal conveyors
.include ../spice/wispbq.spice
.include ccii_ideal.spice
.include ../build/reference/biquad_ideal.spice
.include ../build/reference/wispbq_ideal.spice
.param vdd=1.8

* SUPPLY
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* RANGE A, TRANSISTORS
vcma vcmsa 0 {vdd/2}
rcma vcmsa vcma 10
irefa 0 irefa 25u
vrnga rngsa 0 0
rrnga rngsa rnga 1k
iina mid ina dc 0 ac 1
rsa ina mid 50k
csa ina mid 0.2p
xa ina outa vcma rnga irefa vdd 0 wispbq
cla outa mid 0.2p
vsa outa la 0
rla la mid 200

* RANGE B, TRANSISTORS
vcmb vcmsb 0 {vdd/2}
rcmb vcmsb vcmb 10
irefb 0 irefb 25u
vrngb rngsb 0 {vdd}
rrngb rngsb rngb 1k
iinb mid inb dc 0 ac 1
rsb inb mid 50k
csb inb mid 0.2p
xb inb outb vcmb rngb irefb vdd 0 wispbq
clb outb mid 0.2p
vsb outb lb 0
rlb lb mid 200

* RANGE A, IDEAL CONVEYORS
vcmai vcmsai 0 {vdd/2}
rcmai vcmsai vcmai 10
irefai 0 irefai 25u
vrngai rngsai 0 0
rrngai rngsai rngai 1k
iinai mid inai dc 0 ac 1
rsai inai mid 50k
csai inai mid 0.2p
xai inai outai vcmai rngai irefai vdd 0 wispbq_ideal
clai outai mid 0.2p
vsai outai lai 0
rlai lai mid 200

* RANGE B, IDEAL CONVEYORS
vcmbi vcmsbi 0 {vdd/2}
rcmbi vcmsbi vcmbi 10
irefbi 0 irefbi 25u
vrngbi rngsbi 0 {vdd}
rrngbi rngsbi rngbi 1k
iinbi mid inbi dc 0 ac 1
rsbi inbi mid 50k
csbi inbi mid 0.2p
xbi inbi outbi vcmbi rngbi irefbi vdd 0 wispbq_ideal
clbi outbi mid 0.2p
vsbi outbi lbi 0
rlbi lbi mid 200

.control
set num_threads=1
ac dec 100 2e6 1e9
let ha = i(vsa)
let hb = i(vsb)
let hai = i(vsai)
let hbi = i(vsbi)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata ideal.txt ha hb hai hbi
.endc
.end
