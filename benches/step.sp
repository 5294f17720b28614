* step: biquad 1 stepped by a current, loaded by biquad 2, range A and range B side by side
.param vdd=1.8

* FILTER WITH THE BIQUADS ON SEPARATE PINS
* A copy of the wispbq top level with biquad 1's OUT and biquad 2's IN apart, so that an ammeter
* can sit between them. tests/test_step_deck.py fails when the copy no longer matches.
.subckt opened IN OUT OUT1 IN2 VCM RANGE IREF VDD VSS
xbias IREF ibp1 ibx1 ibp2 ibx2 ibp3 ibx3 ibp4 ibx4 VDD VSS bias
xbq1 IN OUT1 IN IN xf1 xf1 VCM RANGE ibp1 ibx1 ibp2 ibx2 VDD VSS biquad
xbq2 IN2 OUT IN2 IN2 xf2 xf2 VCM RANGE ibp3 ibx3 ibp4 ibx4 VDD VSS biquad
xcv1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xcv2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
.ends

* SUPPLY, REFERENCES
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vcma vcmsa 0 {vdd/2}
rcma vcmsa vcma 10
vcmb vcmsb 0 {vdd/2}
rcmb vcmsb vcmb 10
irefa 0 irefa 25u
irefb 0 irefb 25u
vrnga rngsa 0 0
rrnga rngsa rnga 1k
vrngb rngsb 0 {vdd}
rrngb rngsb rngb 1k

* RANGE A
iina mid xa pwl(0 0 20n 0 21n 5u)
vina xa ina 0
rsa ina mid 50k
csa ina mid 0.2p
xa ina outa o1a i2a vcma rnga irefa vdd 0 opened
vma o1a i2a 0
cla outa mid 0.2p
rla outa mid 200

* RANGE B
iinb mid xb pwl(0 0 20n 0 21n 5u)
vinb xb inb 0
rsb inb mid 50k
csb inb mid 0.2p
xb inb outb o1b i2b vcmb rngb irefb vdd 0 opened
vmb o1b i2b 0
clb outb mid 0.2p
rlb outb mid 200

.control
set num_threads=1
save vina#branch vma#branch vinb#branch vmb#branch
* The bottom-plate keepers leave a tail of about 200 ns in range A, so the post takes the final value
* 1 us after the step.
tran 0.1n 1200n 0 0.2n
let ina = i(vina)
let ia = i(vma)
let inb = i(vinb)
let ib = i(vmb)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata step.txt ina ia inb ib
.endc
.end
