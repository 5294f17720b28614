* capbank_hold: start-up hold of the capacitor bank, with IBP arriving after VDD and swept slowly
.param vdd=1.8 iref_dc=25u
.param ibp_nom={9.86u*iref_dc/25u}   ; IBP1 carries 9.86 uA in the filter at tt with IREF 25 uA
.param ramp=100n
.param tref=1000n
.param tend=3000n
.param tslow=10m      ; slow enough that CR lags the trip by well under 1% of IBP
.csparam vdd={vdd}
.csparam ibp_nom={ibp_nom}
.csparam tref={tref}
.csparam tend={tend}
.csparam tslow={tslow}

* SUPPLIES
* The bank has its own supply, so its current is read without the bias diode's.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vbank vddb 0 pwl(0 0 {ramp} {vdd})
vcm vcm 0 pwl(0 0 {ramp} {vdd/2})

* BANK, IBP AFTER VDD, RANGE LOW
ibp ibp 0 pwl(0 0 {tref} 0 {tref+ramp} {ibp_nom})
xbp ibp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
ra a vcm 10
rb b vcm 10
xbank a b 0 ibp vddb 0 capbank

* BANK WITH IBP ON A SLOW RAMP
vdds vdds 0 pwl(0 0 {ramp} {vdd})
vcms vcms 0 pwl(0 0 {ramp} {vdd/2})
islow ibps 0 pwl(0 0 {tref} 0 {tref+tslow} {ibp_nom})
xbps ibps ibps vdds vdds sky130_fd_pr__pfet_01v8_lvt l=2 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
ras as vcms 10
rbs bs vcms 10
xslow as bs 0 ibps vdds 0 capbank

.control
set num_threads=1
let half = vdd/2

* DELAY FROM THE IBP EDGE TO THE SWITCH GATE LINE
tran 0.5n $&tend 0 0.5n uic
meas tran released when v(xbank.on)=$&half fall=1 td=$&tref
let delay_ns = 1e9*(released - tref)

* STATIC CURRENT, released in range A
let settled = tend - 500e-9
let ibank = -1e6*i(vbank)
meas tran static_ua avg ibank from=$&settled to=$&tend

print delay_ns static_ua

* TRIP, as a fraction of the IBP fed at the end of the ramp
let stop = tref + tslow
let most = tslow/2000
tran 100n $&stop 0 $&most uic
meas tran tripped when v(xslow.ready)=$&half rise=1
let trip_pct = 100*(tripped - tref)/tslow
print trip_pct
.endc
.end
