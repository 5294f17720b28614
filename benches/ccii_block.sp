* ccii_block: the conveyor alone in its two positions at 53.1 MHz and 5 fc
.param vdd=1.8

* SUPPLY AND BIAS (10 uA out of each bias pin, as the bias mirror takes it)
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ibpf ibpf 0 10u
ibxf ibxf 0 10u
ibpi ibpi 0 10u
ibxi ibxi 0 10u
ibps ibps 0 10u
ibxs ibxs 0 10u

* FILTER POSITION: Y driven, X into R2 and C2, Z into a short to VCM
vyf yf vcm dc 0 ac 1
xf yf xpf xpf zf ibpf ibxf vdd 0 ccii
vxf xpf xlf 0
xr2 xlf bf 0 sky130_fd_pr__res_high_po_1p41 l=5.3
xc2 bf 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
vzf zf vcm 0

* INPUT POSITION: current into X through the source, RD and CD on X, Z into a short
iini vcm ini dc 0 ac 1
rsi ini vcm 50k
csi ini vcm 0.2p
xi vcm xpi xpi zi ibpi ibxi vdd 0 ccii
vxi ini xpi 0
xrd ini ndi 0 sky130_fd_pr__res_high_po_2p85 l=3.13
xcd ndi 0 sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
vzi zi vcm 0

* SOURCE ALONE ON X, loop broken by Tian's probe
iins vcm ins dc 0
rss ins vcm 50k
css ins vcm 0.2p
xs vcm ins sns zs ibps ibxs vdd 0 ccii
vps ins sns dc 0 ac 0
ips 0 sns dc 0 ac 0
vzs zs vcm 0

.control
set num_threads=1
set numdgt=6
op
let z_idle_filter_ua = 1e6*i(vzf)
let z_idle_input_ua = 1e6*i(vzi)
let gm_ratio = @m.xf.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xf.xm3.msky130_fd_pr__pfet_01v8[gm]
let x_idle_ua = 1e6*(@m.xf.xpx0.msky130_fd_pr__pfet_01v8_lvt[id]+@m.xf.xpx1.msky130_fd_pr__pfet_01v8_lvt[id]+@m.xf.xpx2.msky130_fd_pr__pfet_01v8_lvt[id]+@m.xf.xpx3.msky130_fd_pr__pfet_01v8_lvt[id])
print z_idle_filter_ua z_idle_input_ua x_idle_ua gm_ratio

ac dec 100 1e6 1e9
* alpha = I_Z/I_X; I_X leaves the X pin, I_Z leaves Z into the short
let alpha_f = mag(i(vzf)/i(vxf))
let alpha_i = mag(i(vzi)/(-i(vxi)))
* X-port impedance from the tracking error: Z_x = (V_Y - V_X)/I_X
let zxf = (v(yf) - v(xpf))/i(vxf)
let zxi = (0 - v(xpi))/(-i(vxi))
let rxf = real(zxf)
let lxf_nh = 1e9*imag(zxf)/(2*pi*frequency)
let rxi = real(zxi)
let lxi_nh = 1e9*imag(zxi)/(2*pi*frequency)
meas ac alpha_filter_fc find alpha_f at=53.1e6
meas ac alpha_filter_5fc find alpha_f at=265.5e6
meas ac alpha_input_fc find alpha_i at=53.1e6
meas ac alpha_input_5fc find alpha_i at=265.5e6
meas ac rx_filter_ohm find rxf at=53.1e6
meas ac lx_filter_nh find lxf_nh at=53.1e6
meas ac rx_input_ohm find rxi at=53.1e6
meas ac lx_input_nh find lxi_nh at=53.1e6

set wr_singlescale
set wr_vecnames
set numdgt=12
alter vps acmag=1
ac dec 40 1e6 1e10
let vd = v(ins)
let vs = v(sns)
let ip = i(vps)
wrdata tian_source_v.txt vd vs ip
alter vps acmag=0
alter ips acmag=1
ac dec 40 1e6 1e10
let vd = v(ins)
let vs = v(sns)
let ip = i(vps)
wrdata tian_source_i.txt vd vs ip
.endc
.end
