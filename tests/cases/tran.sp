Square-law and linear stages driven by a 53.1 MHz tone, for the thd and tone tests
* out = in + 0.05 in^2, so HD2 is 0.025 and THD is -32.04 dB
* lin = 3 in + 0.5, a gain of 9.54 dB
Vin in 0 SIN(0 1 53.1meg)
Rin in 0 1k
Bout out 0 V = v(in) + 0.05*v(in)*v(in)
Blin lin 0 V = 3*v(in) + 0.5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.235405n 112.99435n 0 0.2n
wrdata tran_raw.dat v(in) v(lin)
set numdgt=15
tran 0.235405n 112.99435n 0 0.05n
linearize v(out)
wrdata tran_lin.dat v(out)
.endc
.end
