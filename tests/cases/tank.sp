Parallel RLC tank, current in and resistor current out, for the reader tests
I1 0 a DC 0 AC 1
R1 a 0 450
L1 a 0 900n
C1 a 0 10p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1meg 1g
let h = v(a)/450
wrdata tank_ac.dat h
noise v(a) I1 dec 20 1meg 1g
setplot noise1
wrdata tank_noise.dat inoise_spectrum onoise_spectrum
.endc
.end
