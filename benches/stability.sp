* stability: loop gain of the four conveyors in place, both ranges, by Tian's probe in each X to XS join
.param vdd=1.8

* SUPPLY, REFERENCES
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vrngl rngsa 0 0
vrngh rngsb 0 {vdd}

* FILTER FOR RANGE A: the top level wired here, with a probe in each join
vcma vcmsa 0 {vdd/2}
rcma vcmsa vcma 10
irefa 0 irefa 25u
rrnga rngsa rnga 1k
iina mid d_a1 dc 0
rsa d_a1 mid 50k
csa d_a1 mid 0.2p
xbiasa irefa ibp1a ibx1a ibp2a ibx2a ibp3a ibx3a ibp4a ibx4a vdd 0 bias
xbq1a d_a1 d_a3 d_a1 s_a1 d_a2 s_a2 vcma rnga ibp1a ibx1a ibp2a ibx2a vdd 0 biquad
xbq2a d_a3 outa d_a3 s_a3 d_a4 s_a4 vcma rnga ibp3a ibx3a ibp4a ibx4a vdd 0 biquad
xcv1a vcma 0 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xcv2a vcma 0 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
cla outa mid 0.2p
rla outa mid 200
vpa1 d_a1 s_a1 dc 0 ac 0
ipa1 0 s_a1 dc 0 ac 0
vpa2 d_a2 s_a2 dc 0 ac 0
ipa2 0 s_a2 dc 0 ac 0
vpa3 d_a3 s_a3 dc 0 ac 0
ipa3 0 s_a3 dc 0 ac 0
vpa4 d_a4 s_a4 dc 0 ac 0
ipa4 0 s_a4 dc 0 ac 0

* FILTER FOR RANGE B: the top level wired here, with a probe in each join
vcmb vcmsb 0 {vdd/2}
rcmb vcmsb vcmb 10
irefb 0 irefb 25u
rrngb rngsb rngb 1k
iinb mid d_b1 dc 0
rsb d_b1 mid 50k
csb d_b1 mid 0.2p
xbiasb irefb ibp1b ibx1b ibp2b ibx2b ibp3b ibx3b ibp4b ibx4b vdd 0 bias
xbq1b d_b1 d_b3 d_b1 s_b1 d_b2 s_b2 vcmb rngb ibp1b ibx1b ibp2b ibx2b vdd 0 biquad
xbq2b d_b3 outb d_b3 s_b3 d_b4 s_b4 vcmb rngb ibp3b ibx3b ibp4b ibx4b vdd 0 biquad
xcv1b vcmb 0 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xcv2b vcmb 0 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
clb outb mid 0.2p
rlb outb mid 200
vpb1 d_b1 s_b1 dc 0 ac 0
ipb1 0 s_b1 dc 0 ac 0
vpb2 d_b2 s_b2 dc 0 ac 0
ipb2 0 s_b2 dc 0 ac 0
vpb3 d_b3 s_b3 dc 0 ac 0
ipb3 0 s_b3 dc 0 ac 0
vpb4 d_b4 s_b4 dc 0 ac 0
ipb4 0 s_b4 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
foreach p a1 a2 a3 a4 b1 b2 b3 b4
  alter vp$p acmag=1
  ac dec 40 1e6 1e10
  let vd = v(d_$p)
  let vs = v(s_$p)
  let ip = i(vp$p)
  wrdata tian_{$p}_v.txt vd vs ip
  alter vp$p acmag=0
  alter ip$p acmag=1
  ac dec 40 1e6 1e10
  let vd = v(d_$p)
  let vs = v(s_$p)
  let ip = i(vp$p)
  wrdata tian_{$p}_i.txt vd vs ip
  alter ip$p acmag=0
end
.endc
.end
