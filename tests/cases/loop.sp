Three-pole unilateral loop broken by the double-injection probe, for the loop tests
* T = g1 g2 g3 / (Y1 Y2 (Ys + Yd)) = 4 / (1 + jf/100meg)^3
Rs s 0 2k
Cs s 0 1p
G1 m1 0 s 0 1m
R1 m1 0 1k
C1 m1 0 1.591549p
G2 m2 0 m1 0 1m
R2 m2 0 1k
C2 m2 0 1.591549p
G3 d 0 m2 0 4m
Rd d 0 2k
Cd d 0 0.591549p
Vprobe d s DC 0 AC 1
Iprobe 0 s DC 0 AC 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 10g
let vd = v(d)
let vs = v(s)
let ip = i(vprobe)
wrdata loop_v.dat vd vs ip
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1meg 10g
let vd = v(d)
let vs = v(s)
let ip = i(vprobe)
wrdata loop_i.dat vd vs ip
.endc
.end
