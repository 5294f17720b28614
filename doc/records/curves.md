# Typical curves

The curves of the datasheet are PNG files in doc/figures. Each is drawn by a script in doc/plots from the log and run folder of one `signoff sim` run, and its title names that run, the biquad netlist and the date of the log. The scripts stop on a run that failed or is missing from its log, so a figure is never drawn from part of a run. `make datasheet_plots` draws them all, and first makes any of the logs below that is missing. The plots need matplotlib, which CI does not install, so they are never made in CI.

| Figure | Script | Run | Biquad |
|---|---|---|---|
| response_corners.png | response_corners.py | `signoff sim signoff/wispbq.toml ac --corner tt,ss_cold,ff_hot --samples 0 -j 2` | extracted |
| noise_tt.png | noise_spectrum.py | `signoff sim signoff/wispbq.toml noise stability function --corner tt --samples 0 -j 2` | extracted |
| loop_gain_tt.png | loop_gain.py | the same run, stability bench | extracted |
| range_change_tt.png | range_change.py | the same run, function bench | extracted |
| fc_vcm.png | fc_vcm.py | `make vcm_sweep` | schematic |
| fc_temperature.png | fc_temperature.py | `make temperature` | extracted |

The layout figure (doc/biquad_layout.png) comes from `make layout_plot`, and the conveyor's schematic (doc/figures/ccii_schematic.png) from `make schematic_plot`. Neither is remade here. The two figures of the model, thd_amplitude_model.png and noise_model.png, come from `make sweeps_plots` (doc/plots/model_sweeps.py) after `make sweeps`, and their titles name that run.

## Runs of 2026-12-25

Every run below had the extracted biquad and the bias mirror as its schematic, except the VCM sweep, which runs both as schematics. They were made with 25 uA in the IREF pin, after the conveyor change of that day, while other runs shared the machine, so their times were not recorded.

| Target | Runs |
|---|---|
| `make temperature` | ac and noise at 10 temperatures, table and plot |
| `make vcm_sweep` | vcm_check at tt, ss_cold and ff_hot, VCM source impedance 0 to 20 Ohm |
| `make datasheet_plots` | ac at tt, ss_cold and ff_hot, noise, stability and function at tt, plots |

## Temperature

The table is in the record "Centre frequency, midband gain and input noise at the centre against temperature", made by `make temperature` at tt and 1.8 V with typical passives. Between -40 C and 125 C we see:

- fc_a falls from 52.14 to 47.97 MHz (+2.5% and -5.7% about its 50.85 MHz at 27 C), and fc_b from 25.20 to 23.38 MHz (+2.4% and -5.0%). The resistor coefficients alone (res_high_po, tc1 0.514e-3 and tc2 1.22e-6) raise R by about 6% from 27 C to 125 C, so most of the drift is the poly resistors and not the conveyors.
- The midband gain moves by 0.28 dB in range A (15.75 to 16.03 dB) and 0.17 dB in range B.
- The input noise at the centre rises from 12.6 to 17.1 pA/rtHz in range A and from 11.4 to 15.3 pA/rtHz in range B. It stays below the 25 pA/rtHz limit everywhere. The 15 pA/rtHz stretch goal is stated at typical (27 C) only, where it is met, and range A passes 15 pA/rtHz from 65 C up.

