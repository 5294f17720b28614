Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. A second
reading of the plan and the specification added two more cases. The table keeps each failing case, its
severity, the fix, and the test or run that now covers it, with what that run gave. Runs named ``make`` are
outside CI; the others are rows of ``signoff run signoff/wispbq.toml`` at every corner. Every figure is on the
schematic, from the runs of 2026-12-23.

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
