# wispbq: fourth-order current-mode band-pass filter, SKY130, 1.8 V

wispbq is a fourth-order band-pass filter for signal currents. It is made for the pilot tone and the
management channel of an optical-link receiver, where it replaces an off-chip filter or an active-RC stage.
The centre frequency is about 53 MHz in range A and about 26.5 MHz in range B, chosen by the RANGE pin. The
filter draws 2.05 mA from 1.8 V and its input-referred noise at the centre is 14 pA/rtHz at the typical
corner.

Two identical biquads are cascaded. Each holds an input conveyor, a filter conveyor, two 1.5 kOhm
res_high_po resistors and a two-range bank of MIM capacitors. The conveyors are class-A second-generation
current conveyors (CCII) built on the gm-ratio noise technique: the input pair runs at a higher gm than its
active load, and the Z mirror is 9/4 of the X mirror. Each conveyor therefore has a current gain of 2.25 ahead
of the resistors that follow it, which sets the gain of the filter and divides their noise.

The IP contains no synthesised logic. RANGE is a static pin, buffered by two inverters inside the capacitor
bank.

## Block diagram

```
             biquad 1                                   biquad 2
 IN ──┬──► X[ccii in]Z ──► A ──► Y[ccii filter]X ─ R2 ─ B ──┬──► X[ccii in]Z ─► ... ─► Z ──► OUT
      │    Y=VCM           │                  Z ────────────┘          (same as biquad 1)
      RD                   R1 to VCM, C1 (+C1B)               R2 to C2 (+C2B)
      CD to VSS            C1B and C2B switched at their bottom plates by RANGE

 bias: IREF 25 uA ──► cascode nfet mirror ──► IBP and IBX of each of the four conveyors
 VCM: from the system, 2 x 10 pF of decoupling at the R1 returns inside the IP
```

Each biquad has the response

    Iout/Iin = alpha^2 * s C2 G2 / ((G1 + s C1)(G2 + s C2))

with alpha = 2.25, so both poles sit at 1/(2 pi R C) and Q is 0.5. Range B adds 2 pF to C1 and to C2, which
halves the centre frequency and keeps Q and the gain. A damper (RD = 1 kOhm with CD = 5 pF) on the X port of
each input conveyor keeps a capacitive source from adding a low pole to the conveyor's loop.

![The conveyor](figures/ccii_schematic.png)

## Pins

| Pin | Type | Description |
|---|---|---|
| IN | analog, current in | Signal current, at about VCM |
| OUT | analog, current out | Signal current, high impedance |
| VCM | analog, reference | Mid-rail reference, vdd/2 |
| RANGE | digital, 1.8 V CMOS | Low selects range A, high selects range B |
| IREF | analog, current in | 25 uA bias reference, sourced into the pin |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 125 | C |
| IREF | 22.5 | 25 | 27.5 | uA |
| VCM | vdd/2 - 50 mV | vdd/2 | vdd/2 + 50 mV | V |
| VCM source impedance, up to 300 MHz | | | 10 | Ohm |
| Source resistance at IN | 20 | 50 | | kOhm |
| Source capacitance at IN | | 0.2 | 0.2 | pF |
| Load at OUT, to a node within 100 mV of VCM | 0 | 200 | 500 | Ohm |
| Input current at the centre, peak, for THD of -40 dB | | | 10 | uA |
| Delay of IREF after VDD at power-up, as the power-up rows run it | | 1 | | us |
| Time from the later of VDD and IREF to the first change from range A to B | 2 | | | us |

The benches run with the typical source (50 kOhm and 0.2 pF) and load (200 Ohm and 0.2 pF). THD in both
ranges is also run at the extremes of IREF, the OUT load and its return, and VCM together (IREF 22.5 or
27.5 uA, a short or 500 Ohm returned 100 mV below or above VCM, VCM 50 mV below or above vdd/2); the two worst
combinations of each corner are rows of the sign-off run (R1), and range A misses -40 dB at all six (see
Electrical characteristics). THD is also a row at ff, -40 C and 1.62 V with low R and C, where fc_a sits
highest and PX has the least room. The bound of 20 kOhm at IN comes from the filter's plan and was not simulated.
Every figure of this datasheet holds only within these conditions.

## Electrical characteristics

Typical values are at tt. Minimum and maximum are over the runs that the last column names (see Runs).

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Centre frequency, range A | corners | 41.7 | 50.8 | 60.0 | MHz | R1 |
| | -40 to 125 C at tt | 48.0 | | 52.1 | MHz | R6 |
| | mismatch, 30 samples at ss_cold and at ff_hot | 44.1 | | 66.5 | MHz | R5 |
| | crossings | 35.9 | | 72.4 | MHz | R4 |
| | after power-up, IREF 22.5 to 27.5 uA, corners and crossings | 35.8 | | 72.5 | MHz | R10 |
| Centre frequency, range B | corners | 20.3 | 24.6 | 29.6 | MHz | R1 |
| | -40 to 125 C at tt | 23.4 | | 25.2 | MHz | R6 |
| | mismatch, 30 samples at ss_cold and at ff_hot | 20.9 | | 31.2 | MHz | R5 |
| | crossings | 17.4 | | 35.2 | MHz | R4 |
| | ss, 125 C, 1.62 V, high R and C (fails the 19 MHz limit) | 18.9 | | | MHz | R4 |
| Midband current gain, range A | corners | 15.7 | 15.9 | 16.0 | dB | R1 |
| | mismatch, 30 samples at tt | 15.7 | | 16.2 | dB | R1 |
| | crossings | 14.6 | | 17.5 | dB | R4 |
| Midband current gain, range B | corners | 15.0 | 15.4 | 15.7 | dB | R1 |
| | mismatch, 30 samples at tt | 15.1 | | 15.8 | dB | R1 |
| | crossings | 14.7 | | 16.3 | dB | R4 |
| Attenuation at 5 fc, below the peak, range A | corners | 16.3 | 19.8 | 29.5 | dB | R1 |
| | crossings | 16.3 | | 32.5 | dB | R4 |
| Attenuation at 5 fc, below the peak, range B | corners | 16.3 | 17.0 | 19.9 | dB | R1 |
| | crossings | 16.3 | | 21.1 | dB | R4 |
| THD, 10 uA peak at fc, range A | corners | | -46.7 | -42.8 | dB | R1 |
| | ff, -40 C, 1.62 V, low R and C | | | -40.4 | dB | R1 |
| | mismatch, 30 samples at tt and at ss_cold | | | -41.5 | dB | R1 |
| | operating conditions, worst two at each corner (all six miss -40 dB) | | | -36.2 | dB | R1 |
| | VCM 50 mV below vdd/2 alone, ss_cold | | | -38.6 | dB | R7 |
| | IREF 22.5 or 27.5 uA alone, tt | | | -43.6 | dB | R7 |
| THD, 10 uA peak at fc, range B | corners | | -53.9 | -48.8 | dB | R1 |
| | ff, -40 C, 1.62 V, low R and C | | | -47.2 | dB | R1 |
| | mismatch, 30 samples at tt and at ss_cold | | | -45.5 | dB | R1 |
| | operating conditions, the same combinations | | | -40.4 | dB | R1 |
| Input-referred noise current at fc, range A | corners | 11.9 | 14.4 | 18.7 | pA/rtHz | R1 |
| | -40 to 125 C at tt | 12.6 | | 17.1 | pA/rtHz | R6 |
| Input-referred noise current at fc, range B | corners | 10.9 | 12.9 | 16.4 | pA/rtHz | R1 |
| | -40 to 125 C at tt | 11.4 | | 15.3 | pA/rtHz | R6 |
| Supply current | tt | | 2.05 | | mA | R1 |
| | mismatch, 30 samples at tt | 1.96 | | 2.15 | mA | R1 |
| | mismatch, 30 samples at ss_cold and at ff_hot | 1.97 | | 2.28 | mA | R5 |
| Static current of one capacitor bank's hold, released | corners and crossings, IREF 22.5 to 27.5 uA | 3.63 | 4.19 | 5.56 | uA | R10 |
| Phase margin, worst of the four conveyor loops, both ranges | corners | 49.5 | 55.8 | 62.5 | deg | R1 |
| Gain margin, worst of the four conveyor loops, both ranges | corners | 10.3 | 11.8 | 14.3 | dB | R1 |
| Lowest supply with the gain within 0.5 dB of its 1.8 V value | corners | 1.46 | 1.54 | 1.617 | V | R1 |
| Least V_DS - V_DSsat of the conveyors and the bias mirror (50 mV sought) | ss_cold, a tail unit of biquad 2's input conveyor | 51.3 | | | mV | R1 |
| | ff_hot, PX of biquad 2's filter conveyor | 23.1 | | | mV | R1 |
| Start-up pulse at OUT when IREF arrives 1 us after VDD, peak | corners, IREF 22.5 uA, -40 C at 1.98 V | 185 | 381 | 508 | uA | R1 |
| Switch gate line before the first change to range B | the same | | | 1e-6 | VDD | R1 |
| Output excursion at the first change from A to B after power-up | the same | 1.4 | 1.5 | 2.4 | uA | R1 |
| Output excursion at a change from A to B, tone on | corners | 2.5 | 3.0 | 3.0 | uA | R1 |
| Output excursion at a change from B to A, tone on | corners | 0.3 | 0.3 | 0.5 | uA | R1 |
| Overshoot of one biquad for an input step | corners, both ranges | | 0.05 | 0.06 | % | R1 |
| Midband gain, model against transistors, both ranges | corners | | 0.012 | 0.020 | dB | R1 |
| 1 dB compression, input peak at fc | model at tt, both ranges | 40 | | | uA | R3 |
| IM3, two tones of 5 uA peak 1 MHz either side of fc, range A | model at tt | | -60.8 | | dBc | R3 |
| IM3, the same, range B | model at tt | | -66.4 | | dBc | R3 |
| Input IIP3, range A / range B | model at tt | | 165 / 228 | | uA | R3 |

## Runs

Every figure above names one of these runs. The biquad is the drawn and extracted layout (Magic, capacitance
only) wherever a run says extracted. The bias mirror is always a schematic. The corners are tt (tt, 1.8 V,
27 C, nominal passives), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 125 C, low R and
C).

| Run | Command | Date | Biquad |
|---|---|---|---|
| R1 | `signoff run signoff/wispbq.toml` (corners tt, ss_cold, ff_hot, mismatch with 30 fixed-seed samples where a row asks for it, the operating conditions rows, the power-up rows, the model bench); with the pending list as it now stands it ends SIGNOFF OPEN | 2026-12-25 | extracted |
| R2 | `signoff run signoff/biquad.toml` (DRC, LVS, one biquad's fc_a, biquad.area_um2); it ends SIGNOFF PASS | 2026-12-25 | extracted |
| R3 | `make sweeps` (long sweeps of the model at tt) | 2026-12-25 | model conveyors in the extracted biquad |
| R4 | `make crossings` (six crossings of process, temperature, supply and passives, and ss_cold) | 2026-12-25 | extracted |
| R5 | `make mismatch_corners` (30 samples at ss_cold and ff_hot) | 2026-12-25 | schematic |
| R6 | `make temperature` (tt, 1.8 V, typical passives, -40 to 125 C) | 2026-12-25 | extracted |
| R7 | `make thd_references` (VCM 50 mV off at ss_cold, IREF 10% off at tt) | 2026-12-25 | extracted |
| R8 | `make vcm_sweep` (VCM source impedance 0 to 20 Ohm) | 2026-12-25 | schematic |
| R9 | `make datasheet_plots` (the typical curves) | 2026-12-25 | extracted |
| R10 | `make hold` (the capacitor bank's hold alone, and the filter's fc, at the three corners and six crossings, IREF 22.5, 25 and 27.5 uA) | 2026-12-25 | capacitor bank schematic; filter extracted |

Every run above, and the response plot of the README, was made after the last circuit change, the conveyor's load, tail and CC, with 25 uA driven into the IREF pin.

## Typical characteristics

| Figure | Run |
|---|---|
| Response in both ranges at tt, ss_cold and ff_hot | R9 |
| Input-referred noise spectrum at tt | R9 |
| Loop gain of the four conveyors of each biquad at tt | R9 |
| Range-change transient at tt | R9 |
| fc against the VCM source impedance | R8 |
| fc, gain and noise against temperature | R6 |
| THD and gain against input amplitude, model | R3 |
| Output and input-referred noise of the model filter | R3 |

![Response at the three corners](figures/response_corners.png)

![Input-referred noise at tt](figures/noise_tt.png)

![Loop gain of the conveyors at tt](figures/loop_gain_tt.png)

![Range change at tt](figures/range_change_tt.png)

![fc against the VCM source impedance](figures/fc_vcm.png)

![fc against temperature](figures/fc_temperature.png)

![THD against amplitude, model](figures/thd_amplitude_model.png)

![Noise of the model filter](figures/noise_model.png)

## Application notes

### IN
The input is the X port of a conveyor held at VCM by its loop, in parallel with the RD-CD damper. It accepts
a current source of 20 kOhm or more with up to 0.2 pF. A source with more capacitance adds a pole to the
input conveyor's loop, and the damper covers only up to 0.2 pF. Every bench feeds IN without DC current.
A DC input current moves the idle current of the input conveyor and was not characterised.

### OUT
OUT is the Z port of the last filter conveyor, a cascoded class-A output that idles at about zero current.
It must be returned to a node within 100 mV of VCM through at most 500 Ohm. The benches return it through
200 Ohm and 0.2 pF to a mid-rail node of their own, and the operating conditions rows through 500 Ohm or a
short returned 100 mV below or above VCM (R1). The output swing is limited by the class-A idle current of that
conveyor (149 uA at its X port at tt, from the model fit of R1), and THD at the rated 10 uA peak input is
set by that swing.

### VCM
VCM is the mid-rail reference for every conveyor's Y port and the return of both R1 resistors. The signal
currents of R1 flow into it, so its source impedance adds a shared impedance between the two biquads. Two
10 pF capacitors at the R1 returns inside the IP decouple it. With a 10 Ohm source, fc_a is 3.1% higher at tt
than with an ideal one, and 5.1% to 8.3% higher with 20 Ohm (R8). With VCM 50 mV off vdd/2, together with
IREF 22.5 uA and a 500 Ohm load returned 100 mV above VCM, THD in range A is -36.2 to -39.9 dB, which misses
the -40 dB limit (R1). VCM 50 mV below vdd/2 alone gives -38.6 dB at ss_cold, and 50 mV above
-50.6 dB (R7).

### RANGE
RANGE is a static 1.8 V CMOS pin. Two inverters inside the capacitor bank make the gate drives of the
switches of C1B and C2B. In range A the switched bottom plates are held at VSS by weak keepers, so the first
change to range B throws only a few uA at OUT once 2 us have passed since power-up (1.4 to 2.4 uA over the
corners, IREF 22.5 uA and -40 C at 1.98 V, R1). A change from A to B throws 2.5 to 3.0 uA at OUT and one from
B to A 0.3 to 0.5 uA, and the output is back within 0.5 dB of its final gain 38 to 66 ns after the edge (R1).

### Power-up
The capacitor bank of each biquad holds both range switches closed, with the switched plates at VSS, until
IBP1 of its biquad carries bias, whatever RANGE is. A half copy of the IBP diode charges a 25 by 25 um MIM
capacitor against a nfet mirror that sinks a quarter copy, so the hold node charges with a fixed fraction of
the bias. A leak of 30 to 100 nA keeps the switches closed while IREF is absent and stops once they release.
Over the three corners and six crossings, each with IREF 22.5, 25 and 27.5 uA (R10):

| Parameter | Min | Max | Unit |
|---|---|---|---|
| Trip, IBP at which the hold releases, in percent of the IBP fed | 1.16 | 3.74 | % |
| Release after IBP arrives | 382 | 724 | ns |
| Static current of one capacitor bank, released | 3.63 | 5.56 | uA |
| fc_a after release, at the 27 points | 35.8 | 72.5 | MHz |

The spread of the trip, about three to one, is set by the leak. Range A is reached at every one of those
points; a hold left closed would give fc_a equal to fc_b. With IREF arriving 1 us after VDD, the switch gate
lines stay below 1e-6 VDD before the first change to range B at every corner, at IREF 22.5 uA, and at -40 C
and 1.98 V (R1). IREF arriving draws a start-up pulse at OUT of 185 to 508 uA peak (381 uA at tt), which the
load must accept. The first change of range allowed, 2 us later, throws only 1.4 to 2.4 uA (R1).

### IREF
IREF is sunk by the bias mirror's diode and must be within 10% of 25 uA. With 25 uA in the pin at tt, the
mirror gives 10.4 uA to each IBP pin, 8.2 uA to the IBX pins of biquad 1 and 14.0 uA to those of biquad 2
(`signoff sim crossings/crossings.toml bias_block --corner tt`, 2026-12-25), which set X idle currents of
85 and 149 uA (model fit of R1).

## Layout

One biquad is drawn (203 by 249 um, 50,618 um2, R2). Its conveyor mirrors are common-centroid rows (the 4:9
PX and PZ units with dummies at the ends), the input pair and its load are ABBA, and the capacitors of each
node sit side by side. The biquad is DRC clean in the kit's KLayout deck and in Magic's full rules and its
LVS matches the schematic (R2, SIGNOFF PASS).

![One biquad](biquad_layout.png)

## Verilog-A model

The conveyor model (model/ccii.va, compiled by OpenVAF by `make model`) is written on the pins of ccii.
V(X) follows V(Y) through R_x + s L_x and a second-order term from the loop's second pole, and I(Z) is
alpha times the X current through two poles and a zero, with the Z output conductance, the X, Y and Z
capacitances, white and 1/f noise at X and Y, and the class-A limit at the X idle current. Every parameter is
fitted at the IBX currents of both biquads, and the model interpolates with its own IBX current.

The model bench cuts each conveyor out of the extracted biquad with its own wiring, fits the model to it
from its block benches at the corner (ac, .noise, a DC sweep and a tone at fc), and runs the whole filter on
the transistors and on the model, both in the same extracted biquad. The model row of the specification
holds the largest midband gain error of both ranges to 0.5 dB.

| Figure | tt | ss_cold | ff_hot | Unit | Run |
|---|---|---|---|---|---|
| Midband gain error, largest of both ranges | 0.012 | 0.002 | 0.020 | dB | R1 |
| Midband gain, range A, model / transistors | 15.95 / 15.94 | 15.96 / 15.96 | 15.73 / 15.71 | dB | R1 |
| Midband gain, range B, model / transistors | 15.45 / 15.45 | 15.67 / 15.67 | 15.01 / 15.02 | dB | R1 |
| fc, range A, model / transistors | 51.2 / 50.8 | 41.9 / 41.7 | 60.5 / 60.0 | MHz | R1 |
| fc, range B, model / transistors | 24.7 / 24.6 | 20.3 / 20.3 | 29.8 / 29.6 | MHz | R1 |
| Noise at fc, range A, model / transistors | 14.6 / 14.4 | 12.0 / 11.9 | 19.3 / 18.7 | pA/rtHz | R1 |
| Noise at fc, range B, model / transistors | 13.0 / 12.9 | 10.9 / 10.9 | 16.7 / 16.4 | pA/rtHz | R1 |

The model's THD is pessimistic. At 10 uA peak at tt it gives -43.9 dB in range A and -49.7 dB in range B,
against -46.7 and -53.9 dB on the transistors (R3). Its linearity records therefore overstate the
distortion, by 3 to 4 dB at 10 uA. Its X
port loaded by a capacitance alone is unstable, as the transistor conveyor is with only its source on X.

## Open items

These are the items still open, each with its reason. They are listed in the project's pending list,
which CI prints, and the design failures notes hold the attempts.

- THD over the operating conditions. In range A the worst two combinations of each corner miss -40 dB
  (-39.7 dB at tt, -36.2 dB at ss_cold, -37.7 dB at ff_hot, R1), all with IREF 22.5 uA and the load returned
  100 mV above VCM. Range B meets -40 dB there. A new conveyor is the planned fix.
- Device margin at ff_hot (a row of the project). PX of the filter conveyor of biquad 2 has 23.1 mV above
  V_DSsat against 50 mV (R1). Every change that gave PX 50 mV there (wider PX and PZ, wider cascodes) took
  THD in range A at ff, -40 C, 1.62 V to -38.7 dB and the gain margin at ss_cold below 10 dB (`signoff sim`
  runs of 2026-12-25 on the extracted biquad, design failures notes, Gain margin against THD).
- Crossings. fc_a leaves 38 to 68 MHz (up to 72.4 MHz) and fc_b leaves 19 to 34 MHz (up to 35.2 MHz) at
  -40 C with low R and C, and both fall below their windows at ff, 125 C, 1.98 V with high R and C (35.9 and
  17.4 MHz, R4). fc_b is also below 19 MHz at ff, 125 C, 1.62 V with high R and C (17.7 MHz, R4), and at ss,
  125 C and 1.98 V with high R and C, a case that fails and that R4 does not run. The same filter with ideal conveyors leaves the window at -40 C with low R and C too, so the
  passives set it there. A trim of R1 and R2 would be needed to hold fc over the full crossings.
- fc_b at ss, 125 C, 1.62 V with high R and C (a row of the project) fails: it reads 18.9 MHz against the
  19 MHz limit (R4). Every conveyor change tried that brought it to 19 MHz took THD in range A at ff,
  -40 C, 1.62 V above -40 dB, the gain margin at ss_cold below 10 dB, or fc_b at tt, -40 C with low R and C
  above 34 MHz (design failures notes, Range B at slow and hot).
- fc against ideal conveyors. Within 5% at ss_cold and three of the six crossings, but fc_a is -8.3% at
  ff_cold_1v98_rclow, -10.6% at ff_hot_1v62_rclow and -9.7% at ff_hot_1v98_rchigh (R4).
- VCM source impedance. fc_a moves 3.1% at tt and 4.0% at ff_hot between an ideal VCM and a 10 Ohm one (R8).
- Model THD, 3 to 4 dB pessimistic (R3).
- THD goal of -43 dB at every corner, not reached (-42.8 dB at ff_hot, R1).
