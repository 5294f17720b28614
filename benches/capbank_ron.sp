* capbank_ron: on-resistance of a bottom-plate switch in range B
.param vdd=1.8 iref_dc=25u

vdd vdd 0 {vdd}
vrng rng 0 {vdd}
vcm vcm 0 {vdd/2}
* A and B held at mid-rail, so each switch carries only the test current
ra a vcm 10
rb b vcm 10
* IBP from a copy of the conveyor's bias diode, so the bank sees its bias as in the filter
ibp ibp 0 {9.86u*iref_dc/25u}   ; IBP1 carries 9.86 uA in the filter at tt with IREF 25 uA
xbp ibp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xbank a b rng ibp vdd 0 capbank
itest 0 xbank.p1 dc 0 ac 1

.control
set num_threads=1
* at 1 kHz C1B is open, so the test current sees the switch alone
ac lin 1 1e3 1e3
let ron_ohm = mag(v(xbank.p1))
print ron_ohm
.endc
.end
