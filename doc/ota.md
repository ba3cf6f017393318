# mdac_ota

`mdac_ota` is the fully differential two-stage OTA of the gain-4 MDAC. The first stage is a folded cascode with a PMOS input pair, the second an NMOS common-source stage with PMOS current-source loads, and Miller capacitors with NMOS nulling devices compensate the pair. The netlist is rendered from `jinsettle/templates/mdac_ota.spice.j2` and the sizes in `design/mdac.toml`, and `layout/ota.py` draws the layout from the same file.

| Port | Direction | Function |
|---|---|---|
| INP, INN | input | Differential input, the MDAC's summing nodes (VCMI, 0.35 V to 0.45 V) |
| OUTP, OUTN | output | Differential output, OUTP follows INP |
| VCM | input | Output common mode, 0.6 V |
| IBIAS | input | Bias current, 20 µA sunk by the cell |
| P1, P2 | input | Non-overlapping clock phases, active high, at CMOS levels |
| VDD, VSS | supply | 1.2 V and ground |

## Circuit

The input pair (M1A, M1B) sits in an NWell of its own tied to the tail node, which removes its body effect and gives the tail source M0 about 60 mV more headroom at ss_hot. The pair folds into NMOS sources M3 and NMOS cascodes M4, and the PMOS cascodes M5 on the sources M6 complete the first stage's output nodes X1A and X1B.

Two common-mode loops hold the operating point, and each has one inversion:

- The first stage's own loop is built into its folding sources. Each side's M3 is split into two halves whose gates are driven from X1A and X1B. A differential signal cancels in each pair, so M3 acts as a plain current source for it, while a common-mode rise at X1 raises the M3 current and pulls X1 back down. The loop has no node of its own, so it is as fast and as stable as a diode load, and it holds X1 at the gate-source voltage of M3. M7 has the same length and nearly the same current density, so the second stage's current follows the first stage's.
- The switched-capacitor CMFB senses OUTP and OUTN through XCSA and XCSB onto the node CMFB, which drives the gates of the output loads M8A and M8B. During P1 the refresh capacitors XCRA and XCRB are charged between VCM and VBL, the gate voltage of the diode MB10 that carries the output loads' current density. During P2 they sit in parallel with the sense capacitors. A rise of the output common mode raises CMFB and lowers the M8 current, which is negative feedback.

During P1 a transmission gate (MXN, MXP) shorts X1A to X1B. The MDAC shorts its outputs in P1, and without this switch the last residue stays on the Miller capacitors and pushes X1A and X1B apart, so the next P2 first drives towards the old residue (Design review findings, S2).

The bias is made from IBIAS. MB1 and MB2 set VBP for the PMOS sources, MB4 to MB6 set the NMOS cascode gate VCN, MB7 to MB9 set the PMOS cascode gate VCP, and MB11 with MB10 sets VBL. MB6 and MB8 sit in triode at the foot of the cascode bias stacks. The clock buffers (MI1 to MI4) make P1B, P1D, P2B and P2D, so every switch gate is driven by a gate of the cell.

The output stage is class A. A class-AB output is left to the optimiser, which can add it where the MDAC's step testbench shows that slewing needs it.

## Layout

`layout/ota.py` draws the cell from the same sizing file with the PDK's SG13_dev PCells. The A half lies on the left and the B half mirrors it on the right. From the bottom up, the cell holds the switches and clock buffers (an NMOS and a PMOS ring with the clock, VCM and output buses between them), the first stage's PMOS devices (M6, M5 and M0), the input pair, the first stage's NMOS devices (M4 and M3), and the bias. The output stages, the nulling devices and the Miller capacitors sit in columns on either side, and the CMFB capacitors in the bottom corners.

The input pair is a common-centroid quad. The upper row holds M1A on the left and M1B on the right, the lower row M1B on the left and M1A on the right, and each side's instances are split evenly between its two cells. The INP and INN tracks and the drain crossings run in the channel between the rows.

Every device group sits inside a closed guard ring of tap diffusion with contacts and Metal1: a ptap ring tied to VSS around NMOS groups, and an ntap ring in NWell around PMOS groups, tied to VDD, except for the input pair's ring, which is tied to TAIL. The ports are labelled on metal in the top cell. The output wires keep about 8 µm from the input nets, with the X1A, VBP and VCN spines between them.

The cell is 113 µm × 92 µm, and `signoff run signoff/mdac.toml` at commit 0dbd945 gives 10,447 µm² (`mdac_ota.area_um2`) and 580 fF of extracted wiring capacitance (`mdac_ota.wiring_fF`).

## First-cut sizing

The sizes in `design/mdac.toml` started from the following hand calculation, with device figures taken from single-device ngspice probes at tt, and were then adjusted at the six corners with the benches below.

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

The Miller capacitors are 0.6 pF, above the 0.3 pF that the noise row needs. At 0.55 pF the phase margin at ff_cold was 61° on the schematic and 60.0° after extraction (`make characterise` and `make characterise-extracted` at commit bc2af6f), so they were made larger. The nulling device is an NMOS with its gate at VDD. Its length is 0.5 µm rather than the minimum, because the longer device has a lower threshold and its resistance then moves less between ss_cold and ff_cold. Its width was chosen by a sweep at tt, ss_hot and ff_cold.

## Characterisation

`make characterise` (or `python3 -m jinsettle.ota --doc doc/ota.md`) renders the schematic and runs four testbenches at the six schematic corners, the five locked corners and ss_cold:

| Testbench | Stimulus | Figures |
|---|---|---|
| `benches/ota_ac.sp` | Open-loop AC into 1.1 pF per side, P2 held high. An ideal loop in the testbench drives CMFB for the operating point, because that node has no DC path, and a 1 GH servo closes the differential loop at DC only. | DC gain, unity-gain frequency, phase margin of 0.23 times the open-loop gain, supply current, and the saturation margin VDS − VDSAT of every device meant to be saturated |
| `benches/ota_cm.sp` | Capacitive feedback at β = 0.23 with the clock running. The outputs are held at VDD (and in a second run at VSS) until 40 ns and then released. | Time for the output common mode to enter ±20 mV of VCM, and its error at the end of P2 in the tenth cycle after release |
| `benches/ota_memory.sp` | The same loop after 15 cycles. One P2 leaves a −0.5 V residue, and the P2 after the next P1 should read zero. | First-stage differential voltage at the end of P1, and the output at the end of the next P2 |

Devices meant to be in triode or off are left out of the saturation margin: MB6, MB8, MZA, MZB, the switches and the clock buffers. The budgets are those of the plan's OTA table: 70 dB of DC gain at tt and 64 dB at every corner, 60° of phase margin, 50 mV of saturation margin, and a common-mode step that settles from both rails. A miss stands in `signoff/pending` as `jinsettle:miss:NAME` with its figure.

The measurement code (`jinsettle/measure.py`) was compared with hand calculation on ngspice runs of a one-pole and a two-pole network (DC gain, unity-gain frequency, phase margin) and of a single RC (settling time), in `tests/test_measure.py`.

## Results

<!-- ota table start -->
Written by `python3 -m jinsettle.ota --doc doc/ota.md` at commit cd763fa.

| Corner | DC gain (dB) | Unity-gain frequency (MHz) | Loop crossing at β = 0.23 (MHz) | Phase margin at β = 0.23 (°) | Supply (mA) | Least saturation margin (mV) |
|---|---|---|---|---|---|---|
| tt | 70.3 | 489 | 133 | 73 | 1.74 | 82 (M4A) |
| ss_hot | 67.4 | 562 | 148 | 88 | 1.64 | 52 (M4A) |
| ff_cold | 72.8 | 512 | 170 | 62 | 1.86 | 63 (M3A1) |
| sf | 70.4 | 562 | 141 | 77 | 1.75 | 86 (M3A1) |
| fs | 70.2 | 442 | 130 | 70 | 1.74 | 59 (M4A) |
| ss_cold | 72.2 | 802 | 309 | 71 | 1.60 | 66 (M3A1) |

| Corner | CM step from VDD: settle (ns), error (mV) | CM step from VSS: settle (ns), error (mV) | First-stage differential after P1 (mV) | Output after the next P2 (mV) |
|---|---|---|---|---|
| tt | 170.0, -5.1 | 150.0, -4.0 | -0.00 | -0.00 |
| ss_hot | 150.1, -1.4 | 150.0, -0.9 | +1.28 | -0.22 |
| ff_cold | 190.0, -7.7 | 189.9, -6.0 | +0.00 | -0.00 |
| sf | 150.1, -2.4 | 130.1, -1.1 | +0.01 | -0.00 |
| fs | 190.0, -7.8 | 190.0, -6.9 | -0.00 | -0.00 |
| ss_cold | 190.1, -8.2 | 170.0, -5.0 | +2.26 | -0.38 |

Every budget of the plan's OTA table holds in this run.
<!-- ota table end -->

### After extraction

The same testbenches run on the netlist that `signoff extract` writes from the layout (`make characterise-extracted`). Its devices carry Magic's names, so the saturation margins are not probed there.

<!-- ota extracted table start -->
Written by `python3 -m jinsettle.ota --extracted --netlist build/extracted/mdac_ota.spice --workdir build/ota_extracted --doc doc/ota.md` at commit cd763fa.

| Corner | DC gain (dB) | Unity-gain frequency (MHz) | Loop crossing at β = 0.23 (MHz) | Phase margin at β = 0.23 (°) | Supply (mA) | Least saturation margin (mV) |
|---|---|---|---|---|---|---|
| tt | 70.3 | 469 | 131 | 72 | 1.74 | not probed |
| ss_hot | 67.4 | 531 | 144 | 87 | 1.64 | not probed |
| ff_cold | 72.8 | 497 | 167 | 61 | 1.86 | not probed |
| sf | 70.4 | 535 | 138 | 76 | 1.75 | not probed |
| fs | 70.2 | 427 | 127 | 69 | 1.74 | not probed |
| ss_cold | 72.2 | 757 | 294 | 70 | 1.60 | not probed |

| Corner | CM step from VDD: settle (ns), error (mV) | CM step from VSS: settle (ns), error (mV) | First-stage differential after P1 (mV) | Output after the next P2 (mV) |
|---|---|---|---|---|
| tt | 130.0, -4.9 | 111.2, -4.7 | +0.00 | -0.01 |
| ss_hot | 111.7, -2.8 | 130.2, -3.2 | +1.42 | -0.28 |
| ff_cold | 140.5, -8.4 | 130.0, -7.9 | -0.00 | -0.01 |
| sf | 111.1, -3.2 | 110.1, -2.9 | +0.01 | -0.01 |
| fs | 130.1, -7.2 | 121.0, -6.8 | +0.00 | -0.01 |
| ss_cold | 151.0, -9.4 | 110.8, -6.9 | +2.60 | -0.45 |

Every budget that this run measures holds. Saturation margins are not probed here.
<!-- ota extracted table end -->

The loop crosses at 130 MHz to 309 MHz on the schematic, a closed-loop time constant of 0.5 ns to 1.2 ns. The plan's settling budget assumes 0.7 ns, so at tt, sf and fs the OTA is 1.6 to 1.75 times slower than that budget, and the MDAC's settling row is at risk until the optimiser trades compensation and current for bandwidth.

The common-mode steps from both rails settle at every corner, so neither loop latches. The switched-capacitor CMFB closes only about 38 % of the remaining error in each cycle at tt (the error falls by 0.61 to 0.73 per cycle in the run above), because the gate capacitance of M8A and M8B on the CMFB node is larger than that of the sense and refresh capacitors together. The tenth cycle after release is therefore close to the time it needs to enter ±20 mV, which the MDAC's start-up row will test.

## Headroom of M3 and M4

M3 and M4 share the voltage between X1 (the gate-source voltage of M3) and ground, so the sum of their saturation margins is set by the M3 sizing, and VCN only moves it between them. The sum is the gate-source voltage of M3 less its own saturation voltage and that of M4, and it grows with the M3 current density. With M3 at 0.8 µm and 12 µm per half, the sum at ss_hot was about 113 mV, which left M4A 36 mV against the 50 mV budget. The sizing was then changed in steps, each run with `python3 -m jinsettle.ota --netlist` on a netlist rendered from a changed copy of the sizing file of commit 1db6f0a:

| Attempt | Result |
|---|---|
| M4 made wider (8 instances), before the first commit | The probe runs of this step were not kept, so no figure is given. The least margin stayed on M4A at ss_hot. Kept. |
| M3 at 0.5 µm and 7.5 µm per half, VCN raised | Every margin reached 52 mV, but the gain at tt fell to 69.8 dB, the phase margin at ss_cold to 27°, the supply rose to 1.95 mA and the output common mode sat 49 mV low, because the current of M7 follows the M3 density. Not kept. |
| M3 narrowed to 8 µm per half at 0.8 µm, M7 narrowed | The gain at tt fell to 69.5 dB, the phase margin at ss_cold to 28° and M3A1 kept 20 mV at ff_cold. Not kept. |
| M3 at 0.5 µm and 7.5 µm per half with M7 narrowed to hold its current, a wider input pair (12 instances), a 5 µm nulling device and VBL re-centred | Every budget holds, as the results above show. Kept. |

The nulling device had to grow with the change because the smaller M3 gates take capacitance off X1, which moves the third pole out, and at ss_cold the nulling resistance had put the zero low enough to push the loop crossing to 423 MHz with 28° of margin.
