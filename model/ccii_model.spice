* CONVEYOR MODEL, in place of the transistor cell ccii
* X and XS are joined at the level above, so XS is left to that join. The bias mirror sinks its current
* from IBP into a noiseless resistor that sets the pin near the voltage of the transistor's diode.
.subckt ccii Y X XS Z IBP IBX VDD VSS
n1 Y X Z IBX VDD VSS ccii_fitted
rbp VDD IBP {ccii_rbp} noisy=0
.ends

* MODEL CARD, from the .param lines that bqmeas fit writes
.model ccii_fitted ccii_va
+ ibx_1={ccii_ibx_1} ibx_2={ccii_ibx_2} vbx={ccii_vbx} rbx={ccii_rbx}
+ alpha_1={ccii_alpha_1} fp1_1={ccii_fp1_1} fp2_1={ccii_fp2_1} fz_1={ccii_fz_1}
+ alpha_2={ccii_alpha_2} fp1_2={ccii_fp1_2} fp2_2={ccii_fp2_2} fz_2={ccii_fz_2}
+ rx_1={ccii_rx_1} lx_1={ccii_lx_1} kx_1={ccii_kx_1} cx_1={ccii_cx_1} beta_1={ccii_beta_1}
+ rx_2={ccii_rx_2} lx_2={ccii_lx_2} kx_2={ccii_kx_2} cx_2={ccii_cx_2} beta_2={ccii_beta_2}
+ vos_1={ccii_vos_1} cy_1={ccii_cy_1} gz_1={ccii_gz_1} cz_1={ccii_cz_1} iz0_1={ccii_iz0_1}
+ vos_2={ccii_vos_2} cy_2={ccii_cy_2} gz_2={ccii_gz_2} cz_2={ccii_cz_2} iz0_2={ccii_iz0_2}
+ ix0_1={ccii_ix0_1} a2_1={ccii_a2_1} a3_1={ccii_a3_1} knee_1={ccii_knee_1} rcut_1={ccii_rcut_1}
+ ix0_2={ccii_ix0_2} a2_2={ccii_a2_2} a3_2={ccii_a3_2} knee_2={ccii_knee_2} rcut_2={ccii_rcut_2}
+ l2_1={ccii_l2_1} l3_1={ccii_l3_1} l2_2={ccii_l2_2} l3_2={ccii_l3_2}
+ inx_1={ccii_inx_1} fcx_1={ccii_fcx_1} eny_1={ccii_eny_1} fcy_1={ccii_fcy_1}
+ inx_2={ccii_inx_2} fcx_2={ccii_fcx_2} eny_2={ccii_eny_2} fcy_2={ccii_fcy_2}
