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

THD missed at ff_hot (first cut)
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

   The top stack needed its headroom at ff_hot back, which the corner work below took up.

Bias mirror outputs near triode at ss_cold (first cut)
   At ss_cold the output cascodes of the bias mirror sit 12 mV below V_DSsat (42 mV for the 13 uA output),
   because the pin diodes of the conveyors leave about 0.77 V. The currents are still within a few percent,
   and no row moves. The corner work below closed it.

VCM check at 3.5% (first cut)
   The review's check wants fc within 1% of its value with an ideal VCM. With VCM through 10 Ohm fc_a moves
   from 53.46 to 55.34 MHz at tt. The R1 returns and the input conveyors' Y pins share that 10 Ohm, and 20 pF
   is 150 Ohm at 53 MHz, so on-chip decoupling can't make it small. 100 pF gave 4.3%.

Corner work
-----------

Figures in this part are on the schematic unless they say extracted. Schematic runs were made with the
biquad's estimated wire loads in place, before the layout replaced them. Runs of 2026-12-24.

X port set the centre frequency
   The first cut gave fc_a 6% above the same filter with ideal conveyors at tt and 10% below it at ff_hot.
   Two faults were found. R_x at 125 C was 300 to 435 Ohm, set by the r_o of the input pair at L = 0.15 um
   and of the load, and it added to R2. L_x of the input conveyor resonated with CD near 120 MHz and lifted
   fc. The pair went to L = 0.25 um, the load to a regular-Vt pfet, and the damper to 1 kOhm with 5 pF, so
   that RD alone damps the input X from fc up. The ideal-conveyor bench then gives +3.7, +3.5 and 0.0% for
   fc_a and -0.7, +0.2 and -3.2% for fc_b at tt, ss_cold and ff_hot. Attempts that did not hold:

   - PX and PZ as regular-Vt pfets at L = 0.15 um lowered C_G, and fc came within 3% of ideal. The unit
     mismatch of that device is 10% (two units, 30 samples at tt), so node A of biquad 1 sat 16 mV (one
     sigma) off VCM and thd_a with mismatch reached -36.8 dB at ss_cold.
   - A longer pair (0.35 um) and load (0.3 um) took R_x to 15 to 75 Ohm, but without that resistance the
     input conveyor's L_x peaked with CD, and fc_a moved +13 to +75% from ideal.
   - A 1.5 kOhm zero resistor in series with CC raised the phase margin by 18 deg and lowered the gain
     margin by 1.3 dB, and the gain margin was the limit at ss_cold.
   - RD of 1.5 kOhm with CD of 1 pF on the first-cut conveyor left the input loop with 34 deg at ss_cold.

   fc_a at ss, -40 C, 1.62 V with low R and C (+7.9%) and fc_b at ff, 125 C, 1.98 V with high R and C
   (-5.7%) still miss 5% (crossing table of the design review).

Load diode at its V_DSsat at ff_hot
   The lvt pfet's threshold falls to near 0 V at ff and 125 C in the kit's model, so the diode M4 and the
   load M3, whose V_SD is V_SG of PX, sat 31 to 34 mV above V_DSsat. The load is now a regular-Vt pfet.
   Its V_SD is 0.4 V above V_DSsat at ff_hot.

No room for the sink reference cascode at ff_hot
   NBC needs V_GS(NB) above the V_DSsat of both NB and NBC, 0.47 V against 0.55 V at ff_hot, and sat 10 mV
   below V_DSsat. NBC went, and NB is a plain diode of L = 2 um.

Regular-Vt cascode bias did not track
   Regular-Vt cascodes on PX and PZ gave 5 deg more phase margin, but their VPC diode moved differently from
   PX over temperature, and NP starved at ss_cold (40 to 120 mV below V_DSsat for three diode sizes).
   The cascodes stay lvt pfets.

Bias mirror output cascodes
   The output cascodes sat 12 to 42 mV below V_DSsat at ss_cold. They are now regular-Vt nfets and the
   reference cascode diode is 15 um wide, which leaves 151 mV at ss_cold (bias bench, make crossings).

THD against phase margin
   THD of the last filter conveyor follows the loop gain at 2 fc and the margin of the PX and PZ cascodes.
   At ff_hot a smaller CC or more cascode margin helps, while a smaller CC costs phase and gain margin at
   ss_cold, and the cascode's margin is taken from PX. Every change of this trade was run with the THD,
   stability and margins benches:

   - CC of 3.5 um gave -46.2 dB at ff_hot, but a gain margin of 8.9 dB at ss_cold.
   - CC of 7 um gave 55.8 deg and 12.6 dB, but -38.0 dB at ff_hot.
   - Wider cascodes (5 to 7 um) gave the cascode margin, but THD fell by 2 to 3 dB through the larger
     capacitance on px.
   - PX at 3.5 um by 0.5 um with its margin moved to the cascode gave -41.7 dB at ff_hot, with PX 24 mV above
     V_DSsat.

   The design keeps CC at 5.5 um with PX at 4 um by 0.45 um.

Input conveyor distortion through the damper
   The input conveyor adds HD2 even at 10 uA, because the harmonic of V(X) drives current into RD, which
   the conveyor then copies. Biquad 1's node A read HD2 of -46 dB at ff_hot. RD of 1.3 kOhm gained 0.3 dB
   and moved fc up, so RD stays at 1 kOhm.

Sink current lower in the layout
   The drawn sink units are two fingers of half width, and the extracted filter drew 83 uA less than the
   schematic at tt (1.855 against 1.938 mA), the narrow-width effect of the fingers. NB and NP went from
   2.64 to 2.48 um to restore the current of the extracted biquad.

Keepers slow range A
   The keepers K1 and K2 hang about 100 kOhm in series with C1B and C2B on nodes A and B. The step response
   in range A has a tail of about 3% of the peak with a time constant of about 200 ns, so 2% settling is 101
   to 190 ns (step bench, extracted). The first change from A to B is clean only about 2 us after power-up. At 600 ns it still
   throws 71 uA at ss_cold.

Load fingers too narrow for the layout's buses
   With the load at L = 0.15 um, the kit generator puts the gate contacts of a multi-finger device on both
   sides, and the 0.75 um fingers had no room for the buses across the device. The load is drawn as
   one-finger devices in an ABBA row.

Layout, first drawing
   - Tap rings touching gave KLayout licon.1 and licon.2 errors, so rings keep 0.3 um apart.
   - Magic's smallest via1 has no extra metal, so pads of 0.32 um in one direction were added (via.5a,
     m2.5).
   - Wires from both sides in one channel broke met3 spacing. Each side now has its own channel.
   - The input pair's dummies had their gates on VSS and were not dropped by LVS. Their gates go to cs.
   - The switches N1 and N2 extracted at W = 8 um in place of 10 um, from Tcl integer division.

Model fitted to the schematic conveyor missed the extracted filter
   The first model was fitted to the schematic ccii and put in place of the conveyors of spice/biquad.spice.
   Against the extracted filter it gave gain errors of 0.42, 0.28 and 0.59 dB at tt, ss_cold and ff_hot, so
   the model row failed at ff_hot. The same model met the schematic filter within 0.02 dB, and the same fit
   in the extracted passives gave 0.59 dB at tt. The drawn conveyors carry their own wiring (L_x of 818 to
   880 nH against 656 nH on the schematic at tt), so the model bench now cuts each conveyor out of the
   extracted biquad, fits it on its own, and puts the model back into the same extracted biquad. The errors
   are now 0.025, 0.029 and 0.051 dB.

Model transient stopped at 1 ps
   Any bias-dependent factor that multiplied ddt() in the model stopped the transient with a time step too
   small. Every such factor now sits inside ddt(). OpenVAF crashes on ddt(ddt(k*i)), so the s^2 term of the
   X port is written ddt(k*ddt(i)).

Model noise counted the bias mirror twice
   The model reads its IBX current to choose between the fitted bias points of biquad 1 and biquad 2, and the
   noise of that reading went into every parameter. The parameters now follow IBX through a 1 Hz low-pass.
   The model's noise at fc is 1.4% above the transistors' at tt and 3% at ff_hot.

Model THD does not follow the transistors (open)
   A second- and third-order copy term fitted to a DC sweep gave THD about 10 dB better than the transistors,
   because the distortion at fc comes from the loop, whose gain falls with frequency. A static term fitted
   to a tone at fc gave -38.5 dB at tt, range A. The present model has an X tracking error of second and third
   order that grows with frequency like an inductance, fitted from the same tone. It gives -41.0 and -46.4 dB
   at 10 uA peak (ranges A and B) against -44.7 and -52.7 dB on the transistors (make sweeps, tt). The THD
   records of the model are therefore pessimistic by 4 to 6 dB, and say so.

THD with mismatch
   thd_a with mismatch misses in one of 60 samples (sample 23 at ss_cold, -38.9 dB on the extracted biquad).
   In that sample node A of biquad 2 sits far enough below VCM that the last filter conveyor's tail nears
   V_DSsat on the negative peak. Attempts:

   - PX and PZ units from 2.5 um by 0.15 um (regular Vt) to 3.5 um by 0.5 um (lvt): node A of biquad 2
     went from 28.4 to 16.0 mV (one sigma) at ss_cold, and thd_a with mismatch from -36.8 to -38.5 dB.
   - PX and PZ at 4 um by 0.45 um with CC at 6 um: all 60 samples met -40 dB on the schematic (worst -41.5
     dB at ss_cold), but the extracted biquad gave -38.4 dB in sample 23, and six samples missed.
   - NB and NP set for the extracted sink current and CC at 5.5 um: one sample misses, at -38.9 dB.

   A native-Vt pair (nfet_03v3_nvt) would give the tail its room, but its V_GS of -0.04 to -0.39 V over
   the corners would leave the pair itself without drain voltage, so it was not tried in the circuit.

   A fourth attempt widened the tail, with VCM 50 mV low at ss_cold standing in for the offset of node A
   (``signoff sim crossings/crossings.toml thd --corner ss_cold_vcm_low,ss_cold --samples 0``, extracted
   biquad, 2026-12-24). Tail units of 7, 9 and 11 um gave thd_a of -37.6, -37.5 and -37.4 dB with VCM low
   and -44.2, -43.8 and -43.4 dB at ss_cold. The tail's V_DSsat is therefore not what limits THD there, and
   the tail stayed at 7 um.

   After the conveyor change of 2026-12-25 (Gain margin against THD below), every one of the 60 samples at
   tt and ss_cold meets -40 dB, the worst -41.5 dB at tt (``signoff run signoff/wispbq.toml``, extracted,
   2026-12-25). The changed netlist draws other devices from the same seeds, so no sample of that run
   matches a sample of the earlier ones.

Device margin of PX at ff_hot (open)
   PX of the last filter conveyor, at 130 uA, sits 27.9 mV above V_DSsat at ff_hot on the extracted biquad,
   against 50 mV. PX and its cascode share 0.97 V at ff_hot and need 0.87 V of V_DSsat between them, and THD
   at ff_hot wants the spare on the cascode. Attempts:

   - VPC diode at 1.45 um, extracted: PX 46 mV, but thd_a at ff_hot -39.7 dB.
   - Cascodes at 5 um with VPC at 1.45 um and PX at 3.5 um by 0.5 um, schematic with CC at 6 um: PX 62 mV,
     cascode 79 mV, thd_a at ff_hot -39.2 dB.
   - PX at 4.5 um by 0.45 um, schematic with CC at 6 um: PX 126 mV, cascode 45 mV, thd_a at ff_hot -37.7 dB.

   A fourth set of runs measured the trade directly (``signoff sim signoff/wispbq.toml thd margins --corner
   ff_hot --samples 0``, extracted biquad, 2026-12-24), with the VPC diode width and the IBX current of
   biquad 2 varied:

   .. list-table::
      :header-rows: 1

      * - VPC diode W, IBX of biquad 2
        - PX margin, mV
        - cascode margin, mV
        - thd_a at ff_hot, dB
      * - 1.55 um, 13 uA (as built)
        - 27.9
        - 73.7
        - -40.5
      * - 1.40 um, 13 uA
        - 55.4
        - 46.0
        - -39.3
      * - 1.55 um, 15 uA
        - 10.7
        - 34.5
        - -41.1

   The two margins add up to about 101 mV at 130 uA whatever the VPC diode, and THD at ff_hot follows the
   cascode's share, which fits the cascode seeing the swing of node A at X. Both margins reach 50 mV only
   near a 50/50 split, where thd_a at ff_hot is about -39.5 dB and the locked row fails. More X current buys
   THD but takes the margin of both devices. Wider PX or cascode units lower V_DSsat, but their gates and
   drains add to the capacitance of G and X, and THD fell in both earlier attempts. The row stays open with
   its best figure that keeps thd_a, 27.9 mV.

Capacitor bank at power-up and at range edges
---------------------------------------------

The power-up bench (``benches/powerup.sp``) ramps VDD, brings IREF 1 us later, changes to range B 2 us
after IREF, back to A and to B again, with no tone. Figures here are on the extracted biquad unless they
say schematic, from ``signoff sim signoff/wispbq.toml powerup --corner tt,ss_cold,ff_hot --samples 0 -j 2``
(2026-12-24).

Every range edge threw 11 to 14 uA at OUT
   Before any change the bench read 12.6, 10.8 and 11.4 uA at the first change to B (tt, ss_cold, ff_hot),
   and 13.6, 12.2 and 11.8 uA at the change back to A. The schematic read 0.3 to 2.7 uA at tt, so most of
   it came from the drawing. The extraction couples the gate line of N1 and N2 (``on``, driven with about
   1 ns edges) into the damper node of IN (7.6 fF), into XF (2.0 fF) and into the plate of C2B (2.4 fF).
   With the ``on`` driver cut to 0.42/8 um (n) and 0.42/3 um (p) in a patched copy of the extracted netlist,
   the gates move in about 28 ns and the edges fell to 2.4 to 3.1 uA at the three corners. That driver was
   kept (I2P, I2N).

Bias sense with a 20 um pull-down
   A single nfet of 0.42/20 um as the pull-down of the sense node fails the model's parameter check at ss
   (``Pclm = -0.00432268 is not positive``). Two 0.42/10 um devices in series (D1, D2) replace it.

Bias sense with its pull-down on IBP
   A pull-down nfet with its gate on IBP, meant to weaken as the bias arrives, stayed strong at ff_hot,
   where IBP sits at 1.5 V with full bias, and the sense node rose only near full current. With the
   pull-down gates on VDD and S1 at 8/2 um, a DC sweep of the IBP diode current gives the trip near 5 uA of
   the 11.25 uA at tt, ss_cold and ff_hot alike. This was kept.

Sense pfet in a row with nfets
   With S1, D1 and D2 in one row of ``mag/biquad.tcl``, Magic reported nwell.1 and 25 of diff/tap.10 where
   the pfet's n-well met the next nfet's tap ring, since the 0.3 um ring gap holds only for neighbours of one
   type. S1 now sits in the pfet row of the left bank and D1, D2 in its nfet row.

Hold released before the filter had started
   Without CR the switches opened as soon as the bias passed about half its value, while OUT was still in
   its start-up pulse. A change to B 0.5 us after IREF at ss_cold
   (``signoff sim signoff/wispbq.toml powerup --corner ss_cold --at settle=500n --samples 0 -j 1``) still
   read 215 uA, against 266 uA before any change. CR (1.25 pF) now delays ``ready`` so that the switches
   open about 0.9 us after IREF at ss_cold, after the start-up pulse ends (about 0.45 us after IREF). The
   same run then keeps OUT within 0.7 uA of zero after the change, but the bench still reads 34.9 uA,
   because its mean over the 100 ns before that early edge falls inside the start-up pulse. The rule
   stays a first change 2 us or more after the later of VDD and IREF.

With the hold, CR and the slow driver, the power-up bench reads 2.3, 1.8 and 2.9 uA at the first change
to B (tt, ss_cold, ff_hot), 0.6, 0.6 and 0.9 uA back to A, and 2.3, 1.8 and 2.9 uA at the second change.
The start-up pulse, a figure with no limit, is 304, 501 and 195 uA (367, 500 and 120 uA before).
``signoff run signoff/biquad.toml`` gives SIGNOFF PASS.

Hold never released at -40 C and 1.98 V
   The trip set half a copy of IBP1 (S1, 4.9 uA, since IBP1 carries 9.86 uA in the filter and not the
   11.25 uA of the first block bench) against D1 and D2, two 0.42/10 um nfets in series with their gates on
   VDD. Their current followed supply, temperature and process, from 2.3 uA at ss_cold to 5.6 uA at ff,
   -40 C and 1.98 V. There, and at tt, -40 C and 1.98 V with IREF 22.5 uA, ``ready`` never rose. Both
   switches stayed closed, the filter stayed in range B with RANGE low (fc_a = fc_b = 34.3 MHz at
   ff_cold_1v98_rclow, schematic), the bank drew 41 uA, and the power-up rows passed because nothing
   switched.

   The pull-down is now a ratio of the bias. S2 copies an eighth of the IBP diode into D0, and D1 sinks
   twice that, so CR charges with half of S1 whatever the corner. A leak holds ``ready`` low without IREF.
   LP feeds LD only while ``ready`` is low, and LN copies a tenth of it (30 to 100 nA). ``ready`` then
   rises once IBP is 1.2 to 3.7% up, the switch gate line falls 380 to 720 ns after the IBP edge, and
   the bank draws 3.6 to 5.6 uA once released, at tt, ss_cold, ff_hot and the six crossings with IREF
   22.5 to 27.5 uA (``make hold``). fc_a is 2.0 to 2.1 times fc_b at every one of those points (extracted).
   The rows fc_a_cold_1v98 and fc_a_tt_cold_iref_low run the ac bench where the hold stuck, and the power-up
   bench now prints the switch gate lines before the first edge (powerup_gate_a), also at IREF 22.5 uA
   and at -40 C, 1.98 V.

Conveyor candidates for THD over the operating conditions (open)
   THD over the stated operating conditions (``make conditions``, extracted, conveyor as drawn) gives
   thd_a of -38.1, -35.4 and -35.9 dB at the worst combination of tt, ss_cold and ff_hot (IREF 22.5 uA,
   500 Ohm returned 100 mV above VCM, VCM 50 mV low). Two candidates were judged on the schematic with
   estimated wire loads (50 fF on G, 35 fF on X, 100 fF on each bias line), against the conveyor as drawn
   on the same schematic:

   - Class A with a level shift of the Y gate (1 uA pfet through a 0.35 by 8.75 um res_xhigh_po, bypassed
     by 1 pF): thd_a -49.7 and -45.8 dB at ss_cold and ff_hot (against -45.4 and -40.3), all 16
     conditions met at ss_cold (worst -41.0 dB), 2 of 16 missed at ff_hot (worst -39.0 dB against -35.8),
     30 mismatch samples at ss_cold met (worst -45.7 dB), loop_pm 55.0 deg and loop_gm 12.7 dB at ss_cold,
     idd 2.046 mA and noise 14.5 / 13.2 pA/rtHz at tt, headroom 1.482 V. Device margin fell to 30.7 and
     18.2 mV, the gain by 1.1 to 1.5 dB, and IN sits 102 mV above VCM at ss_cold. Not kept yet: it uses
     res_xhigh_po, which the kit's models handle badly in ngspice, it misses the ff_hot conditions, and
     it was not drawn.
   - Push-pull X and Z drive, the sinks driven from G through 1 pF with their idle held by 200 kOhm: the
     netlist was written, but its figures were not reported before the work stopped, so it was not judged.

   Neither candidate was drawn or run on the extraction. The conveyor stays as drawn.

Conveyor candidates, second round (open)
   Three candidates were judged side by side on the schematic biquad with the drawing's estimated wire
   loads added as capacitors (50 fF on g, 100 fF on vpc and vn, 35 fF on X, and 10 to 50 fF on each new
   node). Every figure below is from ``signoff sim signoff/wispbq.toml BENCH --corner C --samples 0
   --schematic`` on that biquad (runs of 2026-12-25, one folder a run), fc against ideal conveyors from
   the ``ideal`` bench of the crossings configuration, and the 16 conditions from the thd bench with
   ``--at iref_dc=22.5u,27.5u --at rload=1m,500 --at vret=-0.1,0.1 --at vcm_shift=-0.05,0.05``. The
   same schematic with today's conveyor reads loop_pm 54.2 deg and loop_gm 12.7 dB at ss_cold, 4.6 deg
   and 2.4 dB above the extracted biquad, and fc_a 5.5% above ideal conveyors at tt where the extraction
   reads 4.3% below, so only differences between candidates are read from it.

   - C1, push-pull with AC-coupled sinks and a resistor gate shift. NX and NZ become L = 0.5 um units,
     their gates driven from g through MIM capacitors (0.20 and 0.45 pF) against MOS capacitors to VSS,
     so they see about 0.47 of g's swing. Chains of six VDD-gated 8 um nfets (about 1 MOhm) hold their
     DC at vn, with a time constant of about 0.85 us at tt. Both pair gates sit 107 mV above Y and XS,
     each fed 0.48 uA through 230 um of res_high_po_0p35 bypassed by 1.3 pF and returned by an nfet on
     vt. The load M3/M4 went from 3 to 16 um and CC was removed, because a coupling ratio of 0.75 and the
     coupling's load on g raised fc by 10 to 14% (design review N8), and the wider load took 2 points
     back at tt and 4.5 at ff_hot.
   - C2, DC-coupled class AB. The sink gates follow g through a current-mode replica (a half PX unit
     copies the PX current, and the sinks carry a fixed current less that copy), which holds the idle of
     the last filter conveyor at 130 to 134 uA over the three corners and 1.62 to 1.98 V. A floating
     class-AB pair could not work, because the voltage between g and the sink gates runs from -0.11 V
     at ss_cold to +0.67 V at ff_hot. Without a 0.1 pF capacitor from g to the sink gates the loop had
     32 to 34 deg of phase margin.
   - C3, push-pull with the pair's body on vt. The output stage is that of the design review (0.75 of
     g's swing, subthreshold pfet holds of 7 to 90 MOhm, CC 7.3 um). The pair sits in an isolated p-well
     whose body goes to the tail gate vt, which lowers its V_GS from 0.684 to 0.584 V at ss_cold and
     raises cs by 100 mV with no resistor and no added noise. A 10 by 20 um MOS capacitor on vt is
     needed, since without it thd_a at ff_hot fell to -40.0 dB.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Today
        - C1
        - C2
        - C3
      * - thd_a at ss_cold / ff_hot, dB
        - -44.9 / -39.9
        - -52.5 / -44.5
        - -46.6 / -42.2
        - -54.3 / -52.5
      * - worst thd_a of 16 conditions, ss_cold / ff_hot, dB
        - -35.7 / -35.4
        - -43.3 / -40.4
        - -37.4 / -37.0
        - -47.5 / -44.8
      * - conditions over -40 dB, of 32
        - 18
        - 0
        - 14
        - 0
      * - thd_a with 30 mismatch samples at ss_cold, worst, dB
        - not run
        - -46.5
        - -33.2 (6 miss)
        - -50.1
      * - loop_pm, deg / loop_gm, dB at ss_cold
        - 54.2 / 12.7
        - 52.2 / 12.8
        - 49.5 / 11.7
        - 50.9 / 12.0
      * - fc_a against ideal conveyors, tt / ff_hot
        - +5.5% / +0.4%
        - +6.0% / -0.4%
        - +18.4% / +19.9%
        - +13.0% / +12.0%
      * - noise_a / noise_b at tt, pA/rtHz
        - 14.1 / 12.6
        - 15.2 / 14.2
        - 15.3 / 13.0
        - 13.9 / 12.4
      * - idd at tt, mA
        - 2.03
        - 2.01
        - 2.14
        - 1.95
      * - device_margin at ss_cold / ff_hot, mV
        - 39.3 / 38.4
        - 33.7 / 62.6
        - 22.1 / 29.1
        - 34.8 / 53.0

   C2 is not kept: no CC setting held fc (CC of 11 um gave +24.5% at tt), and the gate shift it still
   needs was not built. C3 is not kept as it stands: fc_a reaches 74.8 MHz and gain_a 20.6 dB at ff_hot,
   both over their limits, and its holds take 10 to 30 us to settle at ss_cold, far longer than the 2 us
   before the first range change. Its input stage has no resistor and no noise, so it is judged again with
   C1's output stage. C1 was kept and read once more before any drawing (design review, rows P1 to
   P17). It still misses noise_a at tt by 0.15 pA/rtHz, fc against ideal conveyors at tt by 1 point,
   and device_margin at ss_cold (PX of the last filter conveyor), and its resistors and bypass
   capacitors take about 1,300 um2 a conveyor. None of the three was drawn or
   run on the extraction, and the power-up bench does not run on the schematic biquad (it reads the
   extracted name of the switch gate line), so the holds' settling was read from a transient at tt only.

   C4 puts C3's input stage into C1 (runs of 2026-12-25, same schematic). The gate shift, its resistors
   and its bypass capacitors go, and the pair sits in an isolated p-well with its body on vt, decoupled by
   a 10 by 20 um MOS capacitor. The tail units went from 7 to 8 um, the load M3/M4 from 16 to 24 um (fc),
   and the VPC diode from 1.55 to 1.4 um, which moves room from PXC to PX at ss_cold. It reads thd_a
   -58.8 and -46.3 dB at ss_cold and ff_hot, the 32 condition points met (worst -47.8 and -42.3 dB),
   30 of 30 mismatch samples at ss_cold met (worst -52.9 dB), loop_pm 51.6 deg and loop_gm 11.7 dB at
   ss_cold, fc_a +4.7% and -0.1% against ideal conveyors at tt and ff_hot, noise 14.8 / 13.9 pA/rtHz and
   idd 2.06 mA at tt, and device_margin 56.3 and 69.5 mV (PX at ss_cold, PZC at ff_hot). A VPC diode of
   1.2 um gave 74.8 mV at ss_cold but 26.5 mV at ff_hot and thd_a -43.6 dB there. The body-source junction
   of the pair is forward-biased by 0.39 V at ss_cold and 0.03 V at ff_hot. C4 takes about 1,300 um2 a
   conveyor less than C1 and adds a deep n-well. It still carries C1's sinks, holds and wide load, so the
   reading's rows P2, P4, P5, P6 and P14 hold for it too, and the load of 24 um lowers the gm ratio further.
   C4 is the kept direction. Its power-up was not run, and nothing of it is drawn.

   C5 revised C1 against the reading (same schematic, runs of 2026-12-25). Hold chains of two 4 um nfets
   in place of six 8 um ones bring the sink gates within 1.8 mV of vn and OUT within 1.5 uA at the first
   allowed range change at ss_cold (C1: 26 mV and -12.1 uA, transient decks of their own, since the
   power-up bench does not run on the schematic), and a VPC diode of 1.42 um gives device_margin 53.0 and
   73.3 mV. noise_a rose to 15.25 pA/rtHz, loop_pm fell to 51.7 deg, fc_a reads +6.3% against ideal
   conveyors at tt, PX falls to 12.6 mV in one of 30 DC mismatch samples at ss_cold, and node A's spread
   (23.4 mV) and the gm ratio (1.44 to 1.75) are as C1's. Attempts on the gm ratio and node A's offset:

   - The load back at 3 um with sinks of 10.8 um2 units and no ground MOS capacitors: gm ratio 3.0 to
     3.3 and noise 14.4 / 13.9 pA/rtHz, but fc_a +15.2% against ideal conveyors at tt.
   - Sinks of 4.8 by 1 um without ground MOS capacitors: fc_a +5.6% and loop_pm 41.8 deg, and with a
     3 um load +10.5% and 43.0 deg. With half-size ground capacitors: +7.8% and 48.0 deg.
   - Cascodes PXC and PZC at 6 um: device_margin 74.8 mV at ss_cold, but thd_a -42.7 dB at ff_hot and
     three condition points at -39.6 to -39.9 dB.

   The sinks' gate network (the ground MOS capacitors against the sinks' length) sets fc and loop_pm,
   and the gm ratio, the sink area, fc and loop_pm pull against each other there. C5's holds and VPC
   diode go into the kept direction (C4). P2 and P5 are still open.

Bias and low supply
-------------------

Figures in this part are from ``signoff sim signoff/wispbq.toml BENCH --corner C --samples 0`` on the
extracted biquad, runs of 2026-12-25, with 25 uA in the IREF pin. thd_a at ff, 1.62 V, -40 C is the row
of that name, at ff_hot's low R and C.

Loop gain margin under 10 dB with the full IREF
   Every bench drove IREF with a 1 MOhm resistor across the 25 uA source. The pin sits at 1.30 V at tt,
   1.40 V at ss_cold and 1.18 V at ff_hot, so the mirror got 23.6 to 23.8 uA, and every figure was taken
   about 5% short of the stated bias. The benches now drive the pin with the source alone. With 25 uA in
   the pin, the filter conveyor of biquad 2 had 9.93 dB of gain margin in range B and 9.99 dB in range A
   at ss_cold, against 10.3 dB with the resistor. Its IBX output carries 1.6 times that of biquad 1, so its
   loop crosses at 470 MHz against 380 MHz.

THD at ff, 1.62 V, -40 C
   No run put fast devices at 1.62 V and -40 C. There, with low R and C, fc_a sits at 68.4 MHz and thd_a
   read -39.86 dB (range B -47.5 dB), against -41.9 dB at ff_hot. Both ranges are now rows at that point.

Gain margin against THD
   Both misses sit on one trade. CC and the tail current buy gain margin with loop gain, and THD at
   1.62 V pays for it. Squeezing PX (a wider VPC diode, narrower PX and PZ) buys both, but takes the
   device margin of PX at ff_hot, a listed miss. Giving PX room (wider PX and PZ, wider cascodes) pays
   both back. Each attempt below changed one thing on today's conveyor:

   .. list-table::
      :header-rows: 1

      * - Change
        - loop_gm at ss_cold, dB
        - thd_a at ff, 1.62 V, -40 C, dB
        - thd_a at ff_hot, dB
        - device margin at ff_hot / ss_cold, mV
      * - none
        - 9.93
        - -39.86
        - -41.90
        - 22.6 / 54.2
      * - CC 6.5 um
        - 10.82
        - -38.55
        - -40.75
        - not run
      * - VPC diode 2.0 um
        - 10.78
        - -41.38
        - -43.12
        - -47.9 / not run
      * - PX and PZ 3.5 um
        - 10.24
        - -40.53
        - -43.07
        - -9.9 / not run
      * - PX and PZ 5 um
        - 9.55
        - -38.73
        - -39.67
        - 56.6 / 58.7
      * - PX and PZ 5 um, VPC diode 1.95 um
        - 10.20
        - -40.09
        - -42.03
        - 11.0 / 40.2
      * - cascodes 5 um
        - 9.42
        - -38.73
        - -39.62
        - 59.5 / not run
      * - IBP outputs 4 um (tail current -11%)
        - 10.53
        - -38.33
        - -40.70
        - 22.9 / 54.3
      * - IBX output of biquad 2's filter conveyor -8%
        - 10.14
        - -38.64
        - -40.58
        - 23.1 / 54.3
      * - pair 13 um
        - 10.52
        - -39.60
        - -42.11
        - 22.5 / 46.1
      * - load M3/M4 4 um
        - 9.97
        - -40.25
        - -42.67
        - 23.1 / 54.3
      * - tail units 5.5 um
        - 10.08
        - -40.28
        - -42.28
        - 22.6 / 51.4

   The load and the tail stand apart, because neither moves PX. A wider load lowers the V_SG of the load
   diode and so raises the mirror node under M2's drain, and a narrower tail puts less capacitance on cs.
   How much of their THD comes from each of these was not separated. The kept change takes both, the load M3/M4 at 4 um and the tail units at 5.5 um, with CC at
   5.7 um: 10.28 dB, -40.40 dB, -42.82 dB, 23.1 / 51.3 mV. The wider load lowers the gm ratio of the pair
   to its load at tt from 3.09 to 2.67 and raises R_x of the filter conveyor from 109 to 127 Ohm
   (``signoff sim crossings/crossings.toml ccii_block --corner tt``, the conveyor alone); a 5 um or 6 um load
   gives more THD but a ratio of 2.5 or 2.2. The load at 5 um with the tail at 5.5 um and CC at 5.8 um
   gave 10.40 dB and -40.50 dB.

   The kept change costs fc at the slow and hot crossings. The filter conveyor's R_x rises from 109 to
   127 Ohm at tt and adds to R2. With it and the full IREF, fc_b at ss, 125 C, 1.62 V with high R and C
   falls from 19.04 to 18.90 MHz, below its window, and fc_a against ideal conveyors moves from -6.4, -9.6
   and -8.7% to -8.3, -10.6 and -9.7% at the three crossings that missed 5% before (``make crossings``,
   extracted, 2026-12-25, against ``make hold`` and ``make crossings`` of 2026-12-24, made before both
   changes). Both are listed.

Range B at slow and hot
-----------------------

Figures in this part are from ``signoff sim`` on the extracted biquad with 25 uA in the IREF pin, runs of
2026-12-25. The fc figures come from the ac bench at the crossings of ``crossings/crossings.toml``, and from
a scratch configuration outside the repository that includes it and adds ff, -40 C, 1.62 V with low R and C.
The THD figures come from the thd bench at ff_hot and the gain margins from the stability bench at ss_cold,
both from ``signoff/wispbq.toml``.

fc_b below 19 MHz at ss, 125 C, 1.62 V
   The load M3/M4 at 4 um, taken for the gain margin and THD at 1.62 V, lowered fc_b at ss, 125 C, 1.62 V
   with high R and C from 19.03 MHz (the fault's report, the earlier conveyor with 25 uA in the pin; not
   run again here) to 18.90 MHz. On the conveyor alone, the wider load raised gds of M3 by 11
   to 15% at the same current, because its output conductance at L = 0.15 um follows its gm. That raised
   R_x of the filter conveyor at 53.1 MHz from 112 to 125 Ohm there (``signoff sim crossings/crossings.toml
   ccii_block``). A change that only lowers R_x does not mend it, because the same change raises fc_b at tt,
   -40 C, 1.8 V with low R and C, 33.76 MHz against the 34 MHz top, nearly three times as much, and fc_a at
   ff, -40 C with low R and C, 66.8 MHz against 68 MHz. The load back at 3 um gives 19.07, 34.28 and
   68.4 MHz; M3/M4 at L = 0.18 um gives 19.61, 35.64 and 71.4 MHz. The two rows of range B together ask
   that fc_b gain 0.10 MHz at ss, 125 C and no more than 0.24 MHz at tt, -40 C. Only a PX with more room at
   1.62 V (a narrower VPC diode) moved them apart the right way, and it costs THD. Four attempts are
   recorded, all on the conveyor of the gain-margin change:

   - Input pair at L = 0.3 um, VPC diode 1.1 um, CC 5.5 um: fc_b 19.01 and 33.94 MHz, but thd_a -38.77 dB at
     ff, -40 C, 1.62 V, -38.97 dB at ff_hot, and loop_gm 9.61 dB at ss_cold.
   - Input pair at L = 0.3 um alone: fc_b 19.02 MHz at ss, 125 C, but 34.05 MHz at tt, -40 C; thd_a -40.09 dB
     and loop_gm 10.51 dB.
   - Input pair at L = 0.35 um, load 4.6 um: fc_b 19.002 and 33.91 MHz, loop_gm 10.53 dB, but thd_a -39.96 dB
     at ff, -40 C, 1.62 V.
   - Input pair at L = 0.33 um, load 4.4 um: fc_b 19.005 MHz at ss, 125 C, 1.62 V and 33.95 MHz at tt, -40 C,
     1.8 V, thd_a -40.03 dB at ff, -40 C, 1.62 V, loop_gm 10.52 dB at ss_cold (``signoff run
     signoff/wispbq.toml`` of this change, extracted). It met every row of the project, but ``make hold``
     showed fc_b at tt, -40 C, 1.8 V with low R and C and IREF 22.5 uA at 34.14 MHz, and ``make crossings``
     34.08 MHz there at 1.98 V, both above 34 MHz. They read 33.93 and 33.86 MHz on the conveyor before the
     change, so the attempt traded one failing case for another and was taken out.

   The pair's length lowers its gds by a quarter and raises the loop gain at low frequency, and a wider
   load takes back fc at -40 C, where the load's gds is largest. Along that line fc_b at ss, 125 C stays
   within 0.01 MHz of 19 MHz while fc_b at tt, -40 C falls (pair 0.4 um with load 5 um: 19.000 and
   33.84 MHz; 0.45 um with 5.4 um: 18.99 and 33.76 MHz), and IREF 22.5 uA raises fc_b at tt, -40 C by 0.18
   to 0.19 MHz (``make hold``).
   With ideal conveyors fc_b is 19.58 MHz at ss, 125 C, 1.62 V and 35.48 MHz at tt, -40 C, 1.8 V, a ratio of
   1.81 against the window's 1.79, so the conveyors must take fc_b down more at -40 C than at 125 C, and
   with IREF 22.5 uA the conveyors screened here leave no sizing that holds both. The conveyor stays as it
   was, and fc_b_ss_hot_1v62 stays listed at 18.90 MHz. The push-pull conveyor of the candidates, or a trim
   of R1 and R2, is left to decide it.

   Other single changes screened on fc alone, none kept: CC 5.5 um (18.87 MHz at ss, 125 C), VPC diode
   1.35 and 1.8 um (18.92, 18.89), pair 20 um (18.91), PX and PZ at L = 0.4 um with the pair at 0.3 um and
   CC 5.5 um (18.89), cascodes at 4.5 um with the same (18.96). On the fourth attempt, the VNC diode at
   0.8 or 1.3 um gave 19.006 and 18.993 MHz, and 34.09 and 34.06 MHz at tt, -40 C, 1.98 V with IREF
   22.5 uA.
