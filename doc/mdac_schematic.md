# mdac at schematic level

`mdac` is the gain-4 flip-around MDAC of the pipelined ADC's first stage. It joins the OTA `mdac_ota`, the capacitor array `mdac_caps`, the switches and the clock buffers, and its netlist is rendered from `jinsettle/templates/mdac.spice.j2` and `design/mdac.toml` into `build/cells/mdac.spice`. Each switch type has a template of its own (`switch_tg`, `switch_nmos`, `switch_pmos`, and `switch_boot` for the boosting circuits), and the static gates of the buffers and decoders are in `gates.spice.j2`. `switch_boot` gives two circuits of the same topology, `mdac_boot` for the input switches and the smaller `mdac_lift` for the feedback, VCM and output-short switches. No element of the cell is ideal. This document judges every row on the schematic. The layout and the rows on its extraction are in mdac layout.

| Port | Direction | Function |
|---|---|---|
| INP, INN | input | Differential input |
| OUTP, OUTN | output | Differential residue output |
| VREFP, VREFN | input | References, 0.85 V and 0.35 V |
| VCM | input | Output common mode, 0.6 V |
| VCMI | input | Summing-node reset level, 0.4 V in every testbench |
| IBIAS | input | Bias current, 20 µA sunk by the block |
| P1, P1E, P2 | input | Non-overlapping clock phases, active high |
| UP0..UP2, DN0..DN2 | input | DAC code of each C_s unit, neither asserted selects VCM |
| VDD, VSS | supply | 1.2 V and ground |

## Operation

During P1 each of the eight bottom plates follows its input through a bootstrapped NMOS switch, the summing nodes SP and SN are held at VCMI by an NMOS switch on P1E, and an NMOS with a boosted gate shorts OUTP to OUTN. P1E falls 0.2 ns before P1, so the charge is taken when the summing nodes are released and the input switches open afterwards. During P2 the bottom plate of each C_f returns to its output through the feedback switch, and each C_s unit goes to VREFP, VREFN or VCM as its code selects. UP on unit k takes the P-side unit to VREFP and the N-side unit to VREFN, and so lowers the residue by 0.5 V differential, so the residue is 4 V_in − 0.5 V · D with D the count of UP less that of DN. SP drives the OTA's INN and SN its INP, which closes both loops with negative feedback.

Each phase passes through two inverters of the cell, which give its complement (P1B, P1EB, P2B) and a buffered copy (P1D, P1ED, P2D). For each unit a NAND of P2D with UP and one with DN give the PMOS gates of the VREFP switches, an inverter after each gives the NMOS gates of the VREFN switches, and a NOR of UP and DN selects the VCM switches through a NAND with P2D and an inverter, whose output enables the boosting circuit of that unit's VCM switches. The code therefore reaches a reference only while P2 is high. The P2 buffer's last inverter is small (NMOS 4 µm, PMOS 8 µm), so that its edges stay slow enough for the boosting circuits of the feedback switches (Mid-supply switches).

## Switches

Each switch is a kit device or a pair of them, and every gate is driven from the cell's own clock buffers or decoders.

| Switch | Devices (W in µm, L = 0.13 µm) | Carries |
|---|---|---|
| Input, one per unit | NMOS 20, gate lifted by the boosting circuit of its side | The input, 0.35 V to 0.85 V |
| Summing node to VCMI | NMOS 16 | VCMI, 0.4 V, and the node's own swing while the input moves |
| Feedback, one per side | NMOS 4.5, gate lifted from the output by its own boosting circuit | The output, 0.35 V to 0.85 V |
| VREFN, one per unit | NMOS 6 | 0.35 V |
| VREFP, one per unit | PMOS 14 | 0.85 V |
| VCM, one per unit and side | NMOS 6, gate lifted from VCM by one boosting circuit per unit | 0.6 V |
| Output short | NMOS 8, gate lifted from VCM by its own boosting circuit | 0.6 V |

### On-resistance across the signal

`jinsettle switches` (`make switches`) holds each switch on with 10 mV across it and moves the voltage that it carries across its range in 21 points, at the six schematic corners. The plain switches are swept in a DC sweep of the cell's own switch subcircuits, each as a transmission gate where the cell may take one. The boosted switches need their clock, so each is swept in a transient of its boosting circuit and the switches that the circuit drives in the cell, with the input on a new level in each clock cycle and the resistance read 0.75 ns before the phase falls. The VCM and output-short circuits take VCM as their input, so their range is the one level of 0.6 V. The command also writes a plot of resistance against voltage for each switch type into `build/switches/plots`, with one line per corner. The transmission gates of the first cut are swept beside the boosted switches, because each choice rests on the two.

<!-- switch sweep start -->
Written by `python3 -m jinsettle.switches --doc doc/mdac_schematic.md` at commit fa87f23, with 21 points across each range and 10 mV across each switch.

On-resistance in Ω, least to greatest across the range:

| Switch | Range (V) | tt | ss_hot | ff_cold | sf | fs | ss_cold |
|---|---|---|---|---|---|---|---|
| Input, transmission gate | 0.35 to 0.85 | 18 to 85 | 27 to 164 | 13 to 49 | 19 to 82 | 16 to 88 | 30 to 568 |
| Summing node to VCMI | 0.35 to 0.45 | 91 to 146 | 140 to 264 | 65 to 93 | 99 to 166 | 83 to 127 | 155 to 365 |
| Feedback | 0.35 to 0.85 | 295 to 1388 | 462 to 2746 | 209 to 795 | 322 to 1340 | 269 to 1439 | 517 to 10310 |
| VREFN | 0.35 | 251 | 392 | 178 | 274 | 230 | 436 |
| VREFP | 0.85 | 285 | 356 | 221 | 250 | 324 | 354 |
| VCM | 0.60 | 497 | 1160 | 251 | 533 | 440 | 4329 |
| Output short | 0.60 | 539 | 1255 | 277 | 584 | 476 | 4542 |
| Input, bootstrapped NMOS | 0.35 to 0.85 | 42 to 51 | 54 to 66 | 35 to 42 | 44 to 53 | 41 to 49 | 48 to 62 |
| Feedback, bootstrapped NMOS | 0.35 to 0.85 | 164 to 187 | 210 to 244 | 142 to 158 | 167 to 194 | 163 to 184 | 184 to 223 |
| VCM, boosted NMOS | 0.60 | 171 | 222 | 142 | 177 | 165 | 209 |
| Output short, boosted NMOS | 0.60 | 119 | 154 | 99 | 124 | 116 | 141 |

At the middle of each range at tt:

| Switch | Level (V) | V / I (Ω) | 1 / g_ds (Ω) |
|---|---|---|---|
| Input, transmission gate | 0.60 | 67.3 | 71.7 |
| Summing node to VCMI | 0.40 | 112.3 | 115.2 |
| Feedback | 0.60 | 1176.6 | 1255.8 |
| VREFN | 0.35 | 250.9 | 256.3 |
| VREFP | 0.85 | 285.4 | 290.3 |
| VCM | 0.60 | 496.7 | 529.8 |
| Output short | 0.60 | 538.8 | 573.3 |
| Input, bootstrapped NMOS | 0.60 | 46.4 | 47.0 |
| Feedback, bootstrapped NMOS | 0.60 | 178.0 | 180.4 |
| VCM, boosted NMOS | 0.60 | 170.6 | 174.7 |
| Output short, boosted NMOS | 0.60 | 119.4 | 121.1 |

The feedback switch in use (Feedback, bootstrapped NMOS) against its targets:

| Corner | r_s (Ω) | r_f_opt (Ω) | Farthest from it | Model optimum (Ω) | Settling there (ns) | Farthest feedback r_f (Ω) | At (V) | Distance | Settling there (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 95 | 971 | -83 % at 0.35 V | 1203 | 2.11 | 164 | 0.35 | -86 % | 5.52 |
| ss_hot | 119 | 1186 | -82 % at 0.35 V | 1455 | 2.64 | 210 | 0.35 | -86 % | 6.68 |
| ff_cold | 74 | 788 | -82 % at 0.35 V | 978 | 1.79 | 142 | 0.35 | -85 % | 4.52 |
| sf | 83 | 940 | -82 % at 0.35 V | 1176 | 2.17 | 167 | 0.35 | -86 % | 5.46 |
| fs | 108 | 1009 | -84 % at 0.35 V | 1224 | 2.18 | 163 | 0.35 | -87 % | 5.60 |
| ss_cold | 118 | 946 | -81 % at 0.35 V | 1118 | 1.88 | 184 | 0.35 | -84 % | 4.94 |

The input switches' spread against the full-scale tone of 0.5 Vpp on each side at 20.31 MHz and C_u = 400.2 fF:

| Corner | Input, transmission gate: spread (Ω), error (mV), HD3 (dBc) | Input, bootstrapped NMOS: spread (Ω), error (mV), HD3 (dBc) |
|---|---|---|
| tt | 67.1, 0.857, -61.3 | 8.8, 0.113, -79.0 |
| ss_hot | 136.4, 1.742, -55.2 | 11.9, 0.152, -76.4 |
| ff_cold | 36.6, 0.467, -66.6 | 6.9, 0.088, -81.1 |
| sf | 62.6, 0.799, -61.9 | 9.7, 0.123, -78.2 |
| fs | 71.5, 0.913, -60.8 | 7.8, 0.100, -80.0 |
| ss_cold | 538.1, 6.871, -43.3 | 14.0, 0.179, -74.9 |

The prediction chooses the bootstrapped NMOS, at -74.9 dBc at ss_cold against -60 dBc.

The mid-supply switches, plain and boosted, at the corner of their largest resistance against tt:

| Switch | Kind | Largest R at tt (Ω) | Largest R (Ω) | At | Ratio | Limit | Chosen |
|---|---|---|---|---|---|---|---|
| Feedback | plain | 1388 | 10310 | ss_cold | 7.43 | 2 | no |
| Feedback | boosted | 187 | 244 | ss_hot | 1.31 | 2 | yes |
| VCM | plain | 497 | 4329 | ss_cold | 8.72 | 2 | no |
| VCM | boosted | 171 | 222 | ss_hot | 1.30 | 2 | yes |
| Output short | plain | 539 | 4542 | ss_cold | 8.43 | 2 | no |
| Output short | boosted | 119 | 154 | ss_hot | 1.29 | 2 | yes |

The spread chooses the boosted feedback switches, the boosted VCM switches, the boosted output short.
<!-- switch sweep end -->

The middle table compares V / I with 1 / g_ds of the same operating point, and they agree within 10 % for every switch. `tests/test_switches.py` also compares three points of the sweep at tt with an operating point of the switch alone at the same voltage, the bootstrapped switch with its gate held at the level that the transient gave it: the input gate at 0.6 V reads 67.34 Ω in both, the feedback gate at 0.35 V 294.87 Ω in both, and the bootstrapped switch at 0.85 V 51.07 Ω against 51.05 Ω (test run at commit bb89693).

### Feedback switch against its targets

The targets table takes r_s,unit from the VREFP switch at each corner and the OTA's g_m and r_L from its unity-gain frequency into 1.1 pF and its DC gain at that corner (mdac_ota, Results, commit a1c5b43). The model is the one-stage OTA with C_pi and r_L of the Settling model, so its settling times are far shorter than the MDAC's and serve only to rank the values of r_f. The table is of the feedback switch in use, the bootstrapped NMOS of 4.5 µm, which reads 142 Ω to 244 Ω across the output range at the six corners and lies 81 % to 87 % below both the reference's r_f_opt and the model's optimum (`jinsettle switches` at commit fa87f23). The transmission gate of the first cut read 209 Ω to 10.3 kΩ, and the model put its settling at 28.5 ns at ss_cold against 1.75 ns at the optimum (`jinsettle switches` at commit bb89693). The model's optimum lies far from the transistor-level one (Design review of the MDAC plan, R19), which the next section measures.

### Feedback switch sweep

`jinsettle rfsweep` (`make rfsweep`) resizes the bootstrapped feedback switch so that its resistance at the middle of the output swing (0.6 V) at tt spans 0.1 to 3 times the reference's r_f_opt there, in 13 widths on a geometric grid, and runs the step testbench as the sign-off runs it, on the schematic, with each width at tt and ss_hot. Each point's r_f is read at 0.6 V from the sweep of the boosting circuit with the switch of the same width at the same corner (On-resistance across the signal). Its figure is the slowest of the testbench's four cases. The transistor-level optimum is the least figure, refined by a parabola in log r_f through it and its two neighbours. A point whose step gives no figure is shown as such and never taken, and a least at either end of the range stops the command with a request to widen the range. The command also fits the two-stage OTA at both corners (Settling model, Two-stage OTA), gives the model's settling at each point's r_f beside the testbench's, and writes the plot below, in which the pale lines are the two-stage model and the vertical lines mark each prediction.

The first run spanned 0.2 to 3 times r_f_opt in 11 widths, and found the least at tt at its widest switch (193 Ω, 4.55 ns), so the range now starts at 0.1 (one-off call of `rfsweep.run` on the working tree of commit 9f2e8cd, script not kept). `make rfsweep` at commit 9431cb5, with the feedback switch of 4 µm, then put the optimum at 176 Ω (4.55 ns) at tt and 410 Ω (4.75 ns) at ss_hot. The 4 µm switch read 227 Ω at tt, 28.8 % above the optimum, so it was widened.

At tt the settling lies within 0.07 ns from 94 Ω to 314 Ω, while at ss_hot, the slowest corner of the settling row on the extracted block with the 4 µm switch, every switch wider than the optimum there is slower on the schematic: 5.09 ns at 298 Ω and 5.35 ns at 220 Ω. The switch was therefore widened only to 4.5 µm, which read 201 Ω at tt, 14.1 % above the optimum, with the boosting capacitors of 0.3 pF, and not to the 5.2 µm of the optimum then (`make rfsweep` at commit 570f97f). With the boosting capacitors of 0.6 pF (Mid-supply switches) the same switch reads 178 Ω at tt, at the optimum. The table below is from the run at commit 8b0ccfa, with the 4.5 µm switch and its 0.6 pF boosting capacitors.

![Settling against the feedback switch's resistance at tt and ss_hot](mdac_rfsweep.png)

<!-- rf sweep start -->
Written by `python3 -m jinsettle.rfsweep --doc doc/mdac_schematic.md` at commit 8b0ccfa, on the schematic, with `step.sp` as the sign-off runs it, 13 widths of the bootstrapped feedback switch from 0.1 to 3 times r_f_opt at tt.

| Width (µm) | r_f at tt (Ω) | Settling at tt (ns) | Slowest case at tt | Two-stage model at tt (ns) | r_f at ss_hot (Ω) | Settling at ss_hot (ns) | Slowest case at ss_hot | Two-stage model at ss_hot (ns) |
|---|---|---|---|---|---|---|---|---|
| 0.27 | 3542 | 21.05 | dacrise | 15.76 | 4866 | 29.08 | dacrise | 20.96 |
| 0.37 | 2668 | 15.75 | dacrise | 11.48 | 3605 | 22.17 | dacfall | 15.15 |
| 0.48 | 2038 | 11.89 | dacrise | 9.76 | 2723 | 16.44 | dacrise | 12.82 |
| 0.64 | 1490 | 9.99 | dacrise | 6.93 | 1972 | 13.56 | dacrise | 9.09 |
| 0.85 | 1088 | 7.38 | dacfall | 4.67 | 1430 | 9.94 | dacfall | 6.22 |
| 1.13 | 794 | 5.54 | dacfall | 2.68 | 1037 | 7.32 | dacfall | 3.98 |
| 1.51 | 577 | 5.08 | dacfall | 3.03 | 751 | 6.17 | dacrise | 4.07 |
| 2 | 425 | 4.76 | dacfall | 4.02 | 551 | 5.01 | dacrise | 5.05 |
| 2.65 | 314 | 4.61 | dacfall | 4.25 | 405 | 4.71 | p2fall | 5.54 |
| 3.52 | 231 | 4.55 | dacfall | 4.49 | 298 | 5.09 | p2fall | 5.86 |
| 4.68 | 171 | 4.54 | dacfall | 4.72 | 220 | 5.35 | p2fall | 6.07 |
| 6.21 | 127 | 4.56 | dacfall | 4.85 | 163 | 5.55 | p2fall | 6.21 |
| 8.25 | 94 | 4.57 | dacfall | 4.92 | 121 | 5.69 | p2fall | 6.32 |

| Corner | Transistor-level optimum (Ω) | Settling there (ns) | Reference's r_f_opt (Ω) | One-stage model (Ω) | Two-stage model (Ω) | Two-stage model within 20 % | Switch in use (Ω) |
|---|---|---|---|---|---|---|---|
| tt | 178 | 4.54 | 971 (+447 %) | 1203 (+577 %) | 732 (+312 %) | no | 178 (+0 %) |
| ss_hot | 413 | 4.71 | 1186 (+187 %) | 1455 (+252 %) | 884 (+114 %) | no | 229 (-45 %) |

- jinsettle:miss:two_stage_optimum at tt: the two-stage model's optimum is 732 Ω (+311.9 %) against 178 Ω at transistor level
- jinsettle:miss:two_stage_optimum at ss_hot: the two-stage model's optimum is 884 Ω (+114.0 %) against 413 Ω at transistor level
- the switch in use, 4.5 µm, reads 178 Ω at 0.60 V at tt, +0.2 % from the optimum, within 20 %
<!-- rf sweep end -->

Every prediction lies far above the transistor-level optimum, beyond the 20 % mark: the two-stage model by 312 % at tt and 114 % at ss_hot, the reference's r_f_opt by 447 % and 187 %, and the one-stage model by 577 % and 252 %. From 94 Ω to 314 Ω the two-stage model's settling follows the testbench's within 8 % at tt, and from 121 Ω to 405 Ω within 18 % at ss_hot. Its optimum is a deep notch near 730 Ω at tt, where the zero of the feed-through path through C_f nearly cancels the slow pole, and the testbench shows no such notch with its 1 V steps, in which the OTA slews. A one-off probe ran the step testbench at tt with every step a tenth of its size (references at 0.6 V ± 25 mV, differential inputs of ±12.5 mV, 0.1 V steps out), reltol at 1e-5 and the band at 0.1 mV, on 10 of the widths (script not kept, code of commit 570f97f). Its slowest cases took 6.32 ns at 97 Ω, 5.19 ns at 563 Ω, 4.36 ns at 771 Ω, 5.27 ns at 1059 Ω and 7.61 ns at 1436 Ω, so the small-step optimum lies near 766 Ω by the same parabola, 4 % from the two-stage model's 732 Ω. The model therefore predicts where small steps settle fastest, and the slewing of the full 1 V step moves the optimum to a quarter of that resistance. The two-stage optimum stands as `jinsettle:miss:two_stage_optimum` in `signoff/pending`, with both figures at each corner. The optimiser, when built, holds the switch to the sweep's optimum, because the architecture takes the two-stage model's optimum only where it lies within 20 % of the transistor-level one.

### Input switch choice

The tracking error of a bottom plate is its switch resistance times C_u times the input slope. If the resistance across the input range is R0 + R2 v², the error of a tone v = A sin ωt carries a third harmonic of R2 A³ ω C_u / 4, and R2 A² is the spread of the resistance across the range. The predicted HD3 is therefore the spread times C_u times the tone's steepest slope A ω, over 4 A. The prediction uses the full spread, which also holds the odd part of R(v) that the differential input cancels, so it bounds the effect from above. It was compared with the FFT of a tone tracked through such a resistance and agrees within 0.01 dB (`tests/test_switches.py`, run at commit bb89693). The last table of `jinsettle switches` gives it for both input switches against the full-scale testbench's tone. The transmission gate is predicted at −55.2 dBc at ss_hot and −43.3 dBc at ss_cold, and the bootstrapped switch at −74.9 dBc or better, so the bootstrapped switch is chosen.

Each side has one boosting circuit that drives the gates of its four input switches (`jinsettle/templates/switch_boot.spice.j2`). While P1 is low, MT charges the top plate T of C_B (1.5 pF of cap_cmim) to VDD and MBA and MBB hold the bottom plate B on VSS, and the gate G sits on VSS through MG1 and its cascode MG2. When P1D rises, MX2 takes X to B, so MP joins G to T and G takes its charge from C_B. MBB stays on until ENL, a complement of P1D that falls late, turns it off, and MI then takes B to the input, which lifts G to the input plus 1.03 V to 1.05 V at tt and 0.99 V to 1.02 V at ss_hot (the sweep of `jinsettle switches`). MX1 keeps X on B while B follows the input. When P1B rises, MBA pulls B down, which brings T and G down with it, MXD lifts X so that MP opens once B has fallen, and MG1 pulls G to VSS through MG2. The PMOS devices MT and MP sit in an N-well on T. A MOS capacitor on P1D and one on ENL keep the kick of each edge, which couples through the driving gate, within 1.32 V gate-source, gate-drain and drain-source, and the P1 buffer of the cell is sized for this load. The boosted gates, and MG2's junction on the same node, sit above the kit's 1.6 V gate-bulk, drain-bulk and source-bulk ratings (VGB_MAX, VDB_MAX and VSB_MAX of its lv MOS models) against the grounded substrate, by design of the bootstrapped switch. No run of the project checks those three voltages.

| Device | Type, W / L (µm) | Drain, gate, source | Function |
|---|---|---|---|
| MT | PMOS 4 / 0.13 | T, G, VDD | Charges C_B while G is low |
| MBA | NMOS 4 / 0.13 | B, P1B, VSS | Pulls B down from the start of the off phase |
| MBB | NMOS 12 / 0.13 | B, ENL, VSS | Holds B while G takes its charge |
| CB | cap_cmim 1.5 pF | T, B | Boosting capacitor |
| MP | PMOS 4 / 0.13 | G, X, T | Joins G to T |
| MX1, MX2 | NMOS 2 / 0.13 | X, G or P1D, B | Keep the gate of MP on B |
| MI | NMOS 4 / 0.13 | B, G, input | Takes B to the input |
| MXD | PMOS 4 / 0.13 | X, P1D, VDD | Lifts X at turn-off |
| MG2 | NMOS 32 / 0.13 | G, VDD, K | Cascode of the pull-down |
| MG1 | NMOS 2 / 0.13 | K, P1B, VSS | Pulls G down |
| MLN, MLP | NMOS 2 / 0.5, PMOS 2 / 0.13 | ENL, P1D | Late complement of P1D |
| MLC, MEC | NMOS 8 / 3, 8 / 2 | VSS, ENL or P1D, VSS | MOS capacitors |

Every gate-source, gate-drain and drain-source voltage of an lv device must stay at 1.32 V or less, and `signoff` does not check device voltages, so `jinsettle boot` (`make boot`) checks them. `benches/boot.sp` drives the boosting circuits of both sides and their switches from the cell's own clock buffers, with the P input at 0.35 V and 0.85 V in turn and each plate taken to the opposite level during P2, so that each P1 edge meets the largest difference between input and plate. The command reads every MOS device of the circuit from the netlist and its nets from the waveforms, and fails on a device past the limit, on a missing or garbled waveform and on a netlist that it cannot read. `tests/test_boot.py` runs it at the six corners and holds every device within the limit. The tables are under Mid-supply switches, Device voltages.

The choice is proven on the full-scale HD3 testbench by `jinsettle choice` (`make choice`), which runs the testbench with both input switches and with the summing-node switch at 4 µm and 16 µm, at the five corners in one run.

<!-- switch choice start -->
Written by `python3 -m jinsettle.choice --doc doc/mdac_schematic.md` at commit d09b1d1, with `hd3fs.sp` as the sign-off runs it, HD3 in dBc against -60 dBc.

| Input switch, summing-node switch | tt | ss_hot | ff_cold | sf | fs | Meets the row |
|---|---|---|---|---|---|---|
| transmission gate, 4 µm reset | -62.5 | -57.1 | -76.5 | -60.0 | -66.9 | no, ss_hot |
| transmission gate, 16 µm reset | -63.3 | -52.0 | -76.6 | -61.2 | -67.4 | no, ss_hot |
| bootstrapped, 4 µm reset | -77.1 | -53.8 | -91.2 | -72.9 | -81.3 | no, ss_hot |
| bootstrapped, 16 µm reset | -87.7 | -81.7 | -91.8 | -89.0 | -85.9 | yes |
<!-- switch choice end -->

Neither change alone meets the row at ss_hot. The bootstrapped switches lift tt from −62.5 dBc to −77.1 dBc but leave ss_hot at −53.8 dBc with the 4 µm reset switch, and the 16 µm reset switch makes the transmission gates worse there (−52.0 dBc), as the design review found (Design review findings, R17). Together they give −81.7 dBc at ss_hot and −85.9 dBc or better elsewhere. The sweep shows why the 4 µm reset switch fails on its own. It carries the current of the whole array, 4 C_u times the input slope, so at the steepest point of the tone its summing node moves by about 744 Ω · 51 µA = 38 mV at ss_hot, and across 0.35 V to 0.45 V its resistance moves from 562 Ω to 1,058 Ω (`jinsettle switches --corners ss_hot,tt` at commit 0f49dd0, with `--sizing` on a copy of `design/mdac.toml` whose summing-node switch is 4 µm), which distorts the charge that is taken when P1E falls. Why the wider reset switch makes the transmission gates worse at ss_hot was not traced. Its larger channel charge, split at P1E through input switches whose resistance moves with the input, would fit, but that has not been checked by simulation. The input and summing-node switches of `design/mdac.toml` are therefore the bootstrapped NMOS and the 16 µm NMOS.

### Mid-supply switches

The feedback switch, the VCM switches and the output short carry levels near 0.6 V. At ss_cold (mos_ss, wcs, 1.14 V, −40 °C), a crossing of the operating range that the five corners leave out, neither device of a transmission gate has much more than its threshold there, and the first cut's gates read 10.3 kΩ (feedback), 4.3 kΩ (VCM) and 4.5 kΩ (output short) at 0.6 V against 1.4 kΩ, 0.5 kΩ and 0.5 kΩ at tt (Design review findings, R18). With those gates the step testbench at ss_cold settled the DAC steps in 14.08 ns, and its P1 to P2 steps ended at ±0.544 V, so they gave no figure (one-off run on the design of commit df1e6ef, script not kept, the same figures as the design review's run at commit 3390879).

Width sets a switch's resistance at every corner alike, so it cannot mend a resistance that grows sevenfold from tt to ss_cold. The kind of each mid-supply switch is therefore chosen from the sweep by the ratio of its largest resistance at any of the six corners to its largest at tt, which does not depend on width. A switch stays plain where the ratio is 2 or less, because tt settles in under 5 ns and a switch that grows more than twice can take another corner past the 8 ns of the settling row. The last table of the sweep gives the ratios: 7.4 to 8.7 for the transmission gates at ss_cold, and 1.29 to 1.31 for the boosted switches at ss_hot. The limit of 2 was set with this change, not taken from the specification. The width of each boosted switch is then set by the step testbench. A bootstrapped feedback switch of 5 µm settled the DAC steps at ss_hot in 6.00 ns against 5.75 ns with 4 µm, so the wider switch is slower there (one-off run at commit 7cf2b51 with the width changed, script not kept). The probe of the design review with an ideal gate drive found the opposite trend at tt (Design review of the MDAC plan, R19). The sweep of the width (Feedback switch sweep) found both: at tt the settling hardly changes below about 300 Ω, and at ss_hot it grows below about 400 Ω, and it set the width to 4.5 µm.

Each boosted switch is an NMOS whose gate is lifted by `mdac_lift`, a smaller copy of the input switches' boosting circuit (Input switch choice) with C_B of 0.3 pF. The feedback switches' circuits, `mdac_lift_fb`, have the same devices and a C_B of 0.6 pF (`clift_fb`), because in the layout the gate and top plate of each carry 56 fF to 69 fF of wiring that the schematic lacks (the capacitors of `build/merged/mdac.spice` at 88feca5, summed by a one-off script, not kept), and C_B shrinks by a tenth at bcs while the wiring does not. A C_B of 0.3 pF leaves the extracted gate only 0.8 V to 0.9 V above the output, moving with it in a step, and the extracted block's settling row at 8.69 ns at ss with bcs passives and 8.15 ns at ss_cold (`make crossings-extracted` at adf62a2, and a one-off run of the step testbench that wrote the gate, script not kept). The feedback switch follows the output, so each side has a circuit of its own whose input is its output, and MI takes B to OUTP or OUTN. The VCM switches and the output short carry VCM, so their circuits take VCM as their input. One circuit per unit drives that unit's VCM switches on both sides, enabled by the unit's decoder through an inverter of its own (NMOS 2 µm, PMOS 4 µm), and one drives the output short from P1D. The sweep lifts each gate by 1.01 V to 1.07 V above its input at tt (`tests/test_switches.py` run at commit 4458ae5).

| Device | Type, W / L (µm) | Function |
|---|---|---|
| MT | PMOS 2 / 0.13 | Charges C_B while G is low |
| MBA, MBB | NMOS 2 / 0.13, 4 / 0.13 | Pull B down, hold B while G takes its charge |
| CB | cap_cmim 0.3 pF, 0.6 pF in `mdac_lift_fb` | Boosting capacitor |
| MP | PMOS 3 / 0.13 | Joins G to T |
| MX1, MX2 | NMOS 1 / 0.13 | Keep the gate of MP on B |
| MI | NMOS 2 / 0.13 | Takes B to the input |
| MXD | PMOS 2 / 0.13 | Lifts X at turn-off |
| MG2, MG1 | NMOS 8 / 0.13, 0.5 / 0.13 | Cascode and pull-down of G |
| MLN, MLP | NMOS 1 / 0.5, PMOS 1 / 0.13 | Late complement of the enable |
| MLC, MEC | NMOS 4 / 3, 8 / 2 | MOS capacitors on ENL and on the enable |

| Switch | Devices | Boosting circuits |
|---|---|---|
| Feedback | NMOS 4.5 / 0.13, one per side | 2 (`mdac_lift_fb`), input OUTP or OUTN, enable P2D |
| VCM | NMOS 6 / 0.13 in two fingers, one per unit and side | 3, input VCM, enable CMD of the unit |
| Output short | NMOS 8 / 0.13 in two fingers | 1, input VCM, enable P1D |

The first sizing of the circuit, with MP of 2 µm, MG1 of 1 µm, MEC of 4 µm by 2 µm and the P2 buffer's last inverter at 16 µm and 32 µm, put devices past 1.32 V at ff_cold: MLP of the feedback circuit at −1.362 V and its MP at +1.359 V, as the fast P2D edge kicked X above VDD and G below VSS, and MP of the output-short circuit at +1.323 V (`jinsettle boot` on a working copy of commit df1e6ef with the new circuits, and one-off runs of `benches/boot_mdac.sp` at ff_cold on variants of the sizing, script not kept). The P2 buffer's last inverter of 4 µm and 8 µm slows that edge, and MP of 3 µm, MEC of 8 µm by 2 µm and MG1 of 0.5 µm bring every device within the limit at ff_cold, the feedback circuit's MG1 at 1.314 V being the closest (Device voltages). A narrower MG1 slows the fall of G at the end of its phase, which only delays the switch's turn-off after the phase has ended.

When a feedback switch turns off, MBA pulls B down while MI is still on, so it draws charge from the output. At ff_cold the output moved by 34 mV in the first 0.2 ns after P2 fell, in a one-off run of `benches/boot_mdac.sp` on one of the sizing variants above, whose script was not kept. The next stage has taken its sample by then, and the output short clears the outputs in P1, so the residue that the next stage sees does not carry it. A testbench that read the residue after P2 falls would see it.

#### Device voltages

`jinsettle boot` checks every boosting circuit of the block. `benches/boot.sp` holds the input switches' circuits as above. `benches/boot_mdac.sp` runs one MDAC in normal clocking with the ideal sub-ADC of the full-scale HD3 testbench and an input that steps once per period through ±0.5 V, ±0.0624 V and 0 V differential, so that the outputs and plates swing across their range between unlike codes and unit 0 passes in and out of mid code. It writes every node of the P side's feedback circuit, of unit 0's VCM circuit and of the output-short circuit, and the command reads each device's three voltages from them. One circuit of each kind is checked, because the others are copies on the same nets of the other side or unit.

<!-- boot table start -->
Written by `python3 -m jinsettle.boot --doc doc/mdac_schematic.md` at commit 0829501, on `build/cells/mdac.spice`. Each cell is the voltage of largest magnitude of the device and the pair it is across, in V.

Input switches, from `boot.sp`:

| Device | tt | ss_hot | ff_cold | sf | fs | ss_cold |
|---|---|---|---|---|---|---|
| XBOOT.XMEC | +1.214 (gs) | +1.154 (gs) | +1.272 (gs) | +1.215 (gs) | +1.213 (gs) | +1.155 (gs) |
| XBOOT.XMLN | -1.243 (gd) | -1.185 (gd) | -1.294 (gd) | -1.240 (gd) | -1.245 (gd) | -1.191 (gd) |
| XBOOT.XMLP | -1.253 (ds) | -1.196 (ds) | -1.309 (ds) | -1.250 (ds) | -1.256 (ds) | -1.192 (ds) |
| XBOOT.XMLC | +1.203 (gs) | +1.143 (gs) | +1.263 (gs) | +1.204 (gs) | +1.203 (gs) | +1.144 (gs) |
| XBOOT.XMT | -1.224 (gd) | -1.163 (gd) | -1.286 (gd) | -1.224 (gd) | -1.225 (gd) | -1.165 (gd) |
| XBOOT.XMBA | +1.264 (gs) | +1.222 (gs) | +1.308 (gs) | +1.263 (gs) | +1.265 (gs) | +1.240 (gd) |
| XBOOT.XMBB | +1.210 (gd) | +1.150 (gd) | +1.270 (gd) | +1.210 (gd) | +1.210 (gd) | +1.150 (gd) |
| XBOOT.XMP | +1.246 (gd) | +1.179 (gd) | +1.308 (gd) | +1.247 (gd) | +1.243 (gd) | +1.191 (gd) |
| XBOOT.XMX1 | -1.246 (gd) | -1.179 (gd) | -1.308 (gd) | -1.247 (gd) | -1.243 (gd) | -1.191 (gd) |
| XBOOT.XMX2 | -1.238 (gd) | -1.179 (gd) | +1.295 (ds) | -1.236 (gd) | -1.239 (gd) | -1.185 (gd) |
| XBOOT.XMI | +1.223 (gd) | +1.167 (gd) | +1.268 (gd) | +1.213 (gd) | +1.230 (gd) | +1.165 (gd) |
| XBOOT.XMXD | -1.244 (gs) | -1.186 (gs) | -1.295 (gs) | -1.241 (gs) | -1.246 (gs) | -1.192 (gs) |
| XBOOT.XMG2 | +1.220 (gs) | +1.222 (ds) | +1.280 (gd) | +1.233 (ds) | +1.220 (gs) | +1.298 (ds) |
| XBOOT.XMG1 | +1.264 (gs) | +1.222 (gs) | +1.308 (gs) | +1.263 (gs) | +1.265 (gs) | +1.240 (gs) |
| X0.XN | +1.046 (gd) | +1.010 (gd) | +1.076 (gd) | +1.050 (gd) | +1.042 (gd) | +1.011 (gd) |
| X1.XN | +1.046 (gd) | +1.010 (gd) | +1.076 (gd) | +1.050 (gd) | +1.042 (gd) | +1.011 (gd) |
| X2.XN | +1.046 (gd) | +1.010 (gd) | +1.076 (gd) | +1.050 (gd) | +1.042 (gd) | +1.011 (gd) |
| X3.XN | +1.046 (gd) | +1.010 (gd) | +1.076 (gd) | +1.050 (gd) | +1.042 (gd) | +1.011 (gd) |

Feedback switch, from `boot_mdac.sp`:

| Device | tt | ss_hot | ff_cold | sf | fs | ss_cold |
|---|---|---|---|---|---|---|
| X1.XLIFTFBP.XMEC | +1.211 (gs) | +1.152 (gs) | +1.271 (gs) | +1.212 (gs) | +1.210 (gs) | +1.152 (gs) |
| X1.XLIFTFBP.XMLN | -1.230 (gd) | -1.174 (gd) | -1.288 (gd) | -1.228 (gd) | -1.233 (gd) | -1.178 (gd) |
| X1.XLIFTFBP.XMLP | -1.243 (ds) | -1.181 (ds) | -1.303 (ds) | -1.242 (ds) | -1.244 (ds) | -1.179 (gs) |
| X1.XLIFTFBP.XMLC | +1.203 (gs) | +1.143 (gs) | +1.263 (gs) | +1.203 (gs) | +1.203 (gs) | +1.143 (gs) |
| X1.XLIFTFBP.XMT | -1.249 (gd) | -1.191 (gd) | -1.305 (gd) | -1.247 (gd) | -1.251 (gd) | -1.196 (gd) |
| X1.XLIFTFBP.XMBA | +1.269 (gs) | +1.232 (gs) | +1.311 (gs) | +1.267 (gs) | +1.270 (gs) | +1.262 (gs) |
| X1.XLIFTFBP.XMBB | +1.217 (gd) | +1.158 (gd) | +1.277 (gd) | +1.215 (gd) | +1.217 (gd) | +1.158 (gd) |
| X1.XLIFTFBP.XMP | -1.249 (ds) | -1.191 (ds) | -1.305 (ds) | -1.247 (ds) | -1.251 (ds) | -1.196 (ds) |
| X1.XLIFTFBP.XMX1 | -1.240 (gd) | -1.175 (gd) | -1.303 (gd) | -1.241 (gd) | -1.239 (gd) | -1.184 (gd) |
| X1.XLIFTFBP.XMX2 | -1.225 (gd) | -1.168 (gd) | +1.284 (ds) | -1.224 (gd) | -1.227 (gd) | -1.172 (gd) |
| X1.XLIFTFBP.XMI | +1.224 (gd) | +1.165 (gd) | +1.276 (gd) | +1.215 (gd) | +1.232 (gd) | +1.165 (gd) |
| X1.XLIFTFBP.XMXD | -1.231 (gs) | -1.175 (gs) | -1.289 (gs) | -1.228 (gs) | -1.234 (gs) | -1.179 (gs) |
| X1.XLIFTFBP.XMG2 | +1.245 (gd) | +1.187 (gd) | +1.298 (gd) | +1.243 (gd) | +1.247 (gd) | +1.259 (ds) |
| X1.XLIFTFBP.XMG1 | +1.271 (gd) | +1.234 (gd) | +1.314 (gd) | +1.268 (gd) | +1.273 (gd) | +1.263 (gd) |
| X1.XFBP.XN | +1.137 (gd) | +1.090 (gd) | +1.184 (gd) | +1.139 (gd) | +1.135 (gd) | +1.092 (gd) |

VCM switches of unit 0, from `boot_mdac.sp`:

| Device | tt | ss_hot | ff_cold | sf | fs | ss_cold |
|---|---|---|---|---|---|---|
| X1.XLIFTCM0.XMEC | +1.210 (gs) | +1.150 (gs) | +1.267 (gs) | +1.211 (gs) | +1.209 (gs) | +1.152 (gs) |
| X1.XLIFTCM0.XMLN | -1.211 (gd) | -1.153 (gd) | -1.271 (gd) | -1.211 (gd) | -1.212 (gd) | -1.159 (gd) |
| X1.XLIFTCM0.XMLP | -1.236 (ds) | -1.176 (ds) | -1.294 (ds) | -1.234 (ds) | -1.238 (ds) | -1.170 (ds) |
| X1.XLIFTCM0.XMLC | +1.203 (gs) | +1.143 (gs) | +1.263 (gs) | +1.203 (gs) | +1.203 (gs) | +1.143 (gs) |
| X1.XLIFTCM0.XMT | -1.219 (gd) | -1.164 (gd) | -1.279 (gd) | -1.220 (gd) | -1.220 (gd) | -1.165 (gd) |
| X1.XLIFTCM0.XMBA | +1.219 (gs) | +1.157 (gd) | +1.280 (gs) | +1.220 (gd) | +1.217 (gs) | +1.163 (gs) |
| X1.XLIFTCM0.XMBB | +1.203 (gs) | +1.143 (gs) | +1.263 (gd) | +1.203 (gs) | +1.203 (gd) | +1.143 (gs) |
| X1.XLIFTCM0.XMP | +1.224 (gd) | +1.165 (gd) | +1.285 (gd) | +1.226 (gd) | +1.223 (gd) | +1.173 (gd) |
| X1.XLIFTCM0.XMX1 | -1.224 (gd) | -1.165 (gd) | -1.285 (gd) | -1.226 (gd) | -1.223 (gd) | -1.173 (gd) |
| X1.XLIFTCM0.XMX2 | +1.216 (ds) | +1.154 (ds) | +1.277 (ds) | +1.216 (ds) | +1.215 (ds) | +1.163 (ds) |
| X1.XLIFTCM0.XMI | +1.115 (gd) | +1.068 (gd) | +1.123 (gd) | +1.112 (gd) | +1.115 (gd) | +1.071 (gd) |
| X1.XLIFTCM0.XMXD | -1.224 (ds) | -1.163 (ds) | -1.291 (ds) | -1.227 (ds) | -1.223 (ds) | -1.167 (ds) |
| X1.XLIFTCM0.XMG2 | +1.218 (gd) | +1.163 (gd) | +1.274 (gd) | +1.216 (gs) | +1.219 (gs) | +1.164 (gd) |
| X1.XLIFTCM0.XMG1 | +1.226 (gd) | +1.163 (gd) | +1.286 (gd) | +1.227 (gd) | +1.224 (gd) | +1.169 (gd) |
| X1.XRCM0P.XN | +1.025 (gs) | +0.992 (gs) | +1.049 (gd) | +1.030 (gs) | +1.021 (gs) | +0.995 (gs) |
| X1.XRCM0N.XN | +1.025 (gs) | +0.992 (gs) | +1.050 (gd) | +1.030 (gs) | +1.021 (gd) | +0.995 (gs) |

Output short, from `boot_mdac.sp`:

| Device | tt | ss_hot | ff_cold | sf | fs | ss_cold |
|---|---|---|---|---|---|---|
| X1.XLIFTSH.XMEC | +1.214 (gs) | +1.154 (gs) | +1.273 (gs) | +1.215 (gs) | +1.213 (gs) | +1.155 (gs) |
| X1.XLIFTSH.XMLN | -1.244 (gd) | -1.186 (gd) | -1.299 (gd) | -1.241 (gd) | -1.246 (gd) | -1.193 (gd) |
| X1.XLIFTSH.XMLP | -1.245 (ds) | -1.186 (gs) | -1.303 (ds) | -1.243 (ds) | -1.248 (ds) | -1.194 (gs) |
| X1.XLIFTSH.XMLC | +1.203 (gs) | +1.143 (gs) | +1.263 (gs) | +1.204 (gs) | +1.203 (gs) | +1.144 (gs) |
| X1.XLIFTSH.XMT | -1.232 (gd) | -1.177 (gd) | -1.289 (gd) | -1.234 (gd) | -1.232 (gd) | -1.178 (gd) |
| X1.XLIFTSH.XMBA | +1.265 (gs) | +1.223 (gs) | +1.309 (gs) | +1.263 (gs) | +1.265 (gs) | +1.246 (gs) |
| X1.XLIFTSH.XMBB | +1.214 (gd) | +1.154 (gd) | +1.274 (gd) | +1.214 (gd) | +1.214 (gd) | +1.153 (gd) |
| X1.XLIFTSH.XMP | +1.246 (gd) | +1.182 (gd) | +1.307 (gd) | +1.247 (gd) | +1.244 (gd) | +1.191 (gd) |
| X1.XLIFTSH.XMX1 | -1.246 (gd) | -1.182 (gd) | -1.307 (gd) | -1.247 (gd) | -1.244 (gd) | -1.191 (gd) |
| X1.XLIFTSH.XMX2 | -1.238 (gd) | -1.180 (gd) | +1.295 (ds) | -1.236 (gd) | -1.240 (gd) | -1.187 (gd) |
| X1.XLIFTSH.XMI | +1.143 (gd) | +1.096 (gd) | +1.179 (gd) | +1.138 (gd) | +1.145 (gd) | +1.100 (gd) |
| X1.XLIFTSH.XMXD | -1.245 (gs) | -1.186 (gs) | -1.300 (gs) | -1.242 (gs) | -1.247 (gs) | -1.194 (gs) |
| X1.XLIFTSH.XMG2 | +1.228 (gd) | +1.173 (gd) | +1.283 (gd) | +1.230 (gs) | +1.228 (gd) | +1.174 (gd) |
| X1.XLIFTSH.XMG1 | +1.267 (gd) | +1.226 (gd) | +1.310 (gd) | +1.266 (gd) | +1.267 (gd) | +1.248 (gd) |
| X1.XSHORT.XN | +1.161 (gd) | +1.134 (gd) | +1.178 (gd) | +1.162 (gd) | +1.159 (gd) | +1.139 (gd) |
<!-- boot table end -->

The margin is thin at ff_cold. The input switches' MLP reads 1.309 V there when ENL dips below VSS as B falls at the end of P1, and it read 1.317 V before the output short's boosting circuit joined P1D (`jinsettle boot` at commit d09b1d1). In one-off runs of `benches/boot.sp`, whose script was not kept, an 8 µm by 4 µm capacitor on ENL with a 1 µm inverter lowered MLP's figure by 1.5 mV but left B 115 mV short of the input 2 ns into P1 at ss_hot, where the design has it within 1 mV. The feedback circuit's MG1 reads 1.314 V at ff_cold and the output-short circuit's MBA 1.309 V.

#### Supply current and start-up

The boosting circuits draw current from VDD in every cycle. On the schematic with the new switches and the first cut's OTA, the supply testbench read 2.009 mA at tt, 2.032 mA at ff_cold and 2.160 mA at mos_ff, 85 °C and 1.2 V (ff_hot), against 2 mA. With the six circuits, the clock buffers and the code gates on supplies of their own, at tt the circuits drew 68 µA, the buffers 74 µA, the code gates 22 µA and the OTA with IBIAS 1.845 mA, and at ff_hot 73 µA, 79 µA, 24 µA and 1.983 mA (one-off runs, script not kept). The OTA alone exceeded its budget of 1.8 mA at ff_hot, so the row could not be met at that crossing by the switches alone.

The OTA's currents were therefore cut (mdac_ota, Supply at the crossings). MB1, the diode that takes IBIAS, grew from 4 µm to 4.25 µm, so every mirrored current falls by about 6 %, and the second stage's M7 was narrowed from 6.35 µm to 4.7 µm per instance with its sense device M9 from 1 µm to 0.85 µm, so that the common mode of X1, and with it the cascodes' margin, does not fall. C_c grew from 0.44 pF to 0.455 pF for the phase margin, and MB10 from 1.13 µm to 1.33 µm to keep the output loads centred. The CMFB switches (`swn`, `swp`) grew from 1 µm and 2 µm to 3 µm and 6 µm. They carry VCM and VBL near mid-supply too, and at ss_cold they left the start-up copy from VDD 17 mV below VCM while the copy from ground sat 2 mV above it (one-off run, script not kept). With them 3 µm and 6 µm wide, the two copies lie within 9 mV of each other at every corner that was run. A first cut by MB1 alone, with M9 widened (the design of commit 7cf2b51), met every row but left the OTA's cascode M4A 39 mV of margin at ff_cold and its DAC step 6.56 ns at ss_hot, against 50 mV and 6.5 ns. The supply figures of the committed design are in Crossings and Results.

#### Area

The new circuits are drawn in the MDAC layout, which is not built yet. Their area is estimated here from the sizes, each device as (W / ng + 0.6 µm) by (L + 0.9 µm) per finger for its contacts and spacing, and each cap_cmim as its side plus 1.2 µm squared for the spacing of the MIM layer. The drawn cells' areas are the figures `mdac_ota.area_um2` and `mdac_caps.area_um2` of the `signoff run` on the netlists of a1c5b43, and the estimates were worked from `design/mdac.toml` of that commit with a script that was not kept.

| Part | Count | Estimate (µm²) |
|---|---|---|
| mdac_ota, drawn | 1 | 13,154 |
| mdac_caps, drawn | 1 | 14,651 |
| Input boosting circuit (1.5 pF) | 2 | 2,452 |
| `mdac_lift`, devices 80 µm² and C_B 235 µm² | 6 | 1,891 |
| Boosted feedback, VCM and short switches, and the VCM enables | 12 | 86 |
| Sum of the above | | 32,234 |

The remaining 7,766 µm² of the 40,000 µm² row must hold the other switches, the buffers, the decoders and the wiring between the cells. The boosted switches replace transmission gates of about 227 µm² by the same rule.

## Testbenches

Each testbench is a plain ngspice deck in `benches/` that instantiates `mdac`, runs from `{vdd}`, and loads each output with 0.5 pF. The references and VCMI come from ideal sources, and the CMFB node of each copy is held at VBL by an ideal switch for the first 2 ns, so the common-mode loop starts near its operating point. `benches/post.py` turns the files that a deck writes into figures, with the measurements of `jinsettle/measure.py`. The decks are the short forms that CI can afford, and the long forms that they replace are kept in `benches/long/` (Short forms).

| Testbench | Stimulus | Figure |
|---|---|---|
| `step.sp` | Four copies, each first left at the opposite residue by four normal conversions: a DAC step of unit 0 from DN to UP and from UP to DN at 45 ns inside one P2 from 30 ns, and P1 to P2 transitions to +0.5 V and −0.5 V at 30 ns | `settle_ns` for each case, the last time after the edge outside ±1 mV of the output 30 ns after the edge, printed only where the step lies within 5 % of its intended size |
| `gain.sp` | Three conversions of one MDAC at zero input, then five in normal clocking with inputs from −0.125 V to +0.125 V differential at mid code | `gain_error_pct`, the least-squares slope through the five residues 0.25 ns before each P2 ends, over 4, minus 1 |
| `hd3.sp` | Coherent 0.25 Vpp differential tone at 5/13 of the 50 MHz clock, mid code, one cycle to start, then 13 samples 0.25 ns before each P2 ends | `hd3_dbc` of the residue samples |
| `hd3fs.sp` | Coherent 1 Vpp differential tone at 13/32 of the clock, ideal 2.5-bit sub-ADC in the testbench, code D = 8 V_in rounded and limited to ±3, two cycles to start, then 32 samples | `hd3_dbc` of the input rebuilt as (V_out + D · 0.5 V) / 4 |
| `supply.sp` | Normal clocking at mid code, zero input | `idd_ma`, the current from VDD, which also feeds IBIAS, averaged over two periods after the first |
| `startup.sp` | VDD ramps in 100 ns with the clock running, outputs held at VDD on one copy and at ground on the other until the ramp ends | `cm_error_mv` at the end of P2 in the tenth cycle, for each copy |

The gain testbench puts all five conversions through one copy, because five copies would carry five different offsets under mismatch and tilt the line. The noise testbench of the stretch row is not built.

The testbenches were checked on an ideal stand-in for the block (`tests/cases/ideal_mdac.spice`) in `tests/test_benches.py`. It gives four step figures under 0.2 ns, a gain error of −0.25 % at a gain of 3.99, HD3 below −100 dBc in both HD3 testbenches (so the tone is coherent at the deck's own period), an HD3 within 0.5 dB of the hand value for a known cubic, 20 µA of supply, and the common-mode offset that it is given with its sign. A dead output and a step 6 % short give no settling figure. `tests/test_supply.py` compares the supply testbench at tt with IBIAS plus the drain currents of the OTA's PMOS sources on VDD at its operating point, and allows 15 % above that sum for the charge of the switch gates and buffers. It read 1.894 mA against 1.767 mA at commit 64e493d. With the eight boosting circuits and the OTA's currents cut it reads 1.800 mA against 1.519 mA, 18.5 % above, so the case is a strict expected failure and stands as `jinsettle:miss:supply_hand_sum` (test run at commit 9127e7a). At tt the boosting circuits drew 68 µA, the clock buffers 74 µA and the code gates 22 µA in the one-off runs of Mid-supply switches, before the OTA's currents were cut.

### Short forms

The long forms of the testbenches took 70 of the 78 core-minutes of a CI run on two cores at commit 19c1a1a (Design review of the MDAC plan, R13 at the second review). The cost of a transient is set by its clock cycles, and each short form runs fewer of them:

- The step testbench judges each case against its output 30 ns after the edge, where the long form waits 60 ns.
- The gain testbench runs its warm and measured conversions at the normal 50 MHz clock instead of with a P2 of 60 ns, and reads each residue 0.25 ns before P2 ends, as the next stage would.
- The HD3 testbench takes 13 samples of a tone at 5/13 of the clock after one cycle, where the long form took 32 samples at 13/32 after two. Its second and third harmonics fold onto bins 3 and 2, and no odd harmonic below the 23rd folds onto the third's bin.
- The supply testbench averages over two periods after one, where the long form averaged over ten after two.
- The start-up testbench keeps its ten cycles after power-up.

Each deck also sets its own solver options: `reltol=1e-4` where the long form had 1e-5 (step, gain and both HD3 testbenches), and a largest time step of 100 ps in the HD3, supply and start-up testbenches and of 200 ps in the gain testbench, where the long forms had 20 ps and 50 ps. The step testbench keeps its 50 ps step, and allows 500 DC iterations (`itl1`) where ngspice allows 100, because its operating point at ss_cold failed with the default at commit 864b14a (`make crossings`). The limit acts on the operating point alone, so it leaves every figure of a run whose operating point converged before as it was. The supply and start-up testbenches keep ngspice's default reltol, as their long forms did. The sign-off configuration has no `[spice] options`, because one set of options does not suit every testbench.

`make shortforms` runs every long form and every short form at the five corners of the specification in one pool, on the same netlists, and holds each short form to its long form: settling within 0.1 ns, gain error within 0.01 %, HD3 within 1.5 dB, supply within 0.5 % and start-up within 2 mV. The table gives the largest difference over the cases of each testbench. A form outside these is not taken, and the forms in `benches/tried/` are kept in the comparison so that their figures stay on record. Before commit a7477a1 the comparison ran at tt and ss_hot only, while the sign-off runs the short forms at all five corners. At the five corners (`make shortforms` at commit a7477a1) two forms in use lay outside their tolerance: the gain testbench at tt, ss_hot and fs, and the HD3 testbench at ff_cold. With the boosted mid-supply switches and the OTA's currents cut (`make shortforms` at commit 482b5e5, the tables above), one form in use lies outside: the HD3 testbench at ss_hot, its row's worst corner, where the short form reads −94.81 dBc against −93.13 dBc, 1.68 dB apart and on the optimistic side. The gain testbench lies within 0.0069 % at every corner, and the step testbench within 0.0025 ns.

The full-scale HD3 testbench keeps its 32 samples at 13/32 of the clock, and only its solver options are relaxed. With the transmission gates both of its forms with 16 samples or fewer held at tt and missed at ss_hot, by 4.6 dB with 16 samples at 7/16 and by 2.8 dB with 13 samples at 5/13 (`make shortforms` at commit 1d78c10), because the figure at ss_hot moved with the tone frequency and with the set of input values that the samples hit. With the bootstrapped switches the row holds by more than 20 dB, but both forms still miss, by 4.0 dB at tt and 2.9 dB at ss_hot with 16 samples and by 2.0 dB and 2.3 dB with 13 samples (`make shortforms` at commit 7ef09e2), so no shorter record stands in for it yet. At the five corners both miss everywhere, the 16-sample form by 3.5 dB to 5.3 dB and the 13-sample form by 1.8 dB to 2.8 dB (`make shortforms` at commit a7477a1). On the present design they miss by 1.55 dB to 3.03 dB and 1.78 dB to 2.75 dB (`make shortforms` at commit 482b5e5). This stands in `signoff/pending` as `jinsettle:miss:hd3fs_short_form`. The HD3 testbench held with 16 samples at 7/16 too at ss_hot (`benches/tried/hd3_16.sp`), and the 13-sample form is used because it lies nearer the long form at ss_hot and runs four cycles fewer. At ff_cold the 13-sample form reads −106.26 dBc against −103.15 dBc for the long form, 3.11 dB apart against 1.5 dB, and the 16-sample form −106.57 dBc, 3.42 dB apart (`make shortforms` at commit a7477a1). There the figure lies 43 dB below the row's −60 dBc, and one more warm conversion moves the short form's figure by 3.72 dB, to −102.54 dBc, 0.61 dB from the long form (Steady state), so at this level the figure follows the start of the record more than the length of the tone. Whether the long form's figure moves with one more warm conversion as well was not run. The 13-sample form was kept, because its worst corner ss_hot lay 0.05 dB from the long form. On the present design the miss has moved to ss_hot, at 1.68 dB, while ff_cold lies 0.51 dB apart and the 16-sample form lies 0.40 dB from the long form at ss_hot and misses at ff_cold and sf (`make shortforms` at commit 482b5e5). The 13-sample form is kept for now, and the miss stands in `signoff/pending` as `jinsettle:miss:hd3_short_form`.

The gain testbench keeps five measured conversions in the long form's order. One-off runs at ss_hot with two and three conversions (netlists of commit 19c1a1a, script not kept) read −0.569 % and −0.421 % against −0.332 % with five. All three started cold, with the first measured conversion right after the common-mode start, and so did both forms of the testbench until both got warm conversions (Steady state).

With the warm conversions, the short form of the gain testbench missed its long form at ss_hot: it read −0.439 % against −0.426 %, 0.0131 % apart against the 0.01 % tolerance (`make shortforms` at commit 39d3387). With the boosted OTA it missed at both corners, by 0.0341 % at tt and 0.0414 % at ss_hot (`make shortforms` at commit 1d78c10), and with the bootstrapped input switches and the 16 µm summing-node switch it missed by 0.0122 % at tt and 0.0179 % at ss_hot (`make shortforms` at commit 7ef09e2). At the five corners it misses by 0.0122 % at tt, 0.0179 % at ss_hot and 0.0226 % at fs, and lies within at ff_cold and sf, 0.0047 % and 0.0043 % apart (`make shortforms` at commit a7477a1). The order follows the P2 error of `jinsettle:miss:p2_incomplete`, which is largest at fs. The long form's P2 of 60 ns completes, and a P2 of 9.75 ns does not (Steady state). The short form was kept, because it reads the residue as the next stage would and lies on the side of the larger error. On the present design it lies within the tolerance at every corner, 0.0069 % apart at ss_hot at most (`make shortforms` at commit 482b5e5), so `jinsettle:miss:gain_short_form` has left `signoff/pending`. `make phases` was not run again on this design, so whether P2 now completes is not known. With the OTA of commit 39d3387 the two lay 0.0027 % apart at tt.

Starting the common-mode loop from an ideal servo in the operating point, in place of the hold at VBL, was tried in one-off runs whose script was not kept. An instantaneous servo drove the CMFB node to 3 V within 1 ns and the outputs to ground. One held through a 1 GH inductor stopped the step testbench with a time-step error at tt and ss_hot, and with it the HD3 testbench still needed a cycle before its first sample at ss_hot (−59.0 dBc without one). The hold at VBL, which the long forms use too, was kept.

<!-- short forms start -->
Written by `python3 -m jinsettle.shortforms --doc doc/mdac_schematic.md` at commit 482b5e5, on the schematic, with no `[spice] options` in the sign-off configuration.

| Testbench | Deck | Corner | Long form | Short form | Largest difference | Tolerance | Within |
|---|---|---|---|---|---|---|---|
| step | `step.sp` | tt | 4.553, 4.5471, 4.1349, 4.1387 ns | 4.5521, 4.5462, 4.1359, 4.1397 ns | +0.00104 ns | 0.1 ns | yes |
| step | `step.sp` | ss_hot | 4.9314, 4.9244, 5.1076, 5.1123 ns | 4.9305, 4.9235, 5.1074, 5.112 ns | -0.000959 ns | 0.1 ns | yes |
| step | `step.sp` | ff_cold | 4.7896, 4.7823, 3.3331, 3.3392 ns | 4.7901, 4.7829, 3.3356, 3.3416 ns | +0.00246 ns | 0.1 ns | yes |
| step | `step.sp` | sf | 4.6095, 4.6032, 4.1457, 4.1494 ns | 4.6088, 4.6025, 4.1468, 4.1504 ns | +0.00117 ns | 0.1 ns | yes |
| step | `step.sp` | fs | 4.5181, 4.5126, 4.116, 4.1204 ns | 4.5169, 4.5113, 4.1162, 4.1208 ns | -0.00129 ns | 0.1 ns | yes |
| gain | `gain.sp` | tt | -0.026221 % | -0.028183 % | -0.00196 % | 0.01 % | yes |
| gain | `gain.sp` | ss_hot | -0.047217 % | -0.040342 % | +0.00687 % | 0.01 % | yes |
| gain | `gain.sp` | ff_cold | -0.019513 % | -0.021692 % | -0.00218 % | 0.01 % | yes |
| gain | `gain.sp` | sf | -0.026813 % | -0.027989 % | -0.00118 % | 0.01 % | yes |
| gain | `gain.sp` | fs | -0.025915 % | -0.028497 % | -0.00258 % | 0.01 % | yes |
| hd3 | `hd3.sp` | tt | -100.33 dBc | -99.983 dBc | +0.343 dB | 1.5 dB | yes |
| hd3 | `hd3.sp` | ss_hot | -93.133 dBc | -94.811 dBc | -1.68 dB | 1.5 dB | no |
| hd3 | `hd3.sp` | ff_cold | -109.6 dBc | -109.09 dBc | +0.51 dB | 1.5 dB | yes |
| hd3 | `hd3.sp` | sf | -101.14 dBc | -99.83 dBc | +1.31 dB | 1.5 dB | yes |
| hd3 | `hd3.sp` | fs | -99.661 dBc | -98.822 dBc | +0.839 dB | 1.5 dB | yes |
| hd3 | `tried/hd3_16.sp` | tt | -100.33 dBc | -99.936 dBc | +0.39 dB | 1.5 dB | yes |
| hd3 | `tried/hd3_16.sp` | ss_hot | -93.133 dBc | -92.729 dBc | +0.404 dB | 1.5 dB | yes |
| hd3 | `tried/hd3_16.sp` | ff_cold | -109.6 dBc | -111.22 dBc | -1.62 dB | 1.5 dB | no |
| hd3 | `tried/hd3_16.sp` | sf | -101.14 dBc | -103.03 dBc | -1.88 dB | 1.5 dB | no |
| hd3 | `tried/hd3_16.sp` | fs | -99.661 dBc | -99.311 dBc | +0.35 dB | 1.5 dB | yes |
| hd3fs | `hd3fs.sp` | tt | -91.02 dBc | -91.05 dBc | -0.0301 dB | 1.5 dB | yes |
| hd3fs | `hd3fs.sp` | ss_hot | -87.11 dBc | -87.02 dBc | +0.0901 dB | 1.5 dB | yes |
| hd3fs | `hd3fs.sp` | ff_cold | -93.18 dBc | -92.962 dBc | +0.218 dB | 1.5 dB | yes |
| hd3fs | `hd3fs.sp` | sf | -91.057 dBc | -90.967 dBc | +0.09 dB | 1.5 dB | yes |
| hd3fs | `hd3fs.sp` | fs | -90.679 dBc | -90.623 dBc | +0.056 dB | 1.5 dB | yes |
| hd3fs | `tried/hd3fs_16.sp` | tt | -91.02 dBc | -94.053 dBc | -3.03 dB | 1.5 dB | no |
| hd3fs | `tried/hd3fs_16.sp` | ss_hot | -87.11 dBc | -88.7 dBc | -1.59 dB | 1.5 dB | no |
| hd3fs | `tried/hd3fs_16.sp` | ff_cold | -93.18 dBc | -94.726 dBc | -1.55 dB | 1.5 dB | no |
| hd3fs | `tried/hd3fs_16.sp` | sf | -91.057 dBc | -92.993 dBc | -1.94 dB | 1.5 dB | no |
| hd3fs | `tried/hd3fs_16.sp` | fs | -90.679 dBc | -92.931 dBc | -2.25 dB | 1.5 dB | no |
| hd3fs | `tried/hd3fs_13.sp` | tt | -91.02 dBc | -88.686 dBc | +2.33 dB | 1.5 dB | no |
| hd3fs | `tried/hd3fs_13.sp` | ss_hot | -87.11 dBc | -85.325 dBc | +1.78 dB | 1.5 dB | no |
| hd3fs | `tried/hd3fs_13.sp` | ff_cold | -93.18 dBc | -90.433 dBc | +2.75 dB | 1.5 dB | no |
| hd3fs | `tried/hd3fs_13.sp` | sf | -91.057 dBc | -89.024 dBc | +2.03 dB | 1.5 dB | no |
| hd3fs | `tried/hd3fs_13.sp` | fs | -90.679 dBc | -87.978 dBc | +2.7 dB | 1.5 dB | no |
| supply | `supply.sp` | tt | 1.8002 mA | 1.8004 mA | +0.00667 % | 0.5 % | yes |
| supply | `supply.sp` | ss_hot | 1.7485 mA | 1.7484 mA | -0.00915 % | 0.5 % | yes |
| supply | `supply.sp` | ff_cold | 1.8639 mA | 1.864 mA | +0.0059 % | 0.5 % | yes |
| supply | `supply.sp` | sf | 1.7898 mA | 1.79 mA | +0.00726 % | 0.5 % | yes |
| supply | `supply.sp` | fs | 1.8104 mA | 1.8098 mA | -0.0326 % | 0.5 % | yes |
| startup | `startup.sp` | tt | -1.041, 6.8411 mV | -1.303, 6.5709 mV | -0.27 mV | 2 mV | yes |
| startup | `startup.sp` | ss_hot | -12.405, -3.7183 mV | -12.718, -4.0664 mV | -0.348 mV | 2 mV | yes |
| startup | `startup.sp` | ff_cold | 7.1353, 14.903 mV | 7.0346, 14.808 mV | -0.101 mV | 2 mV | yes |
| startup | `startup.sp` | sf | 3.5867, 11.864 mV | 3.513, 11.809 mV | -0.0737 mV | 2 mV | yes |
| startup | `startup.sp` | fs | -6.5711, 0.3068 mV | -7.1974, -0.3864 mV | -0.693 mV | 2 mV | yes |
<!-- short forms end -->

### Steady state

Each testbench must read the circuit in steady state, so the cycles it measures follow warm conversions after the common-mode start. The gain testbench read its first measured conversion right after the start until commit 878cb09, and at ss_hot that read −0.332 % where the circuit holds −0.439 % (Design review findings, R16). The table gives the warm conversions of each testbench, the same in both forms where a form has them.

| Testbench | Warm conversions before the measured cycles |
|---|---|
| step | 4, each to the opposite of the residue that is stepped to next |
| gain | 3, at zero input |
| hd3 | 2, of the tone |
| hd3fs | 2, of the tone |
| supply | 3, at zero input |
| startup | none, because its figure is the common mode in the tenth cycle after power-up |

`make shortforms` runs each testbench in use once more with one more warm conversion at the five corners, and the gain testbench in both forms. Before commit a7477a1 it did so at ss_hot only, and the gain testbench at tt too. One more may move a figure by less than a fifth of its short-form tolerance, and the gain error by less than 0.002 %. The step testbench needs four, because at ss_hot the third still moves its figure by 0.029 ns (one-off runs with one to five warm conversions at commit 9a6ffd9, script not kept). From one warm conversion to four, its settling figures fall by up to 0.18 ns at ss_hot, and rise by up to 0.15 ns at fs and 0.034 ns at tt. At fs a fifth moves them by 0.0075 ns (one-off run at commit 39d3387). With the boosted OTA a fifth moved them by 0.0218 ns at ss_hot, just past the 0.02 ns limit (`make shortforms` at commit 1d78c10), and with the bootstrapped input switches by 0.0204 ns (`make shortforms` at commit 7ef09e2), which stands as `jinsettle:miss:step_warm_up`. At the five corners a fifth moves them by 0.0204 ns at ss_hot and by 0.0669 ns at fs, where the first case rises from 6.15 ns to 6.22 ns, and by 0.018 ns at most at tt, ff_cold and sf (`make shortforms` at commit a7477a1). The fs figure is 9 times the one-off run's of commit 39d3387 on an earlier design, and lies 1.7 ns inside the 8 ns row. Both misses stood in the same row. On the present design a fifth moves them by 0.0019 ns at most at the five corners (`make shortforms` at commit 482b5e5), and `jinsettle:miss:step_warm_up` has left `signoff/pending`. The HD3 and supply testbenches ran one warm conversion until commit 663dc45. With the boosted OTA one more moved HD3 by 2.0 dB and the supply current by 0.19 % at ss_hot (`make shortforms` at commit a573f88, whose mark of uncommitted changes stood for edits of the README and the documents alone), and in one-off runs at ss_hot on the design of commit eebb8e2, whose script was not kept, HD3 moved by 0.07 dB from two warm conversions to three and the supply current by 0.06 % from three to four. At the five corners a third warm conversion moves the HD3 testbench's figure by 0.0008 dB at ss_hot, where the row's worst figure lies, and past the 0.3 dB limit at the four others: by 0.865 dB at tt, 3.72 dB at ff_cold, 0.547 dB at sf and 0.451 dB at fs, where the figure lies between −89 dBc and −106 dBc (`make shortforms` at commit a7477a1). On the present design a third moves it by 0.203 dB at ss_hot and 0.284 dB at tt, and past the limit at ff_cold (0.614 dB), sf (1.34 dB) and fs (0.597 dB), where the figure lies between −98.8 dBc and −109.1 dBc (`make shortforms` at commit 482b5e5). This stands as `jinsettle:miss:hd3_warm_up`. The full-scale HD3, supply and gain testbenches stay within their limits at every corner.

<!-- warm-up start -->
Written by `python3 -m jinsettle.shortforms --doc doc/mdac_schematic.md` at commit 482b5e5, on the schematic, with no `[spice] options` in the sign-off configuration.

| Testbench | Deck | Corner | Warm conversions | Figure | With one more | Largest difference | Limit | Within |
|---|---|---|---|---|---|---|---|---|
| gain | `gain.sp` | tt | 3 | -0.028183 % | -0.028185 % | -1.44e-06 % | 0.002 % | yes |
| gain | `gain.sp` | ss_hot | 3 | -0.040342 % | -0.040281 % | +6.13e-05 % | 0.002 % | yes |
| gain | `gain.sp` | ff_cold | 3 | -0.021692 % | -0.021727 % | -3.42e-05 % | 0.002 % | yes |
| gain | `gain.sp` | sf | 3 | -0.027989 % | -0.027988 % | +6e-07 % | 0.002 % | yes |
| gain | `gain.sp` | fs | 3 | -0.028497 % | -0.02853 % | -3.22e-05 % | 0.002 % | yes |
| gain | `long/gain.sp` | tt | 3 | -0.026221 % | -0.026222 % | -8e-07 % | 0.002 % | yes |
| gain | `long/gain.sp` | ss_hot | 3 | -0.047217 % | -0.047217 % | -3.6e-07 % | 0.002 % | yes |
| gain | `long/gain.sp` | ff_cold | 3 | -0.019513 % | -0.019515 % | -1.28e-06 % | 0.002 % | yes |
| gain | `long/gain.sp` | sf | 3 | -0.026813 % | -0.026811 % | +1.56e-06 % | 0.002 % | yes |
| gain | `long/gain.sp` | fs | 3 | -0.025915 % | -0.025916 % | -1.48e-06 % | 0.002 % | yes |
| step | `step.sp` | tt | 4 | 4.5521, 4.5462, 4.1359, 4.1397 ns | 4.5525, 4.5466, 4.1348, 4.1385 ns | -0.00117 ns | 0.02 ns | yes |
| step | `step.sp` | ss_hot | 4 | 4.9305, 4.9235, 5.1074, 5.112 ns | 4.9302, 4.9232, 5.1063, 5.1109 ns | -0.00112 ns | 0.02 ns | yes |
| step | `step.sp` | ff_cold | 4 | 4.7901, 4.7829, 3.3356, 3.3416 ns | 4.7912, 4.784, 3.3343, 3.3403 ns | -0.00129 ns | 0.02 ns | yes |
| step | `step.sp` | sf | 4 | 4.6088, 4.6025, 4.1468, 4.1504 ns | 4.6093, 4.603, 4.1456, 4.1492 ns | -0.00118 ns | 0.02 ns | yes |
| step | `step.sp` | fs | 4 | 4.5169, 4.5113, 4.1162, 4.1208 ns | 4.517, 4.5114, 4.1144, 4.119 ns | -0.00185 ns | 0.02 ns | yes |
| hd3 | `hd3.sp` | tt | 2 | -99.983 dBc | -99.699 dBc | +0.284 dB | 0.3 dB | yes |
| hd3 | `hd3.sp` | ss_hot | 2 | -94.811 dBc | -94.607 dBc | +0.203 dB | 0.3 dB | yes |
| hd3 | `hd3.sp` | ff_cold | 2 | -109.09 dBc | -109.7 dBc | -0.614 dB | 0.3 dB | no |
| hd3 | `hd3.sp` | sf | 2 | -99.83 dBc | -101.17 dBc | -1.34 dB | 0.3 dB | no |
| hd3 | `hd3.sp` | fs | 2 | -98.822 dBc | -99.419 dBc | -0.597 dB | 0.3 dB | no |
| hd3fs | `hd3fs.sp` | tt | 2 | -91.05 dBc | -91.057 dBc | -0.00638 dB | 0.3 dB | yes |
| hd3fs | `hd3fs.sp` | ss_hot | 2 | -87.02 dBc | -86.989 dBc | +0.0311 dB | 0.3 dB | yes |
| hd3fs | `hd3fs.sp` | ff_cold | 2 | -92.962 dBc | -93.109 dBc | -0.148 dB | 0.3 dB | yes |
| hd3fs | `hd3fs.sp` | sf | 2 | -90.967 dBc | -90.905 dBc | +0.0621 dB | 0.3 dB | yes |
| hd3fs | `hd3fs.sp` | fs | 2 | -90.623 dBc | -90.872 dBc | -0.249 dB | 0.3 dB | yes |
| supply | `supply.sp` | tt | 3 | 1.8004 mA | 1.7998 mA | -0.0294 % | 0.1 % | yes |
| supply | `supply.sp` | ss_hot | 3 | 1.7484 mA | 1.7486 mA | +0.0114 % | 0.1 % | yes |
| supply | `supply.sp` | ff_cold | 3 | 1.864 mA | 1.8635 mA | -0.0279 % | 0.1 % | yes |
| supply | `supply.sp` | sf | 3 | 1.79 mA | 1.7896 mA | -0.019 % | 0.1 % | yes |
| supply | `supply.sp` | fs | 3 | 1.8098 mA | 1.8102 mA | +0.021 % | 0.1 % | yes |
<!-- warm-up end -->

Both phases must complete within their 9.75 ns. `make phases` runs the gain testbench with P1 tripled to 29.75 ns and with P2 tripled to 29.75 ns, the other phase and the read point unchanged, at the five corners. A phase that moves the gain error by 0.01 % or more is incomplete. With the OTA of commit 39d3387, P1 moved it by 0.153 % at ss_hot and P2 by 0.0139 %. With the boosted OTA and the transmission gates, P1 moved it by 0.114 % at ss_hot, and P2 by 0.012 % to 0.047 % at all five corners (`make phases` at commit 1d78c10). The design review traced the P1 share to the summing-node reset switch (4 µm, 449 Ω at tt), which did not settle about 1.9 pF within P1 at ss_hot (Design review of the MDAC plan, R16). With the 16 µm reset switch, chosen together with the bootstrapped input switches (Switches), P1 moves the figure by 0.005 % or less at every corner, and P2 still moves it by 0.012 % at tt, 0.017 % at ss_hot and 0.023 % at fs. The P2 share comes from the half of the OTA's folding sources that follows its common-mode loop only through the low-pass M15, which is slow against the 9.75 ns of P2 (mdac_ota, Circuit). A faster low-pass completed P2 at tt and fs in one-off runs, but let the loop ring at ss_hot, where the step row read 9.7 ns against 8 ns (mdac_ota, Gain under mismatch). It stands in `signoff/pending` as `jinsettle:miss:p2_incomplete`.

<!-- phase table start -->
Written by `python3 -m jinsettle.phases --doc doc/mdac_schematic.md` at commit cc1ce19, on the schematic, with `gain.sp` as the sign-off runs it and with P1 or P2 of 29.75 ns.

| Corner | Normal clock (%) | P1 tripled (%) | Moved by (%) | P2 tripled (%) | Moved by (%) | Complete |
|---|---|---|---|---|---|---|
| tt | -0.0377 | -0.0376 | +0.0001 | -0.0255 | +0.0122 | no, P2 |
| ss_hot | -0.0639 | -0.0593 | +0.0046 | -0.0466 | +0.0173 | no, P2 |
| ff_cold | -0.0235 | -0.0234 | +0.0001 | -0.0189 | +0.0045 | yes |
| sf | -0.0303 | -0.0301 | +0.0002 | -0.0262 | +0.0042 | yes |
| fs | -0.0479 | -0.0478 | +0.0001 | -0.0252 | +0.0227 | no, P2 |
<!-- phase table end -->

`make seeds` runs the gain testbench at tt with the PDK's mismatch sections for seeds that the sign-off does not draw (its 40 samples take seeds 1 to 40). With seeds 1 and 4 and no warm conversions it gave −0.06109 % and −0.47442 %, against −0.06109 % and −0.47441 % for samples 1 and 4 of a sign-off run at commit 6ede6b4 (one-off runs, script not kept). With the OTA of commit 39d3387 seed 7019 read −0.448 %, outside the Monte Carlo row. With the boosted OTA every seed lies inside it, and 7019 reads +0.049 % with the bootstrapped input switches.

<!-- extra seeds start -->
Written by `python3 -m jinsettle.seeds --seeds 7013-7024 --doc doc/mdac_schematic.md` at commit cc1ce19, on the schematic, with `gain.sp` at tt and the kit's mismatch sections.

| Seed | Gain error (%) | Within -0.3 % to 0.3 % |
|---|---|---|
| 7013 | -0.0269 | yes |
| 7014 | -0.0759 | yes |
| 7015 | -0.0755 | yes |
| 7016 | -0.0269 | yes |
| 7017 | -0.0351 | yes |
| 7018 | -0.0157 | yes |
| 7019 | 0.0486 | yes |
| 7020 | -0.0347 | yes |
| 7021 | 0.0077 | yes |
| 7022 | 0.0215 | yes |
| 7023 | -0.1026 | yes |
| 7024 | 0.0115 | yes |
| mean and sigma | -0.0253 and 0.0441 | |
<!-- extra seeds end -->

### Run time

The table gives the time of each run of the spec check in one `signoff run signoff/mdac.toml` on two cores, made in the working copy at commit 38211ab under taskset -c 6,7. For its first nine minutes `jinsettle choice` ran on six other cores of the machine, and later a `.ci/run` ran on two others. Each span runs from the writing of a deck to the last write of its log. Each run is one ngspice with one working thread on a core of its own, so the span is its CPU time. `jinsettle cputime` holds the sum of the spans to the spec check's wall time in `report.json` times the cores, and refuses the folders where the two lie more than 25 % apart or where any run took under one second. Here the spans add up to 2,680 s against 1,376 s of wall time on two cores (−2.6 %), and the faults check took 597 s of wall time.

At commit 7ec8057, with the transmission gates, the same check took 1,895 s of spans in a `.ci/run` on a fresh clone, and the whole `.ci/run` took 25 min 50 s of wall time and 2,546 s of user CPU time (/usr/bin/time), with the faults check in 464 s. The testbenches have not changed since, and the MDAC has gained the two boosting circuits and the wider summing-node switch. Every testbench's runs take longer, the HD3 testbench's most (55 s to 61 s per corner against 29 s to 35 s) and the full-scale HD3 testbench's 117 s to 142 s against 93 s to 104 s. How much of the growth comes from the circuit and how much from the other runs on the machine was not measured.

ngspice is built with OpenMP and runs two threads per simulation unless `num_threads` is set as a number before the analysis. `signoff` sets it in its own `.spiceinit`, so its runs have one thread. The runner of `jinsettle.spice`, which the tests, the characterisation and `make shortforms` use, had left the second thread running, because neither `OMP_NUM_THREADS=1` nor `-D num_threads=1` on the command line reaches it. In one-off runs of the supply testbench at tt (script not kept), one run alone took 2.3 s, and two at once under taskset -c 0,1 took 29.7 s each that way, and 3.0 s each with `set num_threads=1` in the deck. The runner now puts that line at the head of each deck's control section, and `tests/test_spice.py` reads the thread count of a running ngspice.

<!-- cpu table start -->
Written by `python3 -m jinsettle.cputime --cores 2 --doc doc/mdac_schematic.md` from the run folders of `signoff run signoff/mdac.toml` at commit 38211ab on 2 cores, on the schematic. The runs add up to 2680 s against 1376 s of wall time of the spec check times 2 cores (-2.6 %).

| Testbench | Runs | Time per run (s) | Time in all (s) |
|---|---|---|---|
| gain, mismatch samples | 40 | 18 to 29 | 906 |
| hd3fs, corners | 5 | 117 to 142 | 638 |
| step, corners | 5 | 101 to 114 | 535 |
| hd3, corners | 5 | 55 to 61 | 289 |
| startup, corners | 5 | 29 to 36 | 159 |
| gain, corners | 5 | 19 to 28 | 112 |
| supply, corners | 5 | 8 to 10 | 42 |
| all | 70 | | 2680 (44.7 min) |
<!-- cpu table end -->

## Results

`signoff run signoff/mdac.toml` judges each row on the schematic at the five corners of the specification. The table gives the worst value of each row at each corner, and for the mismatch row the mean minus and plus three sigma of 40 samples at tt.

<!-- spec table start -->
Written by `python3 -m jinsettle.spectable --doc doc/mdac_schematic.md` from the values of `signoff run signoff/mdac.toml` at commit a1c5b43, on the schematic.

| Row | Limit | tt | ss_hot | ff_cold | sf | fs | Met |
|---|---|---|---|---|---|---|---|
| settling to 0.1 % of a 1 V differential output step | ≤ 8 ns | 4.5521 | 5.112 | 4.7901 | 4.6088 | 4.5169 | yes |
| static gain error | ≥ -0.4 and ≤ 0.4 % | -0.02818 | -0.04034 | -0.02169 | -0.02799 | -0.0285 | yes |
| gain error, mean plus and minus 3 sigma of 40 mismatch samples | ≥ -0.3 and ≤ 0.3 % | -0.126325 to 0.0763336 |  |  |  |  | yes |
| HD3 at 1 Vpp differential output | ≤ -60 dBc | -99.984 | -94.811 | -109.089 | -99.83 | -98.822 | yes |
| HD3 of a full-scale 1 Vpp differential input, reconstructed from the residue and the DAC code | ≤ -60 dBc | -91.05 | -87.02 | -92.962 | -90.967 | -90.623 | yes |
| supply current at 1.2 V | ≤ 2 mA | 1.80036 | 1.78237 | 1.82294 | 1.78998 | 1.80984 | yes |
| output common mode 10 clock cycles after power-up, against VCM | ≥ -20 and ≤ 20 mV | 6.5709 | -12.7176 | 14.8084 | 11.8087 | -7.19745 | yes |
| core area | ≤ 40000 um2 |  |  |  |  |  | not measured |
<!-- spec table end -->

Every row holds on the schematic with the boosted mid-supply switches and the OTA's currents cut (Mid-supply switches). The run began on the working copy that was committed as a1c5b43 while it ran, and no netlist changed in between. The DAC steps are the slowest cases of the settling row, 5.11 ns at ss_hot, where they took 6.35 ns with the transmission gates of commit 2fa7107. The static gain error is −0.040 % at ss_hot, where it was −0.064 %. The mismatch row reads −0.126 % to +0.076 %, a mean of −0.025 % and a sigma of 0.034 % over the 40 samples, against −0.136 % to +0.067 % before. HD3 reads −94.8 dBc at ss_hot, where it read −76.0 dBc, and the full-scale HD3 row −87.0 dBc, where it read −81.7 dBc. Neither row moved the wrong way at any corner. The supply row reads 1.823 mA at ff_cold with all eight boosting circuits included, against 1.924 mA before. The start-up row holds at −12.7 mV to +14.8 mV, against −10.4 mV to +17.2 mV. The area row waits for the layout, and the estimate of Mid-supply switches, Area, leaves 7,766 µm² of the row for what is not drawn yet.

The spec check of the whole table took 2,680 s of run time on two cores at commit 38211ab (Run time). The 40 mismatch runs of the gain testbench take the most in all, 18 s to 29 s each, and the full-scale HD3 testbench the most per run, 117 s to 142 s per corner. The sign-off runs of the boosted switches ran on eight cores beside other runs, so their times were not tabled. `.ci/run` on a fresh clone of commit 482b5e5 took 32 min 36 s of wall time under taskset -c 0,1 while `make shortforms` ran on the six other cores, with the spec check in 1,120 s and the faults check in 520 s. How much of the growth from 1,231 s for the whole `.ci/run` of commit df1e6ef comes from the eight boosting circuits, from the device-voltage testbench of the whole MDAC at six corners in `tests/test_boot.py`, and from the load on the machine was not measured.

## Crossings

The five corners of the specification leave out four crossings of its operating range, -40 °C to 85 °C at 1.14 V to 1.26 V: ss_cold, where switches that carry levels near mid-supply are weakest, ff_hot (mos_ff, wcs, 1.14 V, 85 °C), and ss_hot and ff_cold each with the opposite passive corner. `jinsettle crossings` (`make crossings`) runs every testbench of the specification at each of them as the sign-off runs it, the supply testbench with VDD at 1.2 V as its row says, and judges each figure against its row of the locked limits. The mismatch row is judged at tt alone and is not run here. A case that misses or gives no figure makes the command exit 1 and stands in `signoff/pending` under its own name. The crossings stay outside CI, because they add four corners to the spec check's five.

<!-- crossings start -->
Written by `python3 -m jinsettle.crossings --doc doc/mdac_schematic.md` at commit 2a147d5, on the schematic, nominal without mismatch, with the decks of `benches/` with no `[spice] options`.

| Crossing | Conditions (process, VDD, temperature, passives) | Row | Figures (all cases) | Worst | Limit | Met |
|---|---|---|---|---|---|---|
| ss_cold | ss, 1.14 V, -40 °C, res and cap wcs | settling | dacfall 4.7646 ns; dacrise 4.7614 ns; p2rise 4.9033 ns; p2fall 4.906 ns | 4.906 ns (p2fall) | ≤ 8 ns | yes |
| ss_cold | ss, 1.14 V, -40 °C, res and cap wcs | gain_error | -0.028561 % | -0.028561 % | ≥ -0.4 and ≤ 0.4 % | yes |
| ss_cold | ss, 1.14 V, -40 °C, res and cap wcs | hd3 | -93.58 dBc | -93.58 dBc | ≤ -60 dBc | yes |
| ss_cold | ss, 1.14 V, -40 °C, res and cap wcs | hd3_full_scale | -82.313 dBc | -82.313 dBc | ≤ -60 dBc | yes |
| ss_cold | ss, 1.2 V, -40 °C, res and cap wcs | supply_current | 1.6786 mA | 1.6786 mA | ≤ 2 mA | yes |
| ss_cold | ss, 1.14 V, -40 °C, res and cap wcs | startup | from_vdd -9.1045 mV; from_ground -1.15 mV | -9.1045 mV (from_vdd) | ≥ -20 and ≤ 20 mV | yes |
| ff_hot | ff, 1.14 V, 85 °C, res and cap wcs | settling | dacfall 5.1119 ns; dacrise 5.111 ns; p2rise 4.37 ns; p2fall 4.359 ns | 5.1119 ns (dacfall) | ≤ 8 ns | yes |
| ff_hot | ff, 1.14 V, 85 °C, res and cap wcs | gain_error | -0.041357 % | -0.041357 % | ≥ -0.4 and ≤ 0.4 % | yes |
| ff_hot | ff, 1.14 V, 85 °C, res and cap wcs | hd3 | -94.194 dBc | -94.194 dBc | ≤ -60 dBc | yes |
| ff_hot | ff, 1.14 V, 85 °C, res and cap wcs | hd3_full_scale | -87.886 dBc | -87.886 dBc | ≤ -60 dBc | yes |
| ff_hot | ff, 1.2 V, 85 °C, res and cap wcs | supply_current | 1.9525 mA | 1.9525 mA | ≤ 2 mA | yes |
| ff_hot | ff, 1.14 V, 85 °C, res and cap wcs | startup | from_vdd -11.599 mV; from_ground -3.3633 mV | -11.599 mV (from_vdd) | ≥ -20 and ≤ 20 mV | yes |
| ss_hot_bcs | ss, 1.14 V, 85 °C, res and cap bcs | settling | dacfall 4.4989 ns; dacrise 4.4991 ns; p2rise 3.9902 ns; p2fall 3.9913 ns | 4.4991 ns (dacrise) | ≤ 8 ns | yes |
| ss_hot_bcs | ss, 1.14 V, 85 °C, res and cap bcs | gain_error | -0.044678 % | -0.044678 % | ≥ -0.4 and ≤ 0.4 % | yes |
| ss_hot_bcs | ss, 1.14 V, 85 °C, res and cap bcs | hd3 | -94.297 dBc | -94.297 dBc | ≤ -60 dBc | yes |
| ss_hot_bcs | ss, 1.14 V, 85 °C, res and cap bcs | hd3_full_scale | -86.532 dBc | -86.532 dBc | ≤ -60 dBc | yes |
| ss_hot_bcs | ss, 1.2 V, 85 °C, res and cap bcs | supply_current | 1.7841 mA | 1.7841 mA | ≤ 2 mA | yes |
| ss_hot_bcs | ss, 1.14 V, 85 °C, res and cap bcs | startup | from_vdd -15.387 mV; from_ground -7.0098 mV | -15.387 mV (from_vdd) | ≥ -20 and ≤ 20 mV | yes |
| ff_cold_wcs | ff, 1.26 V, -40 °C, res and cap wcs | settling | dacfall 4.7442 ns; dacrise 4.7264 ns; p2rise 3.8827 ns; p2fall 3.8789 ns | 4.7442 ns (dacfall) | ≤ 8 ns | yes |
| ff_cold_wcs | ff, 1.26 V, -40 °C, res and cap wcs | gain_error | -0.020542 % | -0.020542 % | ≥ -0.4 and ≤ 0.4 % | yes |
| ff_cold_wcs | ff, 1.26 V, -40 °C, res and cap wcs | hd3 | -105.93 dBc | -105.93 dBc | ≤ -60 dBc | yes |
| ff_cold_wcs | ff, 1.26 V, -40 °C, res and cap wcs | hd3_full_scale | -93.87 dBc | -93.87 dBc | ≤ -60 dBc | yes |
| ff_cold_wcs | ff, 1.2 V, -40 °C, res and cap wcs | supply_current | 1.8329 mA | 1.8329 mA | ≤ 2 mA | yes |
| ff_cold_wcs | ff, 1.26 V, -40 °C, res and cap wcs | startup | from_vdd 8.543 mV; from_ground 15.579 mV | 15.579 mV (from_ground) | ≥ -20 and ≤ 20 mV | yes |
<!-- crossings end -->

The table is of the feedback switch of 4.5 µm (Feedback switch sweep) with the boosting capacitors of 0.6 pF (Mid-supply switches). Every row holds at every crossing with the boosted mid-supply switches. In the table's run (`make crossings` at commit 2a147d5) the step testbench at ss_cold settles every case in 4.91 ns or less, and its P1 to P2 steps give their figure. The supply current reads 1.953 mA at ff_hot with VDD at 1.2 V, 47 µA inside the row, and the start-up row's closest case is the copy from ground at ff_cold with wcs passives, at 15.6 mV. Before the mid-supply switches were boosted, one-off runs of the same testbenches (script not kept) read 14.08 ns with no figure for the P1 to P2 steps at ss_cold, 2.037 mA at ff_hot and −20.8 mV of start-up at ss_cold (Design review findings, R18 and R20). On the extracted block the crossings give other figures (mdac layout, Crossings).
