# mdac at schematic level

`mdac` is the gain-4 flip-around MDAC of the pipelined ADC's first stage. It joins the OTA `mdac_ota`, the capacitor array `mdac_caps`, the switches and the clock buffers, and its netlist is rendered from `jinsettle/templates/mdac.spice.j2` and `design/mdac.toml` into `build/cells/mdac.spice`. Each switch type has a template of its own (`switch_tg`, `switch_nmos`, `switch_pmos`), and the static gates of the buffers and decoders are in `gates.spice.j2`. No element of the cell is ideal. Its layout is not drawn yet, so every row of the specification is judged here on the schematic.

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

During P1 each of the eight bottom plates follows its input through a transmission gate, the summing nodes SP and SN are held at VCMI by an NMOS switch on P1E, and a transmission gate shorts OUTP to OUTN. P1E falls 0.2 ns before P1, so the charge is taken when the summing nodes are released and the input switches open afterwards. During P2 the bottom plate of each C_f returns to its output through the feedback switch, and each C_s unit goes to VREFP, VREFN or VCM as its code selects. UP on unit k takes the P-side unit to VREFP and the N-side unit to VREFN, and so lowers the residue by 0.5 V differential, so the residue is 4 V_in − 0.5 V · D with D the count of UP less that of DN. SP drives the OTA's INN and SN its INP, which closes both loops with negative feedback.

Each phase passes through two inverters of the cell, which give its complement (P1B, P1EB, P2B) and a buffered copy (P1D, P1ED, P2D). For each unit a NAND of P2D with UP and one with DN give the PMOS gates of the VREFP switches, an inverter after each gives the NMOS gates of the VREFN switches, and a NOR of UP and DN selects the VCM gate. The code therefore reaches a reference only while P2 is high.

## Switches

The widths in `design/mdac.toml` are a first cut. `jinsettle switches` holds each switch on with 10 mV across it at tt and prints V / I beside 1 / g_ds, and then the settling model's figures at the MDAC's own values. The table is from `jinsettle switches` at commit b98f033.

| Switch | Devices (W in µm, L = 0.13 µm) | Level (V) | On-resistance at tt (Ω) |
|---|---|---|---|
| Input, one per unit | NMOS 80 and PMOS 80 | 0.35, 0.60, 0.85 | 17.6, 67.3, 50.2 |
| Summing node to VCMI | NMOS 4 | 0.40 | 449 |
| Feedback | NMOS 5.2 and PMOS 5.2 | 0.35, 0.60, 0.85 | 295, 1177, 763 |
| VREFN, one per unit | NMOS 6 | 0.35 | 251 |
| VREFP, one per unit | PMOS 14 | 0.85 | 285 |
| VCM, one per unit | NMOS 12 and PMOS 12 | 0.60 | 497 |
| Output short | NMOS 10 and PMOS 10 | 0.60 | 539 |

The VREFP switch sets r_s,unit at 285 Ω, so the lumped r_s of the settling model is r_s,unit / 3, 95 Ω. With the OTA taken as one stage of g_m = 6.23 mS (its unity-gain frequency into the 1.1 pF of its AC testbench), C_pi = 282 fF, C_L = 0.6 pF and C_u = 400 fF, the reference's r_f_opt is 928 Ω, and its cancellation condition fails (2.40 pF against 1.91 pF), so r_f_opt names no optimum here. The model with C_pi and r_L (Settling model) puts the settling-optimal r_f at 1133 Ω, and the feedback switch was sized to 1177 Ω at mid-scale, 4 % above it. Its resistance changes by a factor of four across the output range. A transistor-level sweep of the feedback switch has not been run yet (`jinsettle:study:feedback_switch_sweep`).

The input switches are transmission gates. The tracking error of each bottom plate is its switch resistance times C_u times the input slope, and the resistance changes with the input, so the full-scale HD3 testbench reads the input switches' distortion. At tt it read −53.6 dBc with gates of 20 µm, −58.5 dBc with 40 µm (with the clock buffers doubled to 16 µm and 32 µm) and −62.7 dBc with 80 µm, in one-off runs of `benches/hd3fs.sp` on the working tree before commit b98f033 whose script was not kept. The 80 µm gates are kept, and they still miss at ss_hot (Results). A bootstrapped switch is the other choice of the plan, and it is not built yet (`jinsettle:switch:choice_by_hd3`).

## Testbenches

Each testbench is a plain ngspice deck in `benches/` that instantiates `mdac`, runs from `{vdd}`, and loads each output with 0.5 pF. The references and VCMI come from ideal sources, and the CMFB node of each copy is held at VBL by an ideal switch for the first 2 ns, which starts the common-mode loop at its operating point instead of from warm-up cycles. `benches/post.py` turns the files that a deck writes into figures, with the measurements of `jinsettle/measure.py`.

| Testbench | Stimulus | Figure |
|---|---|---|
| `step.sp` | Four copies, each first left at the opposite residue by a normal conversion: a DAC step of unit 0 from DN to UP and from UP to DN at 45 ns inside one P2 from 30 ns, and P1 to P2 transitions to +0.5 V and −0.5 V at 30 ns | `settle_ns` for each case, the last time after the edge outside ±1 mV of the output 60 ns after the edge, printed only where the step lies within 5 % of its intended size |
| `gain.sp` | Five conversions of one MDAC, inputs from −0.125 V to +0.125 V differential at mid code, each with a P2 of 60 ns | `gain_error_pct`, the least-squares slope through the five residues over 4, minus 1 |
| `hd3.sp` | Coherent 0.25 Vpp differential tone at 13/32 of the 50 MHz clock, mid code, 32 samples 0.25 ns before each P2 ends | `hd3_dbc` of the residue samples |
| `hd3fs.sp` | Coherent 1 Vpp differential tone, ideal 2.5-bit sub-ADC in the testbench, code D = 8 V_in rounded and limited to ±3 | `hd3_dbc` of the input rebuilt as (V_out + D · 0.5 V) / 4 |
| `supply.sp` | Normal clocking at mid code, zero input | `idd_ma`, the current from VDD, which also feeds IBIAS, averaged over ten periods |
| `startup.sp` | VDD ramps in 100 ns with the clock running, outputs held at VDD on one copy and at ground on the other until the ramp ends | `cm_error_mv` at the end of P2 in the tenth cycle, for each copy |

The gain testbench puts all five conversions through one copy, because five copies would carry five different offsets under mismatch and tilt the line. The noise testbench of the stretch row is not built.

The testbenches were checked on an ideal stand-in for the block (`tests/cases/ideal_mdac.spice`) in `tests/test_benches.py`. It gives four step figures under 0.2 ns, a gain error of −0.25 % at a gain of 3.99, HD3 below −100 dBc in both HD3 testbenches (so the tone is coherent at the deck's own period), an HD3 within 0.5 dB of the hand value for a known cubic, 20 µA of supply, and the common-mode offset that it is given with its sign. A dead output and a step 6 % short give no settling figure. `tests/test_supply.py` compares the supply testbench at tt (1.824 mA) with IBIAS plus the drain currents of the OTA's PMOS sources on VDD at its operating point (1.698 mA). The difference is the charge of the switch gates and buffers.

## Results

`signoff run signoff/mdac.toml` judges each row on the schematic at the five corners of the specification. The table gives the worst value of each row at each corner, and for the mismatch row the mean minus and plus three sigma of 40 samples at tt.

<!-- spec table start -->
Written by `python3 -m jinsettle.spectable --doc doc/mdac_schematic.md` from the values of `signoff run signoff/mdac.toml` at commit c3dc2df, on the schematic.

| Row | Limit | tt | ss_hot | ff_cold | sf | fs | Met |
|---|---|---|---|---|---|---|---|
| settling to 0.1 % of a 1 V differential output step | ≤ 8 ns | 4.6133 | 6.0371 | 3.4596 | 5.0274 | 6.0588 | yes |
| static gain error | ≥ -0.4 and ≤ 0.4 % | -0.19868 | -0.32554 | -0.15402 | -0.19873 | -0.19943 | yes |
| gain error, mean plus and minus 3 sigma of 40 mismatch samples | ≥ -0.3 and ≤ 0.3 % | -0.475646 to 0.0931172 |  |  |  |  | no |
| HD3 at 1 Vpp differential output | ≤ -60 dBc | -87.278 | -63.276 | -95.194 | -79.403 | -88.373 | yes |
| HD3 of a full-scale 1 Vpp differential input, reconstructed from the residue and the DAC code | ≤ -60 dBc | -62.719 | -56.191 | -74.695 | -60.382 | -66.846 | no |
| supply current at 1.2 V | ≤ 2 mA | 1.82372 | 1.76591 | 1.89345 | 1.82615 | 1.82122 | yes |
| output common mode 10 clock cycles after power-up, against VCM | ≥ -20 and ≤ 20 mV | 10.0479 | 13.6115 | 7.6315 | 10.5057 | 8.34965 | yes |
| core area | ≤ 40000 um2 |  |  |  |  |  | not measured |
<!-- spec table end -->

The settling row holds at every corner. The DAC steps are the slowest cases, 6.06 ns at fs and 6.04 ns at ss_hot. The full-scale HD3 row misses at ss_hot, where the input switches are slowest (Switches), and passes at sf by 0.4 dB. The mismatch row misses on its lower side. The gain error at tt is −0.199 %, of which about −0.15 % is the OTA's finite gain by hand (70.4 dB at a feedback factor near 0.21), and sigma over the 40 samples is about 0.095 %, against 0.037 % for the array's capacitors alone by hand, so the OTA's mismatch adds to it. The gain boosting that the design review plans for this case (Design review findings, R3) is not built. The start-up row was missed with the OTA's first refresh capacitors of 50 fF, and holds with 150 fF (mdac_ota, Refresh capacitors). The area row waits for the layout.

A run of the whole table took 640 s on eight cores at commit c3dc2df. The full-scale HD3 testbench takes the longest, about three minutes per corner, and the 40 mismatch runs of the gain testbench about 14 s each.
