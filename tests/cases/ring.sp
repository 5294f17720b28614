Parallel RLC tank with a Q of 1, stepped up and down by a current with 1 ns edges, for the step tests
I1 0 x PWL(0 0 10n 0 11n 5u 110n 5u 111n 0)
Vs x a 0
R1 a 0 300
L1 a 0 900n
C1 a 0 10p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 0.25n 210n 0 0.25n
let iout = v(a)/300
let isrc = i(Vs)
wrdata ring.dat iout isrc
.endc
.end
