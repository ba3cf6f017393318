# Settling model

`jinsettle.model` computes the settling of a flip-around MDAC from its switch resistances, following "Effect of switch on-resistance on pipelined ADC performance and a settling-time-optimal design technique" (Miyahara and Matsuzawa, Tokyo Institute of Technology). The model is used to pick the first-cut feedback switch, and it is held to an ideal netlist by the acceptance tests described below. Every function takes plain floats in SI units and raises `ValueError` on a zero or negative capacitance, transconductance or band.

## Circuit

The model is the reference's small-signal circuit of the amplification phase (slide "analysis model"). A step V_in reaches the sampling capacitor C_s = m C_o through r_s, the feedback capacitor C_o returns to the output through r_f, and the OTA is a transconductance g_m into r_L and C_L.

| Symbol | Meaning |
|---|---|
| m | C_s / C_f, so the MDAC gain 2^M is m + 1 |
| r_s | Reference switch, in series with the whole C_s |
| r_f | Feedback switch |
| C_o | Unit capacitor, which is also C_f and the next stage's sampling capacitor |
| C_pi, C_po | OTA input and output capacitance |
| C_L | C_po + C_o |
| g_m, r_L | OTA transconductance and output resistance |

Where each of the m units of C_s has its own reference switch of r_unit, `lumped_resistance(r_unit, m)` gives r_s = r_unit / m, so that r_f_opt = r_unit + (m + 1) / g_m for such an MDAC.

## Step response

With C_pi neglected and g_m r_L large, the output is

v_out = -m V_in [1 - (cosh βt + γ sinh βt) e^(-αt)]

with α = (m C_o (1 + g_m r_s) + (m + 1) C_L) / (2 m C_o C_L (r_s + r_f)), β = sqrt(α² - g_m / (m C_o C_L (r_s + r_f))) and γ = (α + (1 - g_m r_f) / (m C_L (r_s + r_f))) / β. The zero lies at z1 = g_m / (C_o (g_m r_f - 1)), and the poles at p1,2 = α ∓ β. `response()` returns all six, and β, γ and the poles turn complex where the step rings. These are the reference's expressions, and a nodal solution of the four-node circuit in `tests/test_model.py` gives the same transfer function to 1e-9.

At r_f_opt = m r_s + (m + 1) / g_m the zero lands on a pole. It removes the slow pole only if (m + 1) C_L < m C_o (1 + g_m r_s), which `cancellation()` reports. The step is then a single pole at g_m / ((m + 1) C_L), and `optimal_settling_time()` gives (m + 1) C_L / g_m ln(1 / e). Where the condition fails, the zero removes the fast pole instead and r_f_opt is no optimum.

`settling_time()` finds the last time at which the closed form lies outside the band e, given as a fraction of the final output step. It samples the waveform at 40 points per fastest time constant up to where an envelope of the error has fallen below the band, and refines the last exit. `slow_term_settling()` is the reference's approximation for r_f below r_f_opt, ln((1 + γ) / (2e)) / (α - β). The reference prints the factor (m + γ) / m in its place, which does not follow from the slow term's weight of (1 + γ) / 2.

## Slewing

`slew_settling()` re-derives the reference's slew-limited settling time with consistent signs. The linear response at r_f_opt, -m V_in (1 - e^(-t/τ)) with τ = (m + 1) C_L / g_m, starts steeper than the slew rate I_bias / C_eff when 2 m C_eff V_in > (m + 1) C_L V_eff. Here V_eff = 2 I_bias / g_m and C_eff = C_L + C_s C_f / (C_s + C_f). The output slews until the linear slope has fallen to the slew rate and then follows the linear response.

| Quantity | Used here | Printed in the appendix with the detailed expressions |
|---|---|---|
| t_set1 | τ ln(1 / e) | (m + 1) / g_m ln(1 / e), without C_L |
| t_s1, end of slewing on the linear curve | τ ln(2 m C_eff V_in / ((m + 1) C_L V_eff)) | (m + 1) / g_m ln((m + 1) C_L V_eff / (2 m C_eff V_in)), without C_L and with the argument inverted, so negative where slewing occurs |
| V_slew | -m V_in (1 - (m + 1) C_L V_eff / (2 m C_eff V_in)) | -m V_in (1 - 2 m C_eff V_in / ((m + 1) C_L V_eff)), which follows from the inverted t_s1 |
| t_slew | C_eff abs(V_slew) / I_bias | C_eff V_slew / I_bias with the printed V_slew |
| t_s3 | t_set1 - t_s1 | t_set1 minus the inverted t_s1, which is longer than t_set1 |
| t_set2 | t_slew + t_s3 | t_slew + t_s3 |

The slide "derivation of the settling time including slewing" also multiplies t_s1 by V_eff. Where the linear slope never exceeds the slew rate, the form returns t_set1 with no slewing.

## Acceptance on the ideal netlist

The ideal netlist is rendered from `jinsettle/templates/ideal_mdac.spice.j2`. It contains the circuit above with C_pi at the summing node, r_L of 10 MΩ, and for the slewing check a transconductance that is a hard limiter at ±I_bias. The step has a 1 ps ramp, and settling is counted from its midpoint. Each run steps once per r_f value with `alter`, and the settling is measured by `jinsettle.measure` against the value at the end of 30 ns. The netlist is a test of the model and is never part of a block.

The documented set is m = 3, r_s = 100 Ω, g_m = 11.4 mS, C_o = 1 pF, C_pi = 114 fF and C_po = 270 fF, from the slide "step response of the MDAC". It meets the cancellation condition (5.08 pF against 6.42 pF). The figures below are from `jinsettle model` at commit a8a4d89.

| Check | Condition | Pass mark | Result |
|---|---|---|---|
| Optimum feedback resistance | Documented set, 300 values of r_f from r_s to 3 r_f_opt on a 1 % geometric grid, 0.1 % band | Simulated optimum within 10 % of r_f_opt (650.9 Ω) | 682.4 Ω (2.37 ns), +4.8 % |
| Closed-form step response | Documented set with C_pi = 0, at r_s, r_f_opt and 2 r_f_opt | Largest difference 2 % of the final value | 0.004 %, 0.024 % and 0.028 % |
| Slew-limited settling, m = 1 | Limiter at ±1 mA, 1 V output step, r_f = r_f_opt, (m + 1) C_o = 4 pF, 0.1 % band | Within 10 % of the ideal netlist | 4.78 ns against 5.74 ns, -16.7 %, missed |
| Slew-limited settling, m = 3 | As above | Within 10 % | 3.98 ns against 4.16 ns, -4.3 % |
| Slew-limited settling, m = 7 | As above | Within 10 % | 3.97 ns against 4.03 ns, -1.7 % |

The m = 1 case misses because the output first moves the wrong way through C_f, which the slew-limited form leaves out. It stands in `signoff/pending` as `jinsettle:miss:model_slewing_m1`, and its test is kept as an expected failure, so the mark is not widened. A patch that drops the + 1 from r_f_opt (`tests/faults/rf_opt_plus_one_dropped.patch`) moves the computed value to 563.2 Ω, and the optimum check then fails with the simulated optimum 21.2 % away. `signoff` plants it as the fault `rf_opt_plus_one_dropped`.

## Comparison with the reference

The reference's multi-bit analysis (slide "small-signal analysis") gives 7.2 ns at r_f = r_s and 3.5 ns at r_f = r_f_opt for m = 7, C_o = 0.5 pF and a band of one 12-bit LSB at the input. Here the band is taken as (m + 1) / 2^12 of a full-scale output step, because the output error allowed grows with the stage gain m + 1. This comparison has no pass mark.

| r_f | Model | Ideal netlist | Reference |
|---|---|---|---|
| r_s (100 Ω) | 7.25 ns | 7.37 ns | 7.2 ns |
| r_f_opt (1401.8 Ω) | 3.37 ns | 3.55 ns | 3.5 ns |

The model neglects C_pi. A one-off run of the ideal netlist with C_pi = 0 at commit a8a4d89 gave 7.25 ns and 3.37 ns, the model's figures, so the distance between model and netlist comes from C_pi.

## Two-stage OTA

The closed form above holds for a single-stage OTA with C_pi much smaller than C_o. The MDAC's OTA has two stages and C_pi near 0.57 C_u, and its compensation capacitor returns to the source of the PMOS cascode, not to X1 (mdac_ota, Compensation). `TwoStage` holds the differential half of that OTA, and `two_stage_modes` places it in the same network of r_s, r_f, C_s = m C_u, C_pi and the load as `modes`. The input pair drives the folding node, whose NMOS cascode passes the current on into X1. X1 drives the second stage, and C_c returns the output's current through node P and the PMOS cascode into X1.

| Part | Meaning | Taken from |
|---|---|---|
| g_m1 | Input pair M1A, into the folding node | Fit, started at the operating point |
| g_fold, C_fold | Conductance of M4A's source (g_m + g_mb + g_ds), and the folding node's capacitance | Operating point, and fit |
| r_1, C_1 | Resistance and capacitance of X1 | Fit |
| g_m2, r_2 | M7A, and 1 / (g_ds of M7A + g_ds of M8A) | Operating point |
| C_2 | CMFB sense and refresh capacitors, which sit on the output in P2, and the drain junctions of M7A and M8A | Operating point |
| C_c | XCCA at the corner's capacitor model | Operating point |
| g_c, C_p | Conductance of M5A's source (g_m + g_mb + g_ds), and the capacitance of node P | Operating point, and fit |
| C_pi | One input of the OTA, from the current of its source in the AC testbench at 1 MHz, where half the differential drive lies across it | AC testbench |

`jinsettle.twostage` runs `benches/ota_ac.sp` with its probes at each corner, reads the operating point of the A side and the open-loop gain into 1.1 pF, and fits the five parts to the gain in magnitude and phase. The fit uses the AC testbench's points from three decades below the unity-gain frequency up to it, because the MDAC's loop crosses near 240 MHz (mdac_ota, Results, loop crossing at β = 0.23 at tt). It fails and names the corner where the solver stops without converging, where a part ends on its bound, or where the model lies more than 1 dB or 5° from the gain anywhere in that band. A first fit without the folding node, with X1, P and the output only, could not follow the phase above 100 MHz. It left 2.5 dB and 19.5° with C_2 on its 5 pF bound (one-off fit at tt on the working tree of commit 9f2e8cd, script not kept). With the folding node the fit leaves 0.45 dB and 1.8° at tt (table below).

The two-stage model is held to an ideal-element netlist of the same circuit, `jinsettle/templates/ideal_two_stage.spice.j2` (VCCS, resistors and capacitors), rendered for the tt fit rounded to three digits (`ideal.TWO_STAGE_SET`). Its settling to 0.1 % must lie within 2 % of the netlist's at the model's own optimum r_f and at half and twice it. The netlist is a test of the model and never part of a block.

| r_f | Model (ns) | Ideal netlist (ns) | Difference |
|---|---|---|---|
| Half the optimum (365.2 Ω) | 4.148 | 4.148 | +0.01 % |
| Optimum (730.5 Ω) | 2.254 | 2.254 | +0.02 % |
| Twice the optimum (1460.9 Ω) | 6.837 | 6.837 | +0.01 % |

These figures are from `jinsettle model` at commit 9431cb5 and `tests/test_model_two_stage.py`. The open-loop gain that the fit uses and the MDAC's modes take the OTA's matrices from one function (`model._two_stage_matrices`), so the fit and the acceptance hold the same circuit. A patch that drops C_c from those matrices (`tests/faults/two_stage_cc_dropped.patch`) leaves the model with a growing mode at every r_f from 100 Ω to 3000 Ω, so the check fails. `signoff` plants it as the fault `two_stage_cc_dropped`.

`jinsettle rfsweep` (mdac at schematic level, Feedback switch sweep) fits the OTA at tt and ss_hot and puts the model's settling-optimal r_f beside the transistor-level optimum, the reference's r_f_opt and the one-stage model's optimum. The models take r_s from the VREFP switch at the corner, lumped over the three units, and the load outside the OTA as the next stage's 0.5 pF.

<!-- two-stage fit start -->
Written by `python3 -m jinsettle.rfsweep --doc doc/mdac_schematic.md --model-doc doc/model.md` at commit 8b0ccfa, from the AC testbench of mdac_ota and the step testbench on the schematic.

| Corner | g_m1 (mS), operating point | g_m1 (mS), fit | r_1 (kΩ) | C_1 (fF) | g_fold (mS) | C_fold (fF) | g_m2 (mS) | r_2 (kΩ) | C_2 (fF) | C_c (fF) | g_c (mS) | C_p (fF) | C_pi (fF) | Largest error (dB, °) | Unity-gain frequency, AC and model (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.88 | 2.89 | 496 | 173 | 2.76 | 500 | 2.52 | 5.64 | 211 | 455 | 2.28 | 124 | 230 | 0.45, 1.8 | 844, 824 |
| ss_hot | 2.46 | 2.46 | 369 | 178 | 2.32 | 486 | 2.14 | 5.73 | 232 | 500 | 2.00 | 92 | 219 | 0.31, 1.7 | 697, 685 |

| Corner | Transistor-level optimum (Ω) | Settling there (ns) | Reference's r_f_opt (Ω) | One-stage model (Ω) | Two-stage model (Ω) | Two-stage model within 20 % | Switch in use (Ω) |
|---|---|---|---|---|---|---|---|
| tt | 178 | 4.54 | 971 (+447 %) | 1203 (+577 %) | 732 (+312 %) | no | 178 (+0 %) |
| ss_hot | 413 | 4.71 | 1186 (+187 %) | 1455 (+252 %) | 884 (+114 %) | no | 229 (-45 %) |
<!-- two-stage fit end -->

The fit follows the AC testbench within 0.45 dB and 1.8° at both corners, with g_m1 within 0.5 % of the input pair's operating point, and its unity-gain frequency lies 1.7 % to 2.4 % below the testbench's. Its settling-optimal r_f lies 312 % above the optimum of the step testbench at tt and 114 % above it at ss_hot, against the 20 % mark, and stands as `jinsettle:miss:two_stage_optimum` in `signoff/pending`. The model's optimum is a notch where the zero of the feed-through path through C_f nearly cancels the slow pole. The notch does not show with the step testbench's 1 V steps, in which the OTA slews, while steps a tenth that size put the transistor-level optimum near 766 Ω at tt, 4 % from the model's 732 Ω (mdac at schematic level, Feedback switch sweep). The model thus ranks r_f for small steps, and the sweep, not the model, sets the feedback switch.

The fit converges at the other four schematic corners too, within 0.67 dB and 1.8°, most at ss_cold, where the model's unity-gain frequency lies 3.2 % below the testbench's 978 MHz (one-off call of `twostage.fit_corners` at ff_cold, sf, fs and ss_cold, code of commit c77d48d, script not kept).

## Running it

`jinsettle model` (or `make model`) runs the four checks and the two-stage check on the ideal netlists with one ngspice deck per core, prints the figures above and writes a plot of settling time against r_f, from the model and from the ideal netlist, to `build/model_settling.png`. The run folders are in `build/model/`. The checks of the one-stage model take about 16 s of CPU time. The same checks with their pass marks are `tests/test_model_acceptance.py` and `tests/test_model_two_stage.py`, the model's own tests are `tests/test_model.py`, and the fit's are `tests/test_twostage.py`.
