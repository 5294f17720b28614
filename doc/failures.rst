Design failures
===============

Each note gives what failed, why, and what was done. Figures are on the schematic.

Inductive X peaked the filter at 110 MHz
   The first conveyor used L = 0.5 um for PX, PZ and the pair, and 100 fF of compensation. L_x came out near
   1.1 uH, which resonated with the 2 pF of CD and gave 32.6 dB at 110 MHz at tt. PX and PZ went to
   L = 0.35 um and the pair to L = 0.15 um, which cut C_G and the pair's capacitance on X.

Phase margin of 32 deg without compensation
   With the shorter devices and no capacitor at G, the filter conveyor's loop crossed at 685 MHz with 32 deg.
   The mirror node, X and the PX cascode node each took about 6 deg, and VPC, left floating at high
   frequency, took another 7 deg. VPC is now held by 1 pF to VDD and G by a 7 x 7 um MIM, which gives
   57.5 deg at tt and 50.5 deg at ss_cold in place.

Sinks, PX and tail out of saturation at ss_cold
   At ss, -40 C and 1.62 V the sinks sat 50 mV below V_DSsat, PX 25 mV below, and the tail had 15 mV left.
   The VNC diode went to L = 4 um, the VPC diode to L = 1.5 um, and the tail units to W = 7 um.

R1 and R2 were 1775 Ohm
   res_high_po of 1.41 um by 6.5 um measures 1775 Ohm, since its contacts add about 280 Ohm. The length is
   now 5.3 um, 1498.5 Ohm at tt.

Supply current over the limit in one mismatch sample
   The first supply bench gave 2.127 mA at tt and 2.218 mA in one of 30 mismatch samples. The narrow sink
   reference (1.2 um) gave 28.5 uA a unit in place of 25 uA, and the short pin mirrors spread the currents.
   The sink units went to W = 6 um, L = 2 um, the reference to 2.64 um by 2 um, and the pin mirrors to
   16 um by 2 um. It is now 2.05 mA, and 2.12 mA in the worst sample.

THD at the edge after the current cut
   With every conveyor at about 100 uA of X idle, thd_a was -40.3 dB at tt. The last filter conveyor carries
   the largest swing, so its IBX output of the bias mirror was raised to 13 uA (130 uA of X idle), which
   gives -45.1 dB. A tail of 80 uA in place of 100 uA, tried to save current, gave -42.0 dB and moved
   fc_a up to 57.9 MHz, so it was not kept.

THD missed at ff_hot (open)
   thd_a is -37.0 dB and thd_b -39.9 dB at ff_hot. The output of the first biquad alone already reads
   -41.3 dB there, against -49.2 dB at tt, so the first biquad's conveyors contribute even though their
   swing is small. HD2 dominates (-37.2 dB, HD3 -53.1 dB). In place at ff_hot the PX and PZ cascodes of the last filter
   conveyor sit 23 to 38 mV below V_DSsat, which is near 0.49 V a device at 125 C, so the PZ to PX copy
   depends on V(X) - V(Z). Three attempts are recorded:

   - IBX at 0.6, 0.6, 1.2 and 1.6 times 10 uA (biquad 1 input and filter, biquad 2 input and filter):
     -35.2 dB at ff_hot and -41.9 dB at tt. All four at 1.3 times gave -39.9 dB at ff_hot, but the supply
     would pass 2.2 mA.
   - Cascode units of PX and PZ widened from 2.5 to 4 um: the cascodes stayed below V_DSsat, and thd_a
     fell to -32.9 dB at ff_hot and -38.2 dB at tt.
   - PX, PZ and their cascodes all at 3.5 um, with CC cut to 5.5 um square to hold L_x: -32.7 dB at ff_hot,
     and loop_pm fell to 35 deg at ss_cold.

   The row stays open. The top stack needs its headroom at ff_hot back, which is work for the corners.

Bias mirror outputs near triode at ss_cold (open)
   At ss_cold the output cascodes of the bias mirror sit 12 mV below V_DSsat (42 mV for the 13 uA output),
   because the pin diodes of the conveyors leave about 0.77 V. The currents are still within a few percent,
   and no row moves, but the margin belongs to the corner work.

VCM check at 3.5% (open)
   The review's check wants fc within 1% of its value with an ideal VCM. With VCM through 10 Ohm fc_a moves
   from 53.46 to 55.34 MHz at tt. The R1 returns and the input conveyors' Y pins share that 10 Ohm, and 20 pF
   is 150 Ohm at 53 MHz, so on-chip decoupling can't make it small. 100 pF gave 4.3%.
