* biquad: one current-mode band-pass section, input conveyor then filter conveyor
* IN carries the damper; each conveyor's X and XS are pins, joined at the level above

.subckt biquad IN OUT XI XSI XF XSF VCM RANGE IBP1 IBX1 IBP2 IBX2 VDD VSS

* INPUT CONVEYOR AND DAMPER
xin VCM XI XSI A IBP1 IBX1 VDD VSS ccii
xrd IN nd VSS sky130_fd_pr__res_high_po_1p41 l=3.14       ; RD = 1 kOhm, low enough for the loop with a 0.2 pF source
xcd nd VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50           ; CD = 5 pF, so RD alone damps the input X from fc up

* FIRST POLE
xr1 A VCM VSS sky130_fd_pr__res_high_po_1p41 l=5.3        ; R1 = 1.5 kOhm

* FILTER CONVEYOR AND SECOND POLE
xfil A XF XSF OUT IBP2 IBX2 VDD VSS ccii
xr2 XF B VSS sky130_fd_pr__res_high_po_1p41 l=5.3         ; R2 = 1.5 kOhm

* CAPACITOR BANK
xbank A B RANGE IBP1 VDD VSS capbank

.ends
