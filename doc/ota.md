# mdac_ota

`mdac_ota` is the fully differential two-stage OTA of the gain-4 MDAC. The first stage is a folded cascode with a PMOS input pair, the second an NMOS common-source stage with PMOS current-source loads, and a capacitor from each output to the source of the PMOS cascode on its own side compensates the pair. The netlist is rendered from `jinsettle/templates/mdac_ota.spice.j2` and the sizes in `design/mdac.toml`, and `layout/ota.py` draws the layout from the same file.

| Port | Direction | Function |
|---|---|---|
| INP, INN | input | Differential input, the MDAC's summing nodes (VCMI, 0.4 V in every testbench) |
| OUTP, OUTN | output | Differential output, OUTP follows INP |
| VCM | input | Output common mode, 0.6 V |
| IBIAS | input | Bias current, 20 µA sunk by the cell |
| P1, P2 | input | Non-overlapping clock phases, active high, at CMOS levels |
| VDD, VSS | supply | 1.2 V and ground |

## Circuit

The input pair (M1A, M1B) sits in an NWell of its own tied to the tail node, which removes its body effect and gives the tail source M0 about 60 mV more headroom at ss_hot. The pair folds into NMOS sources M3 and NMOS cascodes M4, and the PMOS cascodes M5 on the sources M6 complete the first stage's output nodes X1A and X1B. The folding nodes are FA and FB, and the node between M6A and M5A is PA (PB on the other side).

Each NMOS cascode has its own gain-boosting amplifier. M13A is a common-source NMOS whose gate is the folding node FA and whose drain drives the gate of M4A (node GA), and the PMOS source M14A loads it from VBP with about 22 µA. If FA rises, M13A pulls GA down and M4A passes less current into FA, so the booster holds FA at its own gate-source voltage, and M13 is sized so that this leaves both M3 and M4 their saturation margin. The cascode's output resistance is multiplied by the booster's gain, and the OTA's DC gain at tt rises from 70.4 dB (`make characterise` at commit b98f033) to 86.4 dB (Results). M13B and M14B do the same for M4B.

Two common-mode loops hold the operating point, and each has one inversion:

- The first stage's own loop senses X1 with two small NMOS devices, M9A (gate X1A) and M9B (gate X1B), whose drains join at XS on the PMOS diode M10. The PMOS mirror M11 copies that current into the NMOS diode M12, and its node XCM drives the gates of the folding sources. A common-mode rise at X1 raises the current of M9A and M9B, then XCM and the M3 current, which pulls X1 back down. M9 has the channel length of M7 and nearly its current density, so the second stage's current follows the first stage's. A differential signal on X1 cancels in the sum of M9A and M9B, and whatever mismatch of M9A against M9B leaves reaches both sides' folding sources alike, as a common-mode current (Gain under mismatch).
- The switched-capacitor CMFB senses OUTP and OUTN through XCSA and XCSB onto the node CMFB, which drives the gates of the output loads M8A and M8B. During P1 the refresh capacitors XCRA and XCRB (150 fF, three times the 50 fF sense capacitors) are charged between VCM and VBL, the gate voltage of the diode MB10 that carries the output loads' current density. During P2 they sit in parallel with the sense capacitors. A rise of the output common mode raises CMFB and lowers the M8 current, which is negative feedback.

The mirror puts two poles, at XS and XCM, into a loop that is as fast as the first stage. To keep the loop clear of them, only half of each side's folding source (M3A1, M3B1) takes XCM directly. The other half (M3A2, M3B2) takes XCM through M15, a 0.3 µm by 10 µm NMOS in triode with its gate on VDD, which with those gates forms a low-pass that is slow against the loop. At DC every folding source sits at XCM, and at the loop's own speed only half of them follow it. With every M3 gate on XCM directly, the MDAC's output rang after the DAC step and the static gain error moved by up to 0.32 % when P2 was tripled (Gain under mismatch, attempts 3 and 4).

During P1 a transmission gate (MXN, MXP) shorts X1A to X1B. The MDAC shorts its outputs in P1, and without this switch the compensation capacitors push the last residue through the PMOS cascodes into X1A and X1B, so the next P2 first drives towards the old residue (Design review findings, S2).

The bias is made from IBIAS. MB1 and MB2 set VBP for the PMOS sources and the boosters' loads, MB7 to MB9 set the PMOS cascode gate VCP, and MB11 with MB10 sets VBL. The VBP, VCP and VBL branches carry about 9.4 µA each, since MB1 takes IBIAS at 4.25 µm (Supply at the crossings). MB8 sits in triode at the foot of the PMOS cascode bias stack. The boosters replace the NMOS cascode bias branch of the earlier design. The clock buffers (MI1 to MI4) make P1B, P1D, P2B and P2D, so every switch gate is driven by a gate of the cell.

The output stage is class A. No device of the second stage cuts off in the 1 V steps at any corner (Results), so no class-AB stage was added. In the 1 V steps M4B cuts off at ff_cold and ss_cold and M5B nearly does while the first stage slews, and the booster then recovers from its rail within the settling figures (Results).

## Compensation

XCCA (0.455 pF) runs from OUTP to PA and XCCB from OUTN to PB, each with its top plate on the cascode node. The capacitor current enters the low-impedance source of M5 and the cascode passes it on to X1, so the capacitor sets the gain-bandwidth product as a Miller capacitor would, but without the feedforward path that makes a right-half-plane zero. No nulling resistor is needed, and so no pole-zero pair is left whose place moves with the corner. With the current fed back this way the second pole lies near g_m7 C_c / (C_X1 (C_L + C_c)), so the capacitance on X1 is the quantity to keep small. In the AC testbench at ff_cold, 20 fF more on X1A and X1B costs 1.8° of phase margin, while 20 fF on PA and PB costs less than 0.1° and 20 fF on FA and FB costs 0.6°. These figures come from a one-off run with capacitors added to the netlist of commit 8f080cc (0.39 pF), whose script was not kept. Moving the folding sources' gates off X1 took the gates of two 7.5 µm by 0.5 µm halves off each X1 node, and C_c went from 0.395 pF to 0.42 pF to spend part of the phase margin that this freed on the boosters, then to 0.44 pF for the phase margin after extraction (Gain under mismatch), and to 0.455 pF when the second stage was narrowed (Supply at the crossings).

The capacitor goes to the PMOS cascode rather than the NMOS cascode (FA and FB), because the folding node also carries the drains of the input pair and of M3, and its pole then falls near the loop crossing at ff_cold (Compensation repair, attempt 2).

The cap_cmim capacitors move with the PDK's capacitor corner, by +10 % at wcs (ss_hot and ss_cold) and −10 % at bcs (ff_cold). The compensation capacitor therefore narrows the bandwidth where the input pair's transconductance is lowest and widens it where it is highest. In the Results the loop crossing at β = 0.23 moves by a factor of 1.82 between ss_hot and ff_cold. The settling time at ss_hot and the phase margin at ff_cold are therefore the two budgets that bound C_c.

## Layout

`layout/ota.py` draws the cell from the same sizing file with the PDK's SG13_dev PCells. The A half lies on the left and the B half mirrors it on the right. From the bottom up, the centre column holds the switches and clock buffers (an NMOS and a PMOS ring with the clock, VCM, output and X1 buses between them), the first stage's PMOS devices (M6, M5 and M0), the input pair, the first stage's NMOS devices (M4 and M3), and a row that holds the bias, the first-stage common-mode loop (M9 to M12 and M15) and the boosters (M13 and M14) in an NMOS and a PMOS ring, with a bus per net above the rings. On either side, the CMFB capacitors sit in the bottom corners, the compensation capacitor level with the M6 drains, so that its top plate reaches PA in one straight wire, and above it M8 and then M7.

X1A and X1B run as narrow spines from the switch band past M5, M4 and M3 to the M7 gates and on to the sense devices M9A and M9B in the bias row, and the output column stops below the M7 gate lead, so X1 never crosses an output. The folding nodes, the booster outputs GA and GB, and XCM and XCML run on spines of their own beside the centre column, FA, GA and XCM on the left and FB, GB and XCML on the right, from the M3 and M4 rows up to the bias row. In the M3 row, M3A1 and M3B1 take their gates from an XCM track and M3A2 and M3B2 from an XCML track between the M4 and M3 rows. M15 sits at the right end of the NMOS ring, and its gate lead runs across to the PMOS ring's side, its VDD. The input pair is a common-centroid quad. The upper row holds M1A on the left and M1B on the right, the lower row M1B on the left and M1A on the right, and each side's instances are split between its two cells. The INP and INN tracks and the drain crossings run in the channel between the rows.

Every device group sits inside a closed guard ring of tap diffusion with contacts and Metal1: a ptap ring tied to VSS around NMOS groups, and an ntap ring in NWell around PMOS groups, tied to VDD, except for the input pair's ring, which is tied to TAIL. The ports are labelled on metal in the top cell. The extracted netlist has no capacitance between INP or INN and OUTP, OUTN, X1A or X1B.

`signoff run signoff/mdac.toml` at commit b98f033 gave 10,157 µm² (`mdac_ota.area_um2`), and the boosted design gives 12,642 µm² (`signoff run signoff/mdac.toml` at commit 5259954). The figures of X1 below are from the extraction at commit 44b4d7d, whose refresh capacitors were 50 fF and whose area was 8,934 µm², with 559 fF of extracted wiring capacitance. In that extraction X1A carries 38 fF of wiring capacitance and X1B 39 fF.

## First-cut sizing

The sizes in `design/mdac.toml` started from the following hand calculation, with device figures taken from single-device ngspice probes at tt, and were then adjusted at the six corners with the testbenches below. The compensation repair changed C_c, M1, M4, M7, the P1 short and the bias branches since (Compensation repair), and the repair of the gain under mismatch changed the first stage's common-mode loop, M3, M4 and C_c and added the boosters (Gain under mismatch). The table is the first cut as it was worked.

| Item | Working | Value |
|---|---|---|
| First stage | tail 330 µA, cascode branches 165 µA per side | 0.66 mA |
| Second stage | M7 and M8 at 440 µA per side | 0.88 mA |
| Bias | five branches of 20 µA | 0.10 mA |
| gm1 | 165 µA at gm/ID of 15 /V | 2.5 mS |
| Gain-bandwidth | gm1 / (2π · 0.6 pF) | 0.66 GHz |
| Closed-loop bandwidth at β = 0.23 | 0.23 · 0.66 GHz | 153 MHz, τ = 1.04 ns |
| Second pole | gm7 / (2π · 1.3 pF), gm7 = 3.4 mS | 416 MHz, 2.7 times the closed-loop bandwidth |
| First-stage gain | gm1 · (gm4 ro4 (ro3 ∥ ro1) ∥ gm5 ro5 ro6) | about 45 dB |
| Second-stage gain | gm7 / (gds7 + gds8) | about 24 dB |
| Headroom of M3 and M4 | X1 ≈ VGS3 ≈ 0.5 V, shared between VDS3 and VDS4 | 0.1 V above both saturation voltages |

## Characterisation

`make characterise` (or `python3 -m jinsettle.ota --doc doc/ota.md`) renders the schematic and runs these testbenches at the six schematic corners, the five locked corners and ss_cold:

| Testbench | Stimulus | Figures |
|---|---|---|
| `benches/ota_ac.sp` | Open-loop AC into 1.1 pF per side, P2 held high. An ideal loop in the testbench drives CMFB for the operating point, because that node has no DC path, and a 1 GH servo closes the differential loop at DC only. A second run of the operating point at each corner forces VDD to 1.2 V. | DC gain, unity-gain frequency, phase margin of 0.23 times the open-loop gain, supply current at 1.2 V with IBIAS, and the saturation margin VDS − VDSAT of every device meant to be saturated |
| `benches/ota_step.sp` | The flip-around network (C_f 0.4 pF, C_s 1.35 pF, 0.5 pF per side, ideal reset switches). Fifteen normal cycles leave the opposite residue, then a P2 held for 120 ns takes the output from the P1 reset to ±0.5 V differential, and 60 ns later a DAC step moves it by 1 V. Two runs give both signs, and two more a 10 mV copy. | Time after the P2 or DAC edge at which the output last leaves ±1 mV (±10 µV for the copy) of its value 60 ns after the edge, the time constant of the last decade of the tail, and the least drain current of M4, M5 and M7 in the 1 V runs |
| `benches/ota_cm.sp` | Capacitive feedback at β = 0.23 with the clock running. The outputs are held at VDD (and in a second run at VSS) until 40 ns and then released. | Time for the output common mode to enter ±20 mV of VCM, and its error at the end of P2 in the tenth cycle after release |
| `benches/ota_memory.sp` | The same loop after 15 cycles. One P2 leaves a −0.5 V residue, and the P2 after the next P1 should read zero. | First-stage differential voltage at the end of P1, and the output at the end of the next P2 |
| `benches/ota_boost.sp` | The circuit of the AC testbench, in a transient, on a copy of the netlist with a source in series with the gate of each booster (M13A, M13B) that steps by 1 mV at 20 ns | How far each folding node follows the step (80 % or more, a booster loop gain of 4 or more), its settling time to 1 % of its own step, and its overshoot |

With its probes the AC testbench also prints the operating point of M1A, M4A, M5A, M7A, M8A and the compensation and CMFB capacitors, and writes the current of the INP source, which the two-stage settling model is fitted to (Settling model, Two-stage OTA). A step figure is given only where the step lies within 5 % of its intended size, so a dead or latched output gives "no figure" and a listed miss, never a time. The tail time constant is the time taken by the last decade of error, (t(±1 mV) − t(±10 mV)) / ln 10, and it is shown beside 1/(2π f_c) from the AC testbench. A slow doublet shows as a tail well above 1/(2π f_c) even where the step meets its budget. The step testbench's summing nodes carry the input pair's gate capacitance and its load differs from the AC testbench's, so the two do not give the same time constant. A clean loop shows a tail about 1.1 times 1/(2π f_c) in the results, and the doublet of the first design showed 2.4 times (Compensation repair).

Devices meant to be in triode or off are left out of the saturation margin: MB8, M15, the switches and the clock buffers. The budgets are those of the plan's OTA table: 70 dB of DC gain at tt and 64 dB at every corner, 60° of phase margin, 50 mV of saturation margin, every case of the step testbench settled in 6.5 ns or less, 1.8 mA or less from VDD at 1.2 V, a common-mode step that settles from both rails, and less than 1 mV left in the P2 after a residue. The booster step must not overshoot by more than 25 %, which stands for about 45° of phase margin in the booster's own loop, and this budget is the project's own. A miss stands in `signoff/pending` as `jinsettle:miss:NAME` with its figure.

The booster step's figures were compared with the analytic step of a second-order loop, whose overshoot is exp(−πζ/√(1 − ζ²)), in `tests/test_ota.py` and `tests/test_measure.py`. The measurement code (`jinsettle/measure.py`) was compared with hand calculation on ngspice runs of a one-pole and a two-pole network (DC gain, unity-gain frequency, phase margin), of a single RC (settling time), and of a two-pole loop whose first node carries a series RC with its zero at 10 MHz, below the 40 MHz crossing (tail time constant and settling time against the slow closed-loop pole of 18.04 ns and its analytic step response), in `tests/test_measure.py`.

## Results

<!-- ota table start -->
Written by `python3 -m jinsettle.ota --doc doc/ota.md` at commit a1c5b43.

| Corner | DC gain (dB) | Unity-gain frequency (MHz) | Loop crossing at β = 0.23 (MHz) | Phase margin at β = 0.23 (°) | Supply at 1.2 V (mA) | Least saturation margin (mV) |
|---|---|---|---|---|---|---|
| tt | 86.2 | 844 | 243 | 70 | 1.519 | 76 (M6A) |
| ss_hot | 80.9 | 697 | 184 | 74 | 1.508 | 67 (M5A) |
| ff_cold | 89.2 | 1020 | 337 | 63 | 1.531 | 67 (M4A) |
| sf | 85.9 | 839 | 244 | 70 | 1.513 | 74 (M6A) |
| fs | 86.4 | 845 | 243 | 70 | 1.524 | 73 (M3A2) |
| ss_cold | 85.0 | 978 | 259 | 78 | 1.411 | 65 (M6A) |

| Corner | CM step from VDD: settle (ns), error (mV) | CM step from VSS: settle (ns), error (mV) | First-stage differential after P1 (mV) | Output after the next P2 (mV) |
|---|---|---|---|---|
| tt | 190.9, -1.8 | 190.9, -1.8 | +0.00 | -0.00 |
| ss_hot | 192.5, -11.8 | 192.6, -12.0 | +0.00 | +0.00 |
| ff_cold | 190.1, +7.1 | 190.1, +7.2 | -0.00 | -0.00 |
| sf | 190.3, +3.2 | 190.3, +3.2 | +0.00 | -0.00 |
| fs | 191.5, -7.6 | 191.5, -7.5 | +0.00 | -0.00 |
| ss_cold | 191.7, -4.0 | 191.6, -3.8 | -0.00 | +0.00 |

| Corner | P1 to P2, to +0.5 V (ns) | P1 to P2, to −0.5 V (ns) | DAC step up (ns) | DAC step down (ns) | Slowest 10 mV copy (ns) | Largest tail time constant (ns) | 1/(2π f_c) (ns) |
|---|---|---|---|---|---|---|---|
| tt | 4.21 | 4.20 | 4.54 | 4.54 | 4.66 | 0.82 | 0.65 |
| ss_hot | 5.37 | 5.37 | 5.91 | 5.90 | 5.77 | 0.83 | 0.87 |
| ff_cold | 3.03 | 3.03 | 4.51 | 4.52 | 3.58 | 0.65 | 0.47 |
| sf | 4.24 | 4.23 | 4.51 | 4.51 | 4.70 | 0.82 | 0.65 |
| fs | 4.14 | 4.14 | 4.55 | 4.55 | 4.62 | 0.81 | 0.65 |
| ss_cold | 4.58 | 4.58 | 5.26 | 5.26 | 5.04 | 0.69 | 0.61 |

| Corner | Least M4 current in the 1 V steps (µA) | Least M5 current in the 1 V steps (µA) | Least M7 current in the 1 V steps (µA) |
|---|---|---|---|
| tt | 3 (M4B) | 8 (M5B) | 32 (M7A) |
| ss_hot | 5 (M4B) | 10 (M5B) | 52 (M7A) |
| ff_cold | 0 (M4B) | 6 (M5B) | 9 (M7A) |
| sf | 2 (M4B) | 6 (M5B) | 25 (M7A) |
| fs | 3 (M4B) | 9 (M5B) | 38 (M7A) |
| ss_cold | 0 (M4B) | 0 (M5B) | 17 (M7A) |

| Corner | Booster step, settled to 1 % (ns) | Booster step, overshoot (%) |
|---|---|---|
| tt | 3.48 | 13.3 |
| ss_hot | 2.23 | 9.9 |
| ff_cold | 3.66 | 16.6 |
| sf | 3.45 | 13.5 |
| fs | 8.14 | 11.1 |
| ss_cold | 3.08 | 13.7 |

Every budget of the plan's OTA table holds in this run.
<!-- ota table end -->

In the step table the largest tail time constant lies within 1.4 times 1/(2π f_c) at every corner, most at ff_cold (0.65 ns against 0.47 ns), and the 10 mV copies settle within 5.77 ns, so no slow doublet from the boosters shows in the small-signal response either. In the 1 V steps M4B carries 5 µA or less and falls to 0 µA at ff_cold and ss_cold, so the booster drives its gate towards a rail and back while the first stage slews, and the steps still settle within 5.91 ns. The per-case tails are read from the step runs of the same characterisation (`jinsettle.ota.step_figures` on the run folders in `build/ota`). The booster's own step settles to 1 % within 8.14 ns, at fs, and overshoots by 16.6 % at most, at ff_cold. Before the currents were cut for the supply row (Supply at the crossings), the steps settled within 5.62 ns and the phase margin was 66° at ff_cold (`make characterise` at commit ca614cc).

### After extraction

The same testbenches run on the extracted netlist that the sign-off simulates (`make characterise-extracted`). That is Magic's netlist from `signoff extract` with its parallel fingers merged by `jinsettle merge` (Merged netlist). Its devices carry Magic's names, so the saturation margins are not probed there.

<!-- ota extracted table start -->
Written by `python3 -m jinsettle.ota --extracted --netlist build/merged/mdac_ota.spice --workdir build/ota_extracted --doc doc/ota.md` at commit f25e5e0.

| Corner | DC gain (dB) | Unity-gain frequency (MHz) | Loop crossing at β = 0.23 (MHz) | Phase margin at β = 0.23 (°) | Supply at 1.2 V (mA) | Least saturation margin (mV) |
|---|---|---|---|---|---|---|
| tt | 86.2 | 759 | 239 | 66 | 1.519 | not probed |
| ss_hot | 80.9 | 628 | 181 | 70 | 1.508 | not probed |
| ff_cold | 89.2 | 921 | 329 | 58 | 1.531 | not probed |
| sf | 85.9 | 754 | 240 | 65 | 1.513 | not probed |
| fs | 86.4 | 761 | 239 | 66 | 1.524 | not probed |
| ss_cold | 85.0 | 875 | 260 | 73 | 1.411 | not probed |

| Corner | CM step from VDD: settle (ns), error (mV) | CM step from VSS: settle (ns), error (mV) | First-stage differential after P1 (mV) | Output after the next P2 (mV) |
|---|---|---|---|---|
| tt | 110.1, +2.3 | 130.1, +2.3 | +0.00 | -0.01 |
| ss_hot | 190.4, -8.5 | 191.2, -9.0 | +0.00 | -0.01 |
| ff_cold | 70.2, +11.8 | 11.6, +11.9 | +0.00 | -0.00 |
| sf | 90.2, +5.6 | 90.2, +5.5 | +0.00 | -0.01 |
| fs | 190.1, -1.3 | 190.1, -1.3 | +0.00 | -0.01 |
| ss_cold | 190.2, -1.1 | 190.2, -0.9 | +0.01 | -0.00 |

| Corner | P1 to P2, to +0.5 V (ns) | P1 to P2, to −0.5 V (ns) | DAC step up (ns) | DAC step down (ns) | Slowest 10 mV copy (ns) | Largest tail time constant (ns) | 1/(2π f_c) (ns) |
|---|---|---|---|---|---|---|---|
| tt | 4.00 | 4.04 | 4.76 | 4.61 | 4.52 | 0.83 | 0.66 |
| ss_hot | 4.99 | 4.99 | 5.32 | 5.04 | 5.38 | 0.95 | 0.88 |
| ff_cold | 3.33 | 3.32 | 5.11 | 4.99 | 3.64 | 0.76 | 0.48 |
| sf | 4.02 | 4.06 | 4.79 | 4.64 | 4.59 | 0.86 | 0.66 |
| fs | 3.98 | 4.01 | 4.74 | 4.59 | 4.47 | 0.82 | 0.67 |
| ss_cold | 4.45 | 4.53 | 4.60 | 4.46 | 4.95 | 0.76 | 0.61 |

| Corner | Least M4 current in the 1 V steps (µA) | Least M5 current in the 1 V steps (µA) | Least M7 current in the 1 V steps (µA) |
|---|---|---|---|
| tt | not probed | not probed | not probed |
| ss_hot | not probed | not probed | not probed |
| ff_cold | not probed | not probed | not probed |
| sf | not probed | not probed | not probed |
| fs | not probed | not probed | not probed |
| ss_cold | not probed | not probed | not probed |

| Corner | Booster step, settled to 1 % (ns) | Booster step, overshoot (%) |
|---|---|---|
| tt | not run | not run |
| ss_hot | not run | not run |
| ff_cold | not run | not run |
| sf | not run | not run |
| fs | not run | not run |
| ss_cold | not run | not run |

Budget misses of this run:

- `jinsettle:miss:ota_phase_margin`: worst 57.9 deg at ff_cold against 60 deg
<!-- ota extracted table end -->

After extraction the phase margin at ff_cold falls from 63° on the schematic (`make characterise` at commit a1c5b43) to 57.9° (`make characterise-extracted` at commit f25e5e0), under the 60° budget, and this stands as `jinsettle:miss:ota_phase_margin`. Magic's own netlist gives the same 57.9° in a one-off AC run at ff_cold at the same commit, so the loss comes from the layout and not from the merge. The unity-gain frequency falls by about 10 % at every corner (759 MHz against 844 MHz at tt). In Magic's netlist of that commit the wiring adds 42 fF to 56 fF to each folding node (FA, FB) and first-stage output (X1A, X1B). A one-off probe of the merged netlist at ff_cold (commit f25e5e0) dropped the wiring capacitors of one group of nets at a time. Without those of X1A and X1B the margin came back to 62.9°, without those of FA and FB to 62.0°, without those of the tail to 59.6°, and without any to 66.7°. Every other group moved it by 0.9° or less. X1A and X1B run as spines from the switch band past M5, M4 and M3 to the M7 gates and on to the bias row (Layout), so a shorter route for them is the first repair to try. The closed-loop steps still settle within 5.38 ns at every corner, against 6.5 ns, and the slowest is the 10 mV copy at ss_hot. The DAC step up at ff_cold takes 5.11 ns against 4.51 ns on the schematic. The extracted devices carry Magic's names, so the booster step, which needs a source in series with each booster's gate, is not run there. At commit 5259954, before the currents were cut for the supply row, the extracted OTA kept 61° at ff_cold against 66° on the schematic.

The common-mode steps from both rails settle at every corner, so neither loop latches. They enter ±20 mV between 50 ns and 190 ns after release, and the worst error at the sample at the end of the tenth P2 is −9.4 mV at ss_hot (Results). The switched-capacitor CMFB closes only part of the remaining error in each cycle, because the gate capacitance of M8A and M8B on the CMFB node is large against the sense and refresh capacitors.

### Merged netlist

Magic writes every finger of a device as a device of its own, 315 MOS devices for the 61 of the schematic, and the simulator spends nearly all of an extracted run evaluating their models. `jinsettle merge` (`make build/merged/mdac_ota.spice`) turns each set of parallel fingers into one device: same model, gate and bulk, drain and source either way round, same L and finger W. The merged device keeps the finger width, takes the finger count as `m`, and carries the mean of the fingers' ad, as, pd and ps, each taken from the side of the group's drain. Every capacitor and the port order stay as Magic wrote them. A merge into one device of the summed width gave a wrong step in a one-off run (design review R21), so the finger form is kept.

The sign-off judges the merged netlist itself (`extracted` in `signoff/mdac.toml`). It must match the schematic in lvs and hold at least half of Magic's capacitance. `mdac_caps` has no MOS devices, so it is signed off on Magic's netlist. `make characterise-extracted` also runs the characterisation at tt and ss_hot on both netlists, one after the other, and compares every figure that the extracted tables print. A figure agrees where the two, rounded as the tables print them, lie one unit of the last digit apart or less. The CPU time is that of the simulator processes of each run, added up.

<!-- ota netlists table start -->
Written by `python3 -m jinsettle.netlists --magic build/extracted/mdac_ota.spice --merged build/merged/mdac_ota.spice --doc doc/ota.md` at commit f25e5e0.

| Corner | Figure | Magic's netlist | Merged netlist | Within rounding |
|---|---|---|---|---|
| tt | DC gain (dB) | 86.2 | 86.2 | yes |
| tt | Unity-gain frequency (MHz) | 759 | 759 | yes |
| tt | Loop crossing at β = 0.23 (MHz) | 239 | 239 | yes |
| tt | Phase margin at β = 0.23 (°) | 66 | 66 | yes |
| tt | Supply at 1.2 V (mA) | 1.519 | 1.519 | yes |
| tt | CM step from VDD: settle (ns) | 110.1 | 110.1 | yes |
| tt | CM step from VDD: error (mV) | 2.4 | 2.3 | yes |
| tt | CM step from VSS: settle (ns) | 130.1 | 130.1 | yes |
| tt | CM step from VSS: error (mV) | 2.4 | 2.3 | yes |
| tt | First-stage differential after P1 (mV) | 0.00 | 0.00 | yes |
| tt | Output after the next P2 (mV) | -0.01 | -0.01 | yes |
| tt | P1 to P2, to +0.5 V (ns) | 4.00 | 4.00 | yes |
| tt | P1 to P2, to −0.5 V (ns) | 4.04 | 4.04 | yes |
| tt | DAC step up (ns) | 4.76 | 4.76 | yes |
| tt | DAC step down (ns) | 4.61 | 4.61 | yes |
| tt | Slowest 10 mV copy (ns) | 4.52 | 4.52 | yes |
| tt | Largest tail time constant (ns) | 0.83 | 0.83 | yes |
| tt | 1/(2π f_c) (ns) | 0.66 | 0.66 | yes |
| ss_hot | DC gain (dB) | 80.9 | 80.9 | yes |
| ss_hot | Unity-gain frequency (MHz) | 628 | 628 | yes |
| ss_hot | Loop crossing at β = 0.23 (MHz) | 181 | 181 | yes |
| ss_hot | Phase margin at β = 0.23 (°) | 70 | 70 | yes |
| ss_hot | Supply at 1.2 V (mA) | 1.508 | 1.508 | yes |
| ss_hot | CM step from VDD: settle (ns) | 190.4 | 190.4 | yes |
| ss_hot | CM step from VDD: error (mV) | -8.5 | -8.5 | yes |
| ss_hot | CM step from VSS: settle (ns) | 190.5 | 191.2 | no |
| ss_hot | CM step from VSS: error (mV) | -8.7 | -9.0 | no |
| ss_hot | First-stage differential after P1 (mV) | 0.00 | 0.00 | yes |
| ss_hot | Output after the next P2 (mV) | -0.01 | -0.01 | yes |
| ss_hot | P1 to P2, to +0.5 V (ns) | 4.99 | 4.99 | yes |
| ss_hot | P1 to P2, to −0.5 V (ns) | 4.99 | 4.99 | yes |
| ss_hot | DAC step up (ns) | 5.32 | 5.32 | yes |
| ss_hot | DAC step down (ns) | 5.04 | 5.04 | yes |
| ss_hot | Slowest 10 mV copy (ns) | 5.38 | 5.38 | yes |
| ss_hot | Largest tail time constant (ns) | 0.95 | 0.95 | yes |
| ss_hot | 1/(2π f_c) (ns) | 0.88 | 0.88 | yes |

| Netlist | MOS devices | Capacitors | CPU time at tt and ss_hot (s) |
|---|---|---|---|
| Magic's (mdac_ota.spice, extracted) | 315 | 284 | 1658 |
| Merged (mdac_ota.spice, merged) | 61 | 284 | 277 |

Figures outside the rounding, listed as `jinsettle:miss:merged_netlist`:

- CM step from VSS: settle (ns) at ss_hot: 190.5 on Magic's netlist against 191.2 merged
- CM step from VSS: error (mV) at ss_hot: -8.7 on Magic's netlist against -9.0 merged
<!-- ota netlists table end -->

In that run the merged netlist costs 277 s of CPU at the two corners against 1,658 s for Magic's, 6.0 times less, and every figure agrees but the common-mode step from VSS at ss_hot. That step ends 0.3 mV apart after ten cycles in which the CMFB closes only part of its error each time, and both stay well inside ±20 mV. It stands as `jinsettle:miss:merged_netlist`. `tests/test_netlists.py` holds the CPU count against the count that a child process gives of itself.

## Gain under mismatch

With the folding sources of the earlier design, whose halves took their gates from X1A and X1B, the Monte Carlo row of the MDAC missed at −0.476 % against ±0.3 % (mean −0.193 %, sigma 0.094 %, `signoff run` at commit 39d3387). The capacitors' mismatch gives a sigma of 0.037 % by hand, so most of the spread came from the OTA.

### Mechanism

`jinsettle margins --seed N` reruns the gain testbench at tt with the kit's mismatch for one seed and prints, at the five sample points, the saturation margin of every OTA device and the OTA's gain in P2, the slope of the output against the summing-node difference. The sign-off's sample N uses seed N. The table is from runs at commit c730be7, the design before the repair. `tests/test_margins.py` holds the margins at the middle sample point, where the output is zero, to those of the AC testbench's operating point within 5 mV for every device, and the gain in P2 without mismatch, 69.8 dB, lies 0.6 dB from the AC testbench's DC gain of that design, 70.4 dB (`make characterise` at commit b98f033). No device leaves saturation in the worst samples, and the least margin at any of the five points is 56 mV. The gain itself moves, from 69.8 dB without mismatch down to 61.4 dB in sample 4.

| Run at tt | Gain error (%) | OTA gain in P2 (dB) | Least saturation margin in P2 (mV) |
|---|---|---|---|
| No mismatch | −0.202 | 69.8 | 64.9 (M3A2) |
| Sample 4 | −0.471 | 61.4 | 59.8 (M3B1) |
| Sample 32 | −0.316 | 66.6 | 63.2 (M3B1) |
| Sample 33 | −0.304 | 65.3 | 64.3 (M4B) |
| Sample 18 | −0.300 | 65.1 | 56.0 (M3A2) |

`--shift DEVICE=VOLTS` puts a source in series with one device's gate, which moves its threshold by one sigma of the kit's mismatch (3.9 mV and 2.2 mV over the square root of the gate area in µm² for NMOS and PMOS). These runs, also at commit c730be7 and without mismatch, find the device. Raising the threshold of one folding-source half by one sigma moves the gain error by 0.047 %, and every other device of the signal path moves it by 0.0003 % or less.

| Threshold raised by one sigma | Shift (mV) | Gain error (%) | OTA gain in P2 (dB) |
|---|---|---|---|
| None | 0 | −0.2019 | 69.8 |
| M3A1 (gate on X1A) | 2.01 | −0.1552 | 73.1 |
| M3A2 (gate on X1B) | 2.01 | −0.2488 | 67.4 |
| M4A | 0.66 | −0.2019 | 69.8 |
| M7A | 1.33 | −0.2016 | 69.8 |
| M1A | 0.42 | −0.2019 | 69.8 |
| M8A | 0.59 | −0.2019 | 69.8 |
| M6A | 0.35 | −0.2017 | 69.8 |
| M5A | 0.56 | −0.2019 | 69.8 |
| M0 | 0.25 | −0.2019 | 69.8 |

Each side's folding source was split into two halves whose gates were driven from X1A and X1B, so that a differential signal cancelled within each side. A mismatch between the halves does not cancel. It leaves a conductance of (g_m,A1 − g_m,A2) / 2 at X1A, and one sigma of threshold on one half changes it by about a third of the first stage's own output conductance, so the OTA's gain and the gain error move with it. Four halves at 0.047 % each give 0.094 %, the sigma of the sign-off's 40 samples. The long negative tail follows from the sign: a half that conducts more adds conductance and lowers the gain, and one that conducts less takes conductance away. Gain boosting alone would not have helped, because it lowers only the cascode's share of the conductance and leaves the halves' mismatch in place, which could then even make the first stage's conductance negative.

### Repair

The repair drives every folding source from one node, XCM, through the common-mode sense and mirror of the Circuit section, and adds the boosters to raise the gain. The attempts are listed below. Attempts 1 to 5 were one-off runs of the MDAC's gain, step and start-up testbenches and of `python3 -m jinsettle.ota` on netlists rendered from changed copies of the sizing file of commit cad61e7, with edits of the rendered OTA netlist for the new devices, and their scripts were not kept. The Monte Carlo figures of those attempts use the sign-off's seeds 1 to 40 at tt.

| Attempt | Change | Result | Kept |
|---|---|---|---|
| 1 | Folding-source halves at 2 µm and 20 µm wide, ten times the gate area, to cut their mismatch | The gain error read +0.84 % at tt and −0.83 % at ss_hot, because the larger gates sit on X1, the node that the phase margin depends on most (Compensation) | No |
| 2 | One gate node for the folding sources, through the sense devices and mirror (M9 to M12), no boosters | Sigma 0.033 %, mean −0.200 %, mean less 3 sigma −0.299 %. Static gain error −0.466 % at ss_hot. 6.31 ns for the OTA's DAC step at ss_hot | No |
| 3 | As 2, with the boosters | Mean less 3 sigma −0.293 %. Gain error −0.140 % at tt and +0.175 % at ss_hot, and a tripled P2 moved them by 0.118 % and 0.32 %: the MDAC's output rang for about 10 ns after P2 began, through the mirror's poles in the common-mode loop | No |
| 4 | As 3 with the folding sources and M12 at 0.26 µm, which moves the XCM pole up | −0.032 % at tt, −0.123 % at ss_hot, Monte Carlo −0.185 % to +0.105 %. The MDAC's DAC step settled in 7.36 ns at tt and 7.79 ns at fs, against 8 ns | No |
| 5 | As 4 with half of each folding source through M15 | Monte Carlo −0.151 % to +0.044 %. The slowest MDAC step 6.94 ns at ss_hot | Yes, then centred (below) |
| 6 | The design of commit eebb8e2 with M15 at 1 µm instead of 10 µm, a faster low-pass | Tripled P2 moves the gain error by 0.0001 % at tt but by 0.143 % at ss_hot, and the MDAC's step row reads 9.72 ns at ss_hot against 8 ns | No |
| 7 | As 6 with M15 at 4 µm | Tripled P2 moves the gain error by 0.028 % at tt and 0.121 % at ss_hot, and the step row reads 8.22 ns at fs | No |
| 8 | As 6 with M15 at 2.5 µm and a quarter of the folding sources on XCM directly | The step row reads 14.3 ns at ss_hot | No |

The design of attempt 5 was then centred in steps that the commits record. M11 went from 5.6 µm to 5.2 µm (commit 9213051), and M9 went to 1.0 µm with M11 at 3.1 µm and MB10 to 1.13 µm (commit eebb8e2), so that the output loads carry the second stage's current at VBL within about ±10 mV of the CMFB node at every corner in one-off operating-point runs. The sign-off run at commit 31af5e7 (the design of commit 9213051) missed the start-up row at ff_cold by 0.85 mV (20.85 mV), and eebb8e2 is the result of a one-off start-up run of two candidates, whose script was not kept.

The extraction of that design (commit 663dc45) left 58.3° of phase margin at ff_cold and a 1 V DAC step of 6.64 ns at ss_hot, against 60° and 6.5 ns (`python3 -m jinsettle.ota --extracted` at commit 663dc45, the run of commit 702fbb1). In that extraction each folding node carries 50 fF to 57 fF of wiring capacitance and each booster output 22 fF to 26 fF, because both run on spines up to the bias row (read from the extracted netlist). With the boosters' loads at about 22 µA (M14 at 10 µm) the DAC step after extraction took 4.82 ns at ss_hot, and with C_c at 0.44 pF as well the phase margin after extraction was 61° at ff_cold, in one-off runs of `python3 -m jinsettle.ota --extracted` at ff_cold, ss_hot and tt on extractions of changed copies of the sizing file, whose commands were not kept. Both changes are in commit ca614cc. Attempts 6 to 8 are one-off runs of the same kind on the centred design of commit eebb8e2. With M15 at 10 µm the low-pass is slow against P2, and tripling P2 moves the gain error by up to 0.047 % (mdac at schematic level, Steady state), which stands as `jinsettle:miss:p2_incomplete`. A faster low-pass completes P2 at tt and fs but not at ss_hot, where the loop rings, so M15 stays at 10 µm and the incomplete P2 stays listed.

### Result

On the MDAC's schematic with the transmission gates the Monte Carlo row read −0.156 % to +0.048 % at tt, with a mean of −0.054 % and a sigma of 0.034 % over the sign-off's 40 samples, and the static gain error lies between −0.029 % and −0.195 % at the five corners (`signoff run` at commit 5259954). The sigma is close to the 0.037 % that the capacitors give by hand, and the worst sample, 23, reads −0.125 %. Twelve seeds that the sign-off does not draw read −0.126 % to +0.025 % (`jinsettle seeds` at commit 1d78c10). The OTA's DC gain is 81.3 dB to 89.4 dB at six corners, and every budget of the OTA table holds on the schematic and after extraction (Results). In P2 of the gain testbench the least saturation margin falls where the output swings to ±0.5 V. Without mismatch M4A and M4B keep 47.3 mV there, below the 50 mV budget, which the characterisation's operating point with zero output (68 mV on M4A) does not show, and in sample 23 M4B keeps 53.7 mV. The OTA's gain in P2 is 83.8 dB and 83.3 dB (`jinsettle margins` at commit 1d78c10). With the bootstrapped input switches and the 16 µm summing-node switch of the MDAC they keep 48.2 mV, and the OTA's gain in P2 is 85.0 dB (`jinsettle margins` at commit 2ccabb1). The case stands as `jinsettle:miss:ota_margin_in_p2`. With those switches the Monte Carlo row reads −0.136 % to +0.067 % and the static gain error −0.064 % at worst (mdac at schematic level, Results, `signoff run` at commit 2fa7107). Before the boosters' loads went to 22 µA and C_c to 0.44 pF (commit eebb8e2), the least margin in P2 was 66.4 mV on M4A (`jinsettle margins` at commit a573f88).

## Compensation repair

The OTA as first committed met its AC budgets but settled too slowly in closed loop, and a 10 mV step took as long as a 1 V one, so the slow part was linear. Its Miller capacitors of 0.6 pF ran from X1 to the outputs through NMOS nulling devices with their gates at VDD. At the slow corners their resistance rose well above 1/g_m7, and the left-half-plane zero they made fell near the loop crossing. The pole beside it left a tail of 2.64 ns at ss_hot, against 1.08 ns for 1/(2π f_c), while the AC testbench read 88° of phase margin there (Design review findings, R12). The same run showed 1.821 mA at ff_cold with VDD at 1.2 V, above the 1.8 mA budget, which no check had read before.

Attempts 1 to 4 were run with `python3 -m jinsettle.ota --netlist` at commit 4e2e082, on a netlist rendered from the sizing file and template of commit 45ff75e with the change that the table names. Attempts 5 and 6 are the committed design, run with `make characterise` and `make characterise-extracted`, and the last row is the Results above. Phase margin and supply are the worst of the six corners, and the step is the slowest case of the step testbench.

| Attempt | Change | Least phase margin (°) | Slowest step (ns) | Largest tail against 1/(2π f_c) at that corner (ns) | Supply at 1.2 V (mA) | Result |
|---|---|---|---|---|---|---|
| 1 | None (0.6 pF Miller capacitors with nulling devices) | 62 (ff_cold) | 16.60 (ss_hot, DAC step) | 2.64 against 1.08 | 1.821 (ff_cold) | The doublet of R12. Not kept. |
| 2 | 0.4 pF from each output to FA, no nulling devices | 53 (ff_cold) | 4.43 (ss_hot, DAC step) | 0.68 against 0.93 | 1.821 (ff_cold) | The pole of the folding node, which carries the input pair's drains, costs phase margin. Not kept. |
| 3 | As 2 with 0.5 pF | 62 (ff_cold) | 6.83 (ss_hot, DAC step) | 0.88 against 1.12 | 1.821 (ff_cold) | Slow at ss_hot. Not kept. |
| 4 | 0.4 pF from each output to PA | 64 (ff_cold) | 6.98 (ss_hot, DAC step) | 0.97 against 0.92 | 1.821 (ff_cold) | Phase margin to spare, but slow at ss_hot. Not kept. |
| 5 | 0.39 pF to PA, M1 at 0.2 µm and 14 instances, M4 at 7 instances, M7 at 0.45 µm and 6.35 µm, the P1 short at 4 µm, and the VBP, VCP and VBL branches at 10 µA | 62 (ff_cold) | 6.22 (ss_hot, DAC step) | 0.86 against 0.79 | 1.761 (ff_cold) | Every budget holds on the schematic, but after extraction the phase margin at ff_cold is 59.7° (both at commit 8f080cc). Not kept. |
| 6 | As 5 with 0.395 pF | 63 (ff_cold) | 6.34 (ss_hot, DAC step) | 0.88 against 0.80 | 1.761 (ff_cold) | Every budget holds on the schematic and after extraction (commit 44b4d7d). Kept. |

Between attempts 4 and 5, sweeps of single sizes with the same testbenches showed what moves the trade between settling at ss_hot and phase margin at ff_cold. Those sweep runs were not kept, so only their direction is given here. A shorter input pair raises g_m1 and takes gate capacitance off the summing nodes, and more instances win back its gain. Fewer M4 instances take drain capacitance off X1. The shorter M7 at the same width-to-length ratio has less gate capacitance on X1 and draws less current, because its current no longer tracks the M3 density exactly. Halving three bias branches saves current too, and attempt 5 draws 1.761 mA at ff_cold against 1.821 mA. Longer M0 and M6 devices, a wider M7 and a split of C_c between FA and PA were tried too and gave nothing, or cost current.

The margins are thin: 2.5° of phase margin at ff_cold on the schematic and 0.4° after extraction (with 50 fF refresh capacitors), and 0.4 dB of gain at tt. The repair left the spread of the input pair's transconductance at a fixed IBIAS (the factor of 1.53 in the crossing with ideal capacitors, Compensation) and the ±10 % capacitor corner as they are. A bias current that tracks the compensation capacitor would take most of that spread away, but IBIAS comes from outside the cell.

## Refresh capacitors

The refresh capacitors of the CMFB were 50 fF, as large as the sense capacitors, until the MDAC's start-up testbench was run. After a 100 ns supply ramp with the outputs held at the rails, that testbench read −19.0 mV and +26.5 mV at tt at the end of the tenth P2, against ±20 mV, in a one-off run of `benches/startup.sp` on the working tree just before commit b98f033, whose script was not kept. Each P2 moves the CMFB node by only part of the error, so only the five cycles after the ramp were left to close it. With 150 fF the same run read −1.3 mV and +10.0 mV, and the Results above, at commit b98f033, show the common-mode steps settling well inside the tenth cycle. In P2 the refresh capacitors sit in parallel with the sense capacitors on the outputs, so the outputs carry 100 fF more each. The steps of the step testbench got faster with them (5.68 ns at ss_hot for the DAC step, against 6.34 ns at commit 44b4d7d), and the phase margin moved by less than 1°.

## Headroom of M3 and M4

This section is the history of the design before the boosters, whose NMOS cascode gate VCN came from a bias branch. The boosters now set the folding node (Circuit).

M3 and M4 share the voltage between X1 (the gate-source voltage of M3) and ground, so the sum of their saturation margins is set by the M3 sizing, and VCN only moves it between them. The sum is the gate-source voltage of M3 less its own saturation voltage and that of M4, and it grows with the M3 current density. With M3 at 0.8 µm and 12 µm per half, the sum at ss_hot was about 113 mV, which left M4A 36 mV against the 50 mV budget. The sizing was then changed in steps, each run with `python3 -m jinsettle.ota --netlist` on a netlist rendered from a changed copy of the sizing file of commit 1db6f0a:

| Attempt | Result |
|---|---|
| M4 made wider (8 instances), before the first commit | The probe runs of this step were not kept, so no figure is given. The least margin stayed on M4A at ss_hot. Kept. |
| M3 at 0.5 µm and 7.5 µm per half, VCN raised | Every margin reached 52 mV, but the gain at tt fell to 69.8 dB, the phase margin at ss_cold to 27°, the supply rose to 1.95 mA and the output common mode sat 49 mV low, because the current of M7 follows the M3 density. Not kept. |
| M3 narrowed to 8 µm per half at 0.8 µm, M7 narrowed | The gain at tt fell to 69.5 dB, the phase margin at ss_cold to 28° and M3A1 kept 20 mV at ff_cold. Not kept. |
| M3 at 0.5 µm and 7.5 µm per half with M7 narrowed to hold its current, a wider input pair (12 instances), a 5 µm nulling device and VBL re-centred | Every budget holds, as the results above show. Kept. |

In that design, before the compensation repair, the nulling device had to grow with the change, because the smaller M3 gates took capacitance off X1 and moved the third pole out, and at ss_cold the nulling resistance had put the zero low enough to push the loop crossing to 423 MHz with 28° of margin.

## Supply at the crossings

At mos_ff, 85 °C and VDD at 1.2 V, a crossing of the operating range that the five corners leave out, the MDAC of commit 3390879 drew 2.037 mA against the 2 mA of the supply row, and the OTA alone about 1.96 mA against its budget of 1.8 mA (mdac at schematic level, Mid-supply switches). The boosting circuits of the mid-supply switches add about 110 µA more. The OTA's currents were therefore cut, and the cut was judged by the MDAC's supply and start-up testbenches at the crossings and by this characterisation at ss_hot and ff_cold. Every attempt keeps the CMFB switches at 3 µm and 6 µm, which the MDAC's start-up at ss_cold needs. The figures of attempts 1 to 8 come from one-off runs of the MDAC's testbenches and of `python3 -m jinsettle.ota --corner` on netlists rendered from changed copies of the sizing file, whose scripts were not kept, except where a commit is named.

| Attempt | Change from the design of commit df1e6ef | MDAC supply at ff_hot (mA) | OTA figures | Kept |
|---|---|---|---|---|
| 1 | MB1 4.5 µm, M9 1.05 µm, MB10 1.15 µm | 1.952 (`make crossings` at commit 7cf2b51) | M4A 39 mV at ff_cold, DAC step 6.56 ns at ss_hot (`make characterise` at commit 4d055e0) | No |
| 2 | MB1 4.5 µm, MB10 1.2 µm | 1.989 | DAC step 6.68 ns at ss_hot, M4A 45 mV, common-mode step −22.6 mV from VCM after ten cycles at ss_hot | No |
| 3 | MB1 4.5 µm, M7 5.7 µm, MB10 1.25 µm | 1.896 | M4A 45 mV at ff_cold | No |
| 4 | MB1 4.25 µm, M7 5.7 µm, MB10 1.25 µm | 1.988 | M4A 48 mV at ff_cold | No |
| 5 | MB1 4.25 µm, M7 5.4 µm, MB10 1.3 µm | 1.942 | M4A 48 mV at ff_cold | No |
| 6 | MB1 4.25 µm, M9 0.9 µm, M7 4.9 µm, MB10 1.3 µm | 1.940 | M4A 60 mV, 61° at ff_cold, DAC step 5.36 ns at ss_hot | No |
| 7 | As 6 with MB1 at 4 µm | 2.041 | | No |
| 8 | MB1 4.25 µm, M9 0.85 µm, M7 4.7 µm, MB10 1.3 µm | 1.949 | M4A 67 mV, 61° at ff_cold, DAC step 5.28 ns at ss_hot | No |
| 9 | As 8 with MB10 1.33 µm, and C_c 0.44 pF or 0.47 pF | 1.948 | 61° or 65° at ff_cold, DAC step 5.27 ns or 6.40 ns at ss_hot | No |
| 10 | As 9 with C_c 0.455 pF | see mdac at schematic level, Crossings | Every budget holds: 63° and 67 mV at ff_cold, DAC step 5.91 ns at ss_hot, 1.531 mA at most (Results, commit a1c5b43) | Yes |

MB1 takes IBIAS, so widening it cuts every mirrored current alike. The second stage's current follows the first stage's through M9, whose gate voltage sets the common mode of X1, and a wider M9 lowers X1 and with it the drain of the cascode M4 (attempt 1). The second stage is therefore cut by a narrower M7, and M9 is narrowed with it so that X1 sits higher and M4 gains margin (attempts 6 and 8). MB10 follows the output loads' current density, which centres the start-up copies from both rails. The narrower M7 moves the second pole down, so C_c grew to 0.455 pF, between the phase margin of 0.44 pF and the settling of 0.47 pF. The extracted OTA was not characterised again, so its phase margin after extraction with these sizes is not known. The layout adds wiring capacitance to X1, which cost about 2° before (After extraction), so the margin at ff_cold may fall near 60° there.

