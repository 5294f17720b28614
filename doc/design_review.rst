Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. A second
reading of the plan and the specification added two more cases. The table keeps each failing case, its
severity, the fix, and the test or run that now covers it, with what that run gave. Runs named ``make`` are
outside CI; the others are rows of ``signoff run signoff/wispbq.toml`` at every corner. Every figure is on the
schematic, from the runs of 2026-12-23, and some fixes have since changed (the load is now a regular-Vt pfet, RD and
CD are 1 kOhm and 5 pF). The second table below holds the review of the first landing with the runs of 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 28 31

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - The input conveyor at tt with only the source (50 kOhm, 0.2 pF) on X has a loop with two low poles and
       oscillates.
     - high
     - Compensation from G to VDD only, and the damper RD (500 Ohm) with CD to VSS on each input X.
     - ``make ccii_block``: with the source alone on X the loop has a phase margin of -7.9 deg, so the
       damper is needed. In place, the stability bench gives at least 50.5 deg over the four loops, both
       ranges and three corners (row loop_pm).
   * - 2
     - Filter conveyor, range A. Current of the compensation branch on X is copied into Z, and alpha and the
       stop band move.
     - high
     - Nothing but device capacitance and an estimated 10 fF of wire on X.
     - ``make ccii_block``: I_Z/I_X is 2.32 at 53.1 MHz and 2.38 at 265.5 MHz in the filter position (2.25 and
       2.47 in the input position). Rows gain_a and atten_a are met at every corner.
   * - 3
     - ff_hot, range A. L_x raises fc_a above 68 MHz.
     - high
     - L_x kept small with short PX and PZ (L = 0.35 um) and a short input pair (L = 0.15 um); CD set to
       3 pF (case 10 below).
     - Row fc_a at ff_hot gives 58.2 MHz. ``make ccii_block`` gives R_x = 211 Ohm and L_x = 581 nH at tt in
       the filter position, above the plan's 400 nH budget, which the fc rows still absorb. The crossings
       are not run yet (pending).
   * - 4
     - Last filter conveyor, range A. 28 uA of swing on a 60 uA idle gives THD of -32 to -37 dB.
     - high
     - X idle set through its own pin IBX. The bias mirror gives the last filter conveyor 13 uA (130 uA of X
       idle), the other three 10 uA.
     - Row thd_a: -45.1 dB at tt and -43.6 dB at ss_cold, but -37.0 dB at ff_hot, which misses. At ff_hot
       the cascodes of PX and PZ lose their V_DSsat. The row is pending, with three attempts in the failures
       notes.
   * - 5
     - Range B at ss_cold. Switches at the top plates sit near VCM and barely conduct.
     - high
     - Switches at the bottom plates of C1B and C2B, to VSS, with V_GS = VDD.
     - ``make capbank_ron``: 90.7 Ohm at ss, -40 C, 1.62 V, against 3 kOhm of the 2 pF at 26.5 MHz. Rows fc_b
       and atten_b are met at ss_cold, and the function bench passes through the range change.
   * - 6
     - ff_hot. R1 returns and the bench's own returns share the VCM source, and VCM ripple moves fc_a.
     - high
     - The benches return source and load to their own mid-rail node, VCM comes through 10 Ohm, and 20 pF
       decouple VCM at the R1 returns.
     - ``make vcm_check`` at tt: fc_a is 55.34 MHz with VCM through 10 Ohm and 53.46 MHz with an ideal VCM, a
       shift of 3.5% against the check's 1%. The check fails and is on the pending list. The signal currents
       of R1 and of the dampers flow through the 10 Ohm, and 20 pF is only 150 Ohm at 53 MHz. A trial with
       100 pF gave 4.3%. The fc rows themselves are met with the 10 Ohm source in every bench.
   * - 7
     - ss_cold, 1.62 V. A regular pfet leaves the pair without drain voltage, and PX without a cascode leaves
       Z idling at 4 to 13 uA.
     - medium
     - pfet_01v8_lvt for load, PX and PZ, identical cascodes on PX and PZ from one bias line.
     - ``make ccii_block``: Z idles at -0.16 uA (filter position) and -0.48 uA (input position) on 100.5 uA
       of X idle. The headroom bench gives 1.594 V at ss_cold (row headroom).
   * - 8
     - Drawn biquad. X and XS joined in the layout leave no wire for Tian's probe.
     - medium
     - X and XS of each conveyor are separate pins of the biquad, joined in wispbq.
     - The stability bench wires the two biquads itself with a probe in each of the four joins. The drawn
       biquad is not built yet.
   * - 9
     - Noise at tt. The 200 Ohm load and RD are missing from the noise budget.
     - medium
     - Both in the budget.
     - Row noise_a: 14.4 pA/rtHz at tt from .noise with the load and RD in the deck (19.5 at ff_hot).
   * - 10
     - tt, range A. The damper's CD resonates with L_x and lifts the passband.
     - high
     - CD raised from 2 pF to 3 pF. 10 pF, as the case suggested, takes too much of the input current at
       ff_hot, where L_x is largest.
     - Row fc_a and gain_a. Before the change, with 2 pF, a bench of the whole filter gave fc_a of 59.6 MHz at
       tt and 65.3 MHz at ff_hot. With 3 pF it gives 55.2 and 58.2 MHz, and gain_a stays between 14.6 and 16.5
       dB. With 10 pF, gain_a fell to 6.5 dB at ff_hot.
   * - 11
     - Headroom at ss_cold, 1.62 V. The gain condition alone passes with the tail in triode.
     - high
     - The headroom bench also requires V_DS - V_DSsat of at least 50 mV on the pair and tail devices of all
       four conveyors at each supply step.
     - Row headroom: 1.594 V at ss_cold, set by that margin and not by the gain. The tail was first found at
       15 mV of margin at ss_cold and was widened.


Review of the first landing
---------------------------

The first landing was read as netlists and rerun at its corners, at six crossings and against a filter with
ideal conveyors. Each finding has a row below. Runs named ``make`` are outside CI and run on the schematic
of the biquad without wire loads, unless the row says extracted. Rows of ``signoff run
signoff/wispbq.toml`` run on the extracted biquad. All runs are of 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 28 31

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - L1
     - The conveyor's X port sets fc: fc_a +6% against ideal conveyors at tt, -10% at ff_hot and +27% at
       ss, -40 C, 1.62 V with low R and C.
     - high
     - Input pair at L = 0.25 um for r_o, so R_x at 125 C falls from 435 to about 190 Ohm. Regular-Vt load
       at L = 0.15 um, which moves the mirror pole above 2 GHz. Damper of 1 kOhm and 5 pF, so RD alone damps
       the input X from fc up and L_x no longer peaks with CD.
     - ``make conveyor_corners``: R_x and L_x in the filter position are 108.8 Ohm and 598 nH at tt, 63.3 Ohm and 507 nH at ss_cold, and 185.9 Ohm and 817 nH at ff_hot, against 213 Ohm and 582 nH at tt and 435 Ohm and 862 nH at ff_hot before. ``make crossings`` with
       the ideal bench: fc_a from ideal by +2.6, +2.8 and -0.8% at tt, ss_cold and ff_hot and by -2.5 to +7.9% at the
       crossings, fc_b by -1.2, -0.1 and -3.8% and by -5.7 to +3.7%. Two crossings stay above 5% and are listed. Against the extracted biquad the reference lacks the wiring capacitance of the layout, and fc_a reads -3.6, -3.2 and -8.3% from it.
   * - L2
     - thd_a and thd_b at ff_hot with the PX and PZ cascodes below V_DSsat.
     - high
     - PX and PZ at 4 um by 0.45 um, cascodes at 4 um, VPC set so that the cascodes keep their margin, and
       CC at 5.5 um for loop gain at 2 fc. NB and NP set on the extracted biquad.
     - Rows thd_a and thd_b, extracted: -40.5 and -46.5 dB at ff_hot, -44.2 and -51.1 dB at ss_cold.
   * - L3
     - THD with mismatch: node A of biquad 2 off VCM by the Z idle offsets squeezes the last tail. VCM 50 mV
       low and IREF 20% low do the same.
     - high
     - Larger PX and PZ units (1.8 um2) for the offsets. IREF is stated as 25 uA within 10%.
     - Rows thd_a_mismatch and thd_b_mismatch, extracted: 59 of 60 samples meet -40 dB; sample 23 at ss_cold
       gives -38.9 dB and is listed. ``make thd_references``, extracted: -37.6 dB with VCM 50 mV low at
       ss_cold (listed), -50.5 dB with VCM 50 mV high, -41.4 and -47.8 dB with IREF at 22.5 and 27.5 uA.
   * - L4
     - First change from range A to B after power-up: floating bottom plates throw +354/-113 uA at OUT.
     - medium
     - Keepers K1 and K2 (nfet 0.42 um by 10 um, about 100 kOhm) hold the plates at VSS in range A.
     - Function bench from a power-up, both changes, extracted: the excursion is 0.4 to 1.6 uA from A to B and
       3.5 to 7.1 uA from B to A over the corners (project rows range_change_ab and range_change_ba). With the
       keepers left out it was 341 uA at ss_cold. The first change must come 2 us or more after power-up.
   * - L5
     - fc moves 3.5% with the 10 Ohm VCM source against an ideal one.
     - medium
     - None. The R1 returns carry the signal current through the source, and 20 pF is 150 Ohm at 53 MHz.
     - ``make vcm_sweep``: from 0 to 10 Ohm fc_a moves +3.3, +2.5 and +4.3% at tt, ss_cold and ff_hot, and fc_b +1.0, +0.7 and +1.5%. Listed.
   * - L6
     - Bias mirror output cascodes 12 to 42 mV below V_DSsat at ss_cold.
     - medium
     - Output cascodes as regular-Vt nfets, reference cascode diode 15 um wide.
     - ``make crossings`` with the bias bench: the least margin is 151 mV at ss_cold. Margins bench,
       extracted (project row device_margin): 56.9 mV at ss_cold, 27.9 mV at ff_hot on PX of the last
       filter conveyor, which is listed.
   * - L7
     - Stability of each biquad.
     - medium
     - None needed. The biquad has no loop of its own, so the four conveyor loops stay in loop_pm and
       loop_gm.
     - Step bench, extracted: overshoot at most 0.07% in both ranges at every corner (project rows
       step_overshoot_a and step_overshoot_b), 2% settling 101 to 190 ns in range A, because of the
       keepers' tail (failure notes), and 40 to 57 ns in range B. Rows loop_pm and loop_gm, extracted: at
       least 49.4 deg and 10.4 dB at ss_cold.
   * - L8
     - The drawn biquad's sink units (two fingers of half width) carry 6% less than the schematic.
     - medium
     - NB and NP narrowed to 2.48 um.
     - Row idd, extracted: 1.94 mA at tt, against 1.86 mA before.

The crossings table of ``make crossings`` (schematic biquad without wire loads). A crossing is named by
process, temperature, supply and passives. The source-alone margins are those of one conveyor with only the
50 kOhm, 0.2 pF source on X, the case that the damper covers.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ss_cold_1v62_rclow
     - tt_cold_1v80_rclow
     - ff_cold_1v98_rclow
     - ff_hot_1v62_rclow
     - ss_hot_1v62_rchigh
     - ff_hot_1v98_rchigh
   * - fc_a, MHz
     - 44.9
     - 79.2
     - 76.7
     - 74.1
     - 66.1
     - 41.6
     - 38.8
   * - fc_a with ideal conveyors, MHz
     - 43.7
     - 73.4
     - 73.1
     - 72.9
     - 66.7
     - 40.2
     - 39.8
   * - fc_a against ideal, %
     - 2.8
     - 7.9
     - 4.9
     - 1.6
     - -0.8
     - 3.6
     - -2.5
   * - fc_b, MHz
     - 21.2
     - 37.0
     - 35.7
     - 34.3
     - 31.6
     - 19.7
     - 18.3
   * - fc_b with ideal conveyors, MHz
     - 21.2
     - 35.6
     - 35.5
     - 35.3
     - 32.5
     - 19.6
     - 19.4
   * - fc_b against ideal, %
     - -0.1
     - 3.7
     - 0.6
     - -2.7
     - -2.6
     - 0.4
     - -5.7
   * - gain_a, dB
     - 16.0
     - 17.3
     - 16.5
     - 15.6
     - 15.9
     - 16.1
     - 14.7
   * - atten_a, dB
     - 16.7
     - 25.3
     - 22.5
     - 21.1
     - 30.8
     - 19.7
     - 17.9
   * - atten_b, dB
     - 16.4
     - 17.8
     - 17.3
     - 17.2
     - 20.0
     - 16.8
     - 16.8
   * - one biquad fc_a, MHz
     - 46.7
     - 85.5
     - 82.3
     - 78.7
     - 68.9
     - 43.1
     - 39.7
   * - R_x at fc, filter position, Ohm
     - 63.3
     - 66.8
     - 91.4
     - 117.5
     - 194.8
     - 109.1
     - 180.9
   * - L_x at fc, filter position, nH
     - 506.6
     - 482.9
     - 443.3
     - 444.8
     - 915.6
     - 936.6
     - 873.5
   * - PM with the source alone on X, deg
     - -10.1
     - -10.8
     - -9.9
     - -8.6
     - -5.9
     - -8.6
     - -6.8
   * - range switch on-resistance, Ohm
     - 90.4
     - 90.4
     - 76.1
     - 66.3
     - 114.0
     - 138.5
     - 98.6
   * - least bias mirror margin, mV
     - 151.1
     - 151.1
     - 343.0
     - 321.0
     - 188.6
     - 230.3
     - 191.1

No architecture change was made in this work. The keepers were in the plan, and the other changes are device
types and sizes, so no further reading of the plan was needed.

Review of the capacitor bank's hold
-----------------------------------

The landing with the capacitor bank's first start-up hold was reread as netlists and runs, and the findings
that concern that landing have a row below (the conveyor findings of the same review are input to the new
conveyor and are not rows here). The rows of ``signoff run signoff/wispbq.toml`` come from its run of
2026-12-24 after the new hold, the last circuit change, on the extracted biquad; that run ends SIGNOFF OPEN
with 44 of 52 rows met and the other eight listed in the pending list. Runs named ``make`` are outside CI.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 28 31

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - N1
     - The first hold never released at ff, -40 C, 1.98 V, nor at tt, -40 C, 1.98 V with IREF 22.5 uA: with
       RANGE low the filter stayed in range B (fc_a = fc_b = 34.3 MHz). Its trip compared a half copy of IBP
       with two long nfets whose gates sat on VDD, whose current follows supply, temperature and process.
       The bank's block bench was fed 11.25 uA of IBP instead of the filter's 9.9 uA.
     - high
     - The trip is a ratio of bias currents: a half copy of the IBP diode charges the hold capacitor
       against a nfet mirror that sinks a quarter copy, taken from an eighth copy, and a leak of 30 to
       100 nA, which stops once the switches release, keeps the switches closed while IREF is absent. The
       block bench is fed 9.86 uA scaled by IREF/25 uA. Failure note: the hold that never released.
     - ``make hold`` (three corners and six crossings, IREF 22.5, 25 and 27.5 uA): trip 1.16 to 3.74% of the
       IBP fed (the spread of about three is the leak's), release 382 to 724 ns after IBP arrives, static
       current 3.63 to 5.56 uA, and range A at all 27 points (fc_a 67.7 to 68.4 MHz at ff_cold_1v98_rclow).
       Rows fc_a_cold_1v98 (68.2 MHz at ff, -40 C, 1.98 V) and fc_a_tt_cold_iref_low (52.9 MHz at tt, -40 C,
       1.98 V, IREF 22.5 uA) are met. The planted fault that puts the pull-down's gates back on VDD is
       caught by fc_a_cold_1v98 (faults, 4 of 4 passed).
   * - N2
     - The power-up rows could not fail when the hold stuck: nothing switched, so every excursion read
       about zero.
     - high
     - The power-up bench prints the highest switch gate line over the 100 ns before the first change to
       range B, as a fraction of VDD, and runs with IREF as a parameter.
     - Rows powerup_gate_a at the three corners, with IREF 22.5 uA at the three corners, at ff, -40 C,
       1.98 V and at tt, -40 C, 1.98 V with IREF 22.5 uA: at most 8.8e-7 VDD against 0.1, so range A holds
       before the first edge everywhere. The first change to B throws 1.4 to 2.5 uA at OUT at those points
       (powerup_change_ab rows); the start-up pulse at OUT is 181 to 501 uA peak.
   * - N3
     - device_margin read the bank's pull-down nfets, resistors by design (-563.5 mV at ss_cold, -884.8 mV
       at ff_hot), so its figure meant nothing.
     - high
     - The margins bench judges the devices of the conveyors and of the bias mirror, named by their
       subcircuits, leaves the capacitor bank out and prints the device that sets the figure.
     - Row device_margin: 56.9 mV at ss_cold and 27.9 mV at ff_hot, both set by PX of biquad 2's filter
       conveyor (extracted finger between VDD and its PX drain, vds -0.496 V, vdsat 0.468 V at ff_hot). The
       ff_hot figure misses 50 mV and is in the pending list with its attempts.
   * - N4
     - Pending rows whose figures moved under them, so a regression passed as open under an old reason.
     - medium
     - Every pending row begins with the worst figure of the run it names. After the sign-off runs, CI
       compares each row of the filter's configuration with that run's report, and ``make crossings``
       compares its own rows with its run; a row more than 10% off fails.
     - The comparison caught a moved row in this work: the hold added devices, which moved the random draws
       of the mismatch samples, and thd_a_mismatch went from -37.9 dB (sample 29) to -37.2 dB (sample 7) with
       a second sample missing. The check failed on it until the row carried the new figures. After the
       rewrite: 8 rows of the filter compared, none failed; 2 rows of the crossings compared, none failed.
   * - N6
     - ``make`` failed without PDK_ROOT; ``signoff run`` from a fresh shell failed its post steps (no
       scipy on the system's Python).
     - medium
     - The kit's default path is set before the layout rules read it; the README says to activate the
       virtual environment before running ``signoff`` by hand.
     - A fresh clone in a login shell with an empty HOME and no PDK_ROOT: ``make setup``, ``make``, then
       ``. .venv/bin/activate`` and ``signoff run signoff/biquad.toml`` end in SIGNOFF PASS (2026-12-24).
   * - N7
     - The README and the datasheet were behind the runs (layout size, open rows, THD over IREF, fc_a at
       tt, swapped range-change figures, 500 Ohm said not simulated); ``make tt`` ran other corners' rows
       and misread stretch rows.
     - medium
     - The README's results and the datasheet's figures from the sign-off run named above; the layout
       size from ``signoff run signoff/biquad.toml``; ``make tt`` runs the rows of tt only.
     - README and datasheet rewritten from that run (layout 203 by 249 um, 50,669 um2, SIGNOFF PASS).
       ``make tt`` ran its 10 benches at tt in 12 min 41 s, printing stretch rows as reached and the
       model and power-up rows; two rows miss there, the conditions rows of range A at tt (-38.2 and
       -38.8 dB), which are in the pending list.

Conveyor candidates and the reading of the kept one
---------------------------------------------------

The conveyor findings of the last review (N5, N8, N9) were taken into a second round of candidates, judged
side by side on the schematic biquad with the drawing's estimated wire loads (design failures notes,
Conveyor candidates, second round; runs of 2026-12-25). Before the kept direction is drawn, its netlist,
the requirements and the plan were read once more by a reader who had not designed it, with DC operating
points at the three corners, 30 mismatch samples at tt and ss_cold, and the power-up transient at ss_cold
on the same schematic. Rows P1 to P17 are that reading. None of this is drawn or extracted, no circuit of
the product changed, and every row below is open for the conveyor's build.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 28 31

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - N5
     - thd_a at ff_hot and over the stated operating conditions needs push-pull X and Z drive and a
       matched shift on both pair gates.
     - high
     - Three candidates: AC-coupled push-pull sinks with a resistor gate shift (C1), DC-coupled class AB
       (C2), push-pull with the pair's body on vt (C3).
     - Schematic with wire loads: C1 and C3 meet all 32 condition points at ss_cold and ff_hot (worst
       -40.4 and -44.8 dB at ff_hot), C2 misses 14. C1 was kept and read (P1 to P17). C4, C3's input
       stage in C1, meets them with -42.3 dB at worst and is now the kept direction.
   * - N8
     - Push-pull raised fc 10 to 14% above ideal conveyors.
     - high
     - C1 drives the sinks with 0.47 of g's swing, widens the load M3/M4 to 16 um and drops CC.
     - fc_a +5.95% at tt and -0.44% at ff_hot against ideal conveyors (today's conveyor on the same
       schematic +5.45% and +0.38%). C2 and C3 read +12 to +20%. C4 reads +4.7% and -0.1% with a load
       of 24 um, which costs more of the gm ratio (P2).
   * - N9
     - Node A's offset from the Z:X idle mismatch sets the mismatch tail of THD.
     - high
     - Not mended at its source in any candidate.
     - C1 meets 30 of 30 samples at ss_cold (worst -46.5 dB) through the tail room of its gate shift, but
       node A's spread grows (P5). C4 meets them with -52.9 dB at worst, with node A of biquad 2 spread
       over -50.6 to +54.3 mV.
   * - P1
     - device_margin at ss_cold: 33.7 mV, PX of biquad 2's filter conveyor (today 39.3 mV on the same
       schematic); over 30 mismatch samples that device falls to 1.2 mV (today 25.0 mV).
     - high
     - PX's room at ss_cold with margin for mismatch; the worst device printed over the samples too.
     - Open. A VPC diode of 1.4 um gives 56.3 mV (C4) and 53.0 mV (C5) at nominal; C5 falls to 12.6 mV
       in one of 30 DC samples.
   * - P2
     - The wider load halves the gm ratio of the technique: gm(M1)/gm(M3) 1.44 to 1.73 over the corners,
       against 2.9 to 3.1 today. The wider load is also what gives M2 its drain room.
     - high
     - A ratio of 3 or more with M2's room found another way, or the change taken through the plan with
       a new noise budget; the ratio printed per conveyor and corner.
     - Open.
   * - P3
     - noise_a 15.15 and noise_b 14.23 pA/rtHz at tt (today 14.08 and 12.63 on the same schematic).
     - high
     - A noise list by contributor in both ranges, noise_a at most 15 with margin on the extraction.
     - Open.
   * - P4
     - loop_pm 52.2 deg at ss_cold, 2 deg below today's conveyor on the same schematic, which puts the
       extraction near 47.5 deg. Without CC the pole sits on the couplings and the MOS capacitors, which
       leave inversion when the sink gates are kicked at power-up.
     - high
     - At least 49.4 deg on the extraction; ringing at OUT and X printed in power-up and overload.
     - Open.
   * - P5
     - Node A's offset grows with the smaller sink units (1.2 um2 against 12 um2): spread of biquad 2's
       node A 25.5 mV at ss_cold (today 17.9 mV), DC current at OUT 9.9 uA (today 4.4 uA).
     - high
     - Sink rows of more area laid common-centroid, or a slow loop that sets the Z sink's idle; A's offset
       and OUT's DC printed over every sample.
     - Open.
   * - P6
     - The holds' time constant is about 2 us at ss_cold (0.85 us at tt). At the first range change the
       rule allows, the sink gates are 20 to 26 mV off and OUT carries -12.1 uA of drifting DC. The
       start-up pulse is 534 uA at ss_cold. The power-up bench does not run on the schematic biquad.
     - high
     - Holds that settle before the first allowed range change at ss_cold with X and Z tracking, or the
       settling stated; a power-up bench that runs on the schematic.
     - Open. Chains of two 4 um nfets (C5): sink gates within 1.8 mV and OUT within 1.5 uA at 3 us at
       ss_cold, noise_b 14.85 pA/rtHz. The bench still reads the extracted name.
   * - P7
     - Overload recovery now follows the holds' time constant, not 131 ns. Not run.
     - medium
     - Recovery of THD and OUT's DC after 100 uA for 1 us at every corner.
     - Open.
   * - P8
     - The sink gates, held by about 2 MOhm, may pick up the bank's switch gate lines (2 fF moves them by
       5 to 9 mV); an estimate.
     - medium
     - Keep or shield the sink gates and holds away from ``on`` and RANGE; list their coupling.
     - Open.
   * - P9
     - The wire loads leave out the bypass capacitors' bottom plates on X and on node A, the holds'
       distributed capacitance and coupling to VDD, and the couplings' plates that set the 9/4 share.
     - medium
     - Bottom plates on the shifted gate nodes, loads re-estimated from a floorplan, PSRR printed.
     - Open.
   * - P10
     - fc_a +5.95% against ideal conveyors at tt; ss_cold and the crossings not run.
     - medium
     - Within 5% at every corner and crossing, or listed.
     - Open.
   * - P11
     - Not run for the candidate: THD, conditions and mismatch at tt, headroom, idd_mismatch (up to
       2.123 mA over 30 DC samples at tt), model, function, step, range change, power-up, crossings and
       every extracted figure. The ff_hot conditions meet by 0.37 dB.
     - medium
     - Every row on the extracted biquad before the candidate is kept.
     - Open.
   * - P12
     - The model's class-A cut-off uses the sinks' DC idle, while the candidate is push-pull at fc; its
       white X noise cannot follow the holds' noise in both ranges.
     - medium
     - A limit fitted from a tone at fc, noise per range, the refit compared on THD at tt.
     - Open.
   * - P13
     - The compensation fault patch removes CC, which the candidate no longer has; the mirror fault's
       layout context changes.
     - medium
     - Patches regenerated, the compensation fault defined on the coupling network and shown to fail
       loop_pm.
     - Open.
   * - P14
     - The pair's body on vt forward-biases its source junction by a few hundred mV, and the vertical NPN
       of an isolated p-well is not in the models.
     - medium
     - V_BS bounded with margin at ff_hot, junction current printed, deep n-well rules in the DRC run.
     - Open.
   * - P15
     - The shift's 0.48 uA sources fall under the margins bench's 0.5 uA floor at tt.
     - low
     - Name them in the margins bench or lower its floor for them.
     - Open.
   * - P16
     - Hold leakage at 125 C is negligible in the models (sink gates 31 to 44 uV below vn at ff_hot), but
       silicon leakage is not calibrated.
     - low
     - Sink gate minus vn printed at ff_hot.
     - Open.
   * - P17
     - Area: about 1,570 um2 of MIM and two 230 um resistors a conveyor, 8 to 12% of the biquad; the
       resistor row draws resistors straight, so they must be folded.
     - low
     - A floorplan estimate before drawing.
     - Open.

Bias and low supply
-------------------

Three faults were found after the candidates' reading, each with one row below. Figures are from ``signoff
run signoff/wispbq.toml`` of 2026-12-25 on the extracted biquad.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 28 31

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - Q1
     - loop_gm 9.93 dB at ss_cold with 25 uA in the IREF pin.
     - medium
     - Benches drive the pin alone; load 4 um, tail units 5.5 um, CC 5.7 um.
     - loop_gm 10.28 dB, loop_pm 49.5 deg at ss_cold.
   * - Q2
     - thd_a -39.86 dB at ff, -40 C, 1.62 V, never run.
     - medium
     - Rows in both ranges there; the same conveyor change.
     - thd_a_ff_cold_1v62 -40.40 dB, thd_b_ff_cold_1v62 -47.19 dB.
   * - Q3
     - fc_b 18.90 MHz at ss, 125 C, 1.62 V, high R and C, after Q1's load.
     - low
     - Row fc_b_ss_hot_1v62; four conveyor attempts, none kept.
     - Listed unmet: each fix broke THD, gain margin, or fc_b at tt, -40 C.
