# mdac layout

`layout/mdac.py` draws the whole MDAC into `build/gds/mdac.gds` (`make build/gds/mdac.gds`). It renders the schematic netlist from `design/mdac.toml` with the same template as `build/cells/mdac.spice`, flattens every switch, boosting circuit, buffer and gate into its transistors, and places and routes them around `mdac_ota` and `mdac_caps`, which it draws with their own generators and places as cells, without their labels. Every transistor is a kit PCell, and no kit cell's GDS is copied. The sign-off judges the block clean in the kit's DRC and LVS and simulates every row on its extraction.

## Floor plan

<!-- floor plan start -->
The block is 145.1 µm wide and 358.8 µm tall, 52,074 µm² against the 40,000 µm² of the area row (`signoff run` at 88feca5). The OTA takes 128.1 µm by 102.7 µm of it and the array 131.7 µm by 111.2 µm, so the bands over the array, 138.8 µm tall, make the row miss. Their channels take 46, 41 and 25 tracks, 71 µm of that height (read from the generator's track plan at 88feca5 by a one-off script, not kept).
<!-- floor plan end -->

The OTA sits at the bottom with its switch band, and so its outputs, its clocks and VCM, facing down. Under it, three Metal4 rails take OUTP, P1 and VCM out to the left side and OUTN and P2 to the right, and a TopMetal1 rail joins the OTA's supply spines to the VDD spines of both sides. The array sits on the OTA, mirrored left to right, so that SUMP comes down over the OTA's inverting input (INN) and SUMN over INP. Its bottom plates leave at its top edge on Metal4 strips, straight into the first band of switches, and its summing nodes leave at its bottom edge. Nothing but the summing nodes, IBIAS and the ground straps lies between the array and the OTA.

Above the array lie three bands. Each band is a row of transistors with its gates up, a routing channel, and a row with its gates down. Every row has one guard ring, and each row's outer side carries its supply on a Metal2 strap out to the supply spines at both ends of the band.

| Band | Lower row | Upper row |
|---|---|---|
| 1, on the array | input, reference, VCM, feedback and output-short switches of each plate, in the order of the plates, and the clock buffers' NMOS | the PMOS reference switches, the clock buffers' and the code gates' PMOS |
| 2 | the code gates' NMOS, the boosting circuits of the VCM switches of units 0 and 1 | the boosting circuits of the VCM switch of unit 2, of both feedback switches and of the output short |
| 3 | both input boosting circuits | the PMOS of every boosting circuit that takes VDD as its bulk |

Each boosting circuit keeps its PMOS with the boosted node T as bulk (MT and MP) in an NWell island with an ntap ring of its own on T, inside the NMOS row's substrate ring. Its boosting capacitor lies over the bands, in two shelves from the top left, with both plates brought down to Metal4 posts under its bottom edge.

In each channel every net has a Metal2 track, and each terminal drops to its track on a Metal3 column. Tracks are shared by nets that do not overlap, from the left, and a column that climbs past a column or via of another net ends below it, so each channel's tracks keep the order that its columns ask for. A placement that would ask for two nets each below the other is moved along the row until it does not. Nets of two bands, and the ports that come in from the top edge, run on Metal4 over the rows. The nets that the OTA shares with the bands (OUTP, OUTN, P1, P2, VCM, IBIAS, VCMI and P1ED) run on Metal4 spines beside the array.

## Ports

Every port is labelled in the top cell.

| Port | Layer | Where |
|---|---|---|
| INP, INN, VREFP, VREFN, P1E, UP0..UP2, DN0..DN2 | Metal4 | top edge, over their bands |
| OUTP, P1, VCM, IBIAS, VCMI | Metal4 | top of the left side spines |
| OUTN, P2 | Metal4 | top of the right side spines |
| VSS | Metal5 | top of the left ground spine |
| VDD | TopMetal1 | top of the left supply spine |

## Summing nodes

Each summing node runs on TopMetal1 straight down from the array's bottom edge into the OTA's upper corner, above its second stage, and then across to the OTA's input, where a via stack takes it down to the input's Metal2 track. Its top switch, which resets it to VCMI in P1, sits in the same corner, outside the summing line, with its clock P1ED and VCMI coming in on Metal2 from the side spines. No output, reference or clock crosses a summing node. Inside the OTA the horizontal part passes over the OTA's ground and supply spines and its left or right Metal3 spines, and in the gap under the array it passes over IBIAS, which is a quiet net.

<!-- parasitics start -->
`make parasitics` reads the capacitors at both summing nodes from `build/merged/mdac.spice` (at b498c82), leaving out their own C_f and C_s plates, and holds them to two lines: 0.2 fF (0.05 % of C_f) to the outputs and the other side's plates, and 60 fF to VSS and the other summing node. Both nodes miss both lines, so `jinsettle:miss:summing_parasitics` replaces the array's own row in `signoff/pending`.

| Node | Outputs and the other side's plates (fF) | VSS and the other summing node (fF) | Largest of the rest (fF) |
|---|---|---|---|
| sp | 0.509: CS2N 0.268, CFN 0.149, CS1N 0.065, CS0N 0.019, OUTN 0.008 | 67.68: VSS 46.54, sn 21.15 | OTA tail 11.27, OTA FB 7.48, VCMI 2.03 |
| sn | 0.479: CS2P 0.255, CFP 0.136, CS0P 0.086, OUTP 0.001 | 67.66: VSS 46.52, sp 21.15 | OTA tail 11.24, OTA FA 7.47, VCMI 2.03 |

The other side's plates are reached inside the array, as in `mdac_caps` alone. The couplings to the OTA's tail and folding node are the OTA's own: its merged netlist alone holds 11.1 fF from each input to the tail, 7.5 fF to a folding node and 12.0 fF between the inputs (`build/merged/mdac_ota.spice` at b498c82). The outputs stay under 0.01 fF.
<!-- parasitics end -->

## Guard rings

Every transistor lies in a closed guard ring: ptap round NMOS, ntap in NWell round PMOS, and the boosting circuits' islands as above. `make layoutcheck` checks every ring of the block and the array as placed in it. A transistor in an island counts for the island's ring, not for the substrate ring round it. The array's units are told from the block's other MIM caps as the most common size.

<!-- layoutcheck start -->
At b498c82 `make layoutcheck` finds 8 active and 22 dummy units on a 6 by 5 grid at 22.4 µm, each active unit with neighbours at the pitch on four sides and a closed dummy ring of 18 places, and 27 closed guard rings with contacts within 1 µm of every point of their centre line, each holding only transistors of its kind.
<!-- layoutcheck end -->

## Extracted block

The sign-off simulates the project's own netlist of the block, `build/merged/mdac.spice`. `jinsettle merge` makes it from Magic's netlist as for the OTA (OTA document, Merged netlist): it joins parallel fingers into one device each. For the whole MDAC it also moves every coupling capacitor under 0.1 fF to VSS at both of its nets, one capacitor per net, which keeps each net's total capacitance. The couplings of the summing nodes all stay.

<!-- extracted start -->
Magic's netlist of the block at b498c82 has 666 MOS fingers and 3,221 capacitors. The merge leaves 279 MOS devices, and moves 1,593 couplings into 139 capacitors to VSS, so 1,767 capacitors remain. The summing nodes keep all their couplings, so the summing-node figures above are Magic's.

A one-off run of the step testbench's deck at tt from the sign-off's run folder (ngspice alone, with the kit's `.spiceinit` and two threads, script not kept) took 257 s of CPU on the netlist merged without the move and 190 s with it, and printed the same four settling times within 0.006 ns (6.9425, 7.1604, 6.0651 and 6.4346 ns against 6.9434, 7.1661, 6.0618 and 6.4354 ns). Moving the couplings under 0.3 fF or 1 fF instead saved no more. Two whole `signoff run`s on eight cores, at 87dca6f without the move and at b498c82 with it, judged every row alike:

| Row | Without the move | With it |
|---|---|---|
| settling (ns, ss_hot) | 7.3717 | 7.3733 |
| gain error (%, ss_hot) | −0.07595 | −0.07595 |
| gain error, mismatch (%, tt) | −0.17058 | −0.17055 |
| HD3 (dBc, ss_hot) | −85.85 | −85.50 |
| full-scale HD3 (dBc, ff_cold) | −84.886 | −84.945 |
| supply current (mA, ff_cold) | 1.91112 | 1.91069 |
| start-up (mV, ff_cold) | 24.001 | 23.744 |
| spec check wall time on 8 cores (s) | 762 | 636 |
<!-- extracted end -->

## Results

`signoff run signoff/mdac.toml` judges each row on the extracted block at the five corners of the specification. The table gives the worst value of each row at each corner, and for the mismatch row the mean minus and plus three sigma of 40 samples at tt.

<!-- spec table start -->
Written by `python3 -m jinsettle.spectable --doc doc/mdac_layout.md --extracted` from the values of `signoff run signoff/mdac.toml` at commit 88feca5, on the extracted block.

| Row | Limit | tt | ss_hot | ff_cold | sf | fs | Met |
|---|---|---|---|---|---|---|---|
| settling to 0.1 % of a 1 V differential output step | ≤ 8 ns | 6.9072 | 7.0347 | 6.2751 | 7.0825 | 6.7075 | yes |
| static gain error | ≥ -0.4 and ≤ 0.4 % | -0.03522 | -0.06681 | -0.02167 | -0.03552 | -0.03479 | yes |
| gain error, mean plus and minus 3 sigma of 40 mismatch samples | ≥ -0.3 and ≤ 0.3 % | -0.140454 to 0.0460934 |  |  |  |  | yes |
| HD3 at 1 Vpp differential output | ≤ -60 dBc | -97.811 | -84.268 | -99.712 | -98.555 | -97.101 | yes |
| HD3 of a full-scale 1 Vpp differential input, reconstructed from the residue and the DAC code | ≤ -60 dBc | -86.392 | -88.033 | -84.354 | -86.565 | -86.591 | yes |
| supply current at 1.2 V | ≤ 2 mA | 1.9021 | 1.88829 | 1.92014 | 1.89314 | 1.91118 | yes |
| output common mode 10 clock cycles after power-up, against VCM | ≥ -20 and ≤ 20 mV | 18.6742 | 11.8496 | 23.792 | 23.1536 | 13.8095 | no |
| core area | ≤ 40000 um2 |  |  |  |  |  | not measured |
<!-- spec table end -->

The area is read by lvs, not by the spec check whose values the table takes, so the table leaves it as not measured. The same whole `signoff run` at 88feca5 read 52,074 µm² against 40,000 µm², and the start-up and area rows stand in `signoff/pending` with their figures. The run is of the feedback switch of 4.5 µm (mdac at schematic level, Feedback switch sweep) with boosting capacitors of 0.6 pF (mdac at schematic level, Mid-supply switches). With capacitors of 0.3 pF the slowest case took 7.08 ns at tt, 7.18 ns at ss_hot, 7.04 ns at ff_cold, 7.27 ns at sf and 6.89 ns at fs (`signoff run` at 5069c43), so the larger capacitors settle faster at every corner.

## Crossings

The five corners of the specification leave out four crossings of its operating range (mdac at schematic level, Crossings). `make crossings-extracted` runs every testbench of the specification at them on `build/merged/mdac.spice`, the netlist that the sign-off simulates, and judges each figure against its row of the locked limits, as `make crossings` does on the schematic. The testbenches reach the OTA's CMFB and VBL nodes by the names that the extraction gives them (`x1.xota_cmfb` for `x1.xota.cmfb`), and a probed net that the netlist lacks stops the study before its first run. The study stays outside CI, because it adds four corners to the spec check's five.

<!-- crossings start -->
Written by `python3 -m jinsettle.crossings --extracted build/merged/mdac.spice --doc doc/mdac_layout.md` at commit 88feca5, on the extracted block (`build/merged/mdac.spice`), nominal without mismatch, with the decks of `benches/` with no `[spice] options`.

| Crossing | Conditions (process, VDD, temperature, passives) | Row | Figures (all cases) | Worst | Limit | Met |
|---|---|---|---|---|---|---|
| ss_cold | ss, 1.14 V, -40 °C, res and cap wcs | settling | dacfall 6.595 ns; dacrise 7.1292 ns; p2rise 6.2745 ns; p2fall 6.3818 ns | 7.1292 ns (dacrise) | ≤ 8 ns | yes |
| ss_cold | ss, 1.14 V, -40 °C, res and cap wcs | gain_error | -0.035063 % | -0.035063 % | ≥ -0.4 and ≤ 0.4 % | yes |
| ss_cold | ss, 1.14 V, -40 °C, res and cap wcs | hd3 | -82.833 dBc | -82.833 dBc | ≤ -60 dBc | yes |
| ss_cold | ss, 1.14 V, -40 °C, res and cap wcs | hd3_full_scale | -78.829 dBc | -78.829 dBc | ≤ -60 dBc | yes |
| ss_cold | ss, 1.2 V, -40 °C, res and cap wcs | supply_current | 1.7787 mA | 1.7787 mA | ≤ 2 mA | yes |
| ss_cold | ss, 1.14 V, -40 °C, res and cap wcs | startup | from_vdd 1.3647 mV; from_ground 8.3456 mV | 8.3456 mV (from_ground) | ≥ -20 and ≤ 20 mV | yes |
| ff_hot | ff, 1.14 V, 85 °C, res and cap wcs | settling | dacfall 6.8038 ns; dacrise 7.0411 ns; p2rise 5.6757 ns; p2fall 6.0952 ns | 7.0411 ns (dacrise) | ≤ 8 ns | yes |
| ff_hot | ff, 1.14 V, 85 °C, res and cap wcs | gain_error | -0.059119 % | -0.059119 % | ≥ -0.4 and ≤ 0.4 % | yes |
| ff_hot | ff, 1.14 V, 85 °C, res and cap wcs | hd3 | -89.24 dBc | -89.24 dBc | ≤ -60 dBc | yes |
| ff_hot | ff, 1.14 V, 85 °C, res and cap wcs | hd3_full_scale | -93.212 dBc | -93.212 dBc | ≤ -60 dBc | yes |
| ff_hot | ff, 1.2 V, 85 °C, res and cap wcs | supply_current | 2.0507 mA | 2.0507 mA | ≤ 2 mA | no |
| ff_hot | ff, 1.14 V, 85 °C, res and cap wcs | startup | from_vdd 3.7022 mV; from_ground 11.364 mV | 11.364 mV (from_ground) | ≥ -20 and ≤ 20 mV | yes |
| ss_hot_bcs | ss, 1.14 V, 85 °C, res and cap bcs | settling | dacfall 6.9932 ns; dacrise 7.165 ns; p2rise 7.5545 ns; p2fall 7.7171 ns | 7.7171 ns (p2fall) | ≤ 8 ns | yes |
| ss_hot_bcs | ss, 1.14 V, 85 °C, res and cap bcs | gain_error | -0.053281 % | -0.053281 % | ≥ -0.4 and ≤ 0.4 % | yes |
| ss_hot_bcs | ss, 1.14 V, 85 °C, res and cap bcs | hd3 | -112.99 dBc | -112.99 dBc | ≤ -60 dBc | yes |
| ss_hot_bcs | ss, 1.14 V, 85 °C, res and cap bcs | hd3_full_scale | -97.227 dBc | -97.227 dBc | ≤ -60 dBc | yes |
| ss_hot_bcs | ss, 1.2 V, 85 °C, res and cap bcs | supply_current | 1.8821 mA | 1.8821 mA | ≤ 2 mA | yes |
| ss_hot_bcs | ss, 1.14 V, 85 °C, res and cap bcs | startup | from_vdd 0.7601 mV; from_ground 9.1265 mV | 9.1265 mV (from_ground) | ≥ -20 and ≤ 20 mV | yes |
| ff_cold_wcs | ff, 1.26 V, -40 °C, res and cap wcs | settling | dacfall 6.1625 ns; dacrise 6.3722 ns; p2rise 5.5856 ns; p2fall 5.84 ns | 6.3722 ns (dacrise) | ≤ 8 ns | yes |
| ff_cold_wcs | ff, 1.26 V, -40 °C, res and cap wcs | gain_error | -0.020599 % | -0.020599 % | ≥ -0.4 and ≤ 0.4 % | yes |
| ff_cold_wcs | ff, 1.26 V, -40 °C, res and cap wcs | hd3 | -103.13 dBc | -103.13 dBc | ≤ -60 dBc | yes |
| ff_cold_wcs | ff, 1.26 V, -40 °C, res and cap wcs | hd3_full_scale | -85.931 dBc | -85.931 dBc | ≤ -60 dBc | yes |
| ff_cold_wcs | ff, 1.2 V, -40 °C, res and cap wcs | supply_current | 1.926 mA | 1.926 mA | ≤ 2 mA | yes |
| ff_cold_wcs | ff, 1.26 V, -40 °C, res and cap wcs | startup | from_vdd 17.661 mV; from_ground 24.464 mV | 24.464 mV (from_ground) | ≥ -20 and ≤ 20 mV | no |
<!-- crossings end -->

On the extracted block the settling row holds at every crossing, at 7.72 ns at worst (the P1 to P2 step to −0.5 V at ss with bcs passives). Two rows miss there, where every row holds on the schematic: the supply row at ff_hot with VDD at 1.2 V (2.0507 mA) and the start-up row at ff_cold with wcs passives (24.46 mV), as at the locked ff_cold corner. These figures are from the table's run, `make crossings-extracted` at 88feca5. Each stands in `signoff/pending` as a `jinsettle:miss:` row. The feedback switches' boosting capacitors are sized for the wiring that the layout adds to their gates (mdac at schematic level, Mid-supply switches).

## Faults on the laid-out block

<!-- faults start -->
Three planted faults act on the laid-out block, each a patch in `tests/faults/` that the sign-off applies to a copy:

| Fault | Patch | Caught by |
|---|---|---|
| `input_pair_narrowed` | the input pair of `mdac_ota` from 14 instances of 10 µm to two of 4 µm, rebuilt, extracted and merged by `make` | the settling row on the extracted block |
| `shorted_feedback_plate`, `shorted_feedback_plate_in_block` | the array generator joins CFP's top and bottom plates | lvs of `mdac_caps`, and lvs of `mdac` |
| `cut_cmim_spacing`, `cut_cmim_spacing_in_block` | the array generator moves two units closer than 0.6 µm | drc of `mdac_caps` (MIM.b), and drc of `mdac` |

In the whole `signoff run` at 87dca6f both block faults were caught (lvs of `mdac`: 21 cap_cmim in the layout against 22 in the schematic; drc of `mdac`: MIM.b). The narrowed pair first planted there, three instances of 2 µm, could not be built: `layout/ota.py` shorts INP and INN with three single-finger instances, and draws four instances of two fingers unlike its schematic, which `signoff extract` refuses. Fourteen instances of 4 µm settle in 7.35 ns at ss_hot on the extracted block, no slower than the design's 7.37 ns, against 7.25 ns on the schematic, so at that width the pair does not set the extracted block's settling time. Two instances of 4 µm settle in 21.0 ns at ss_hot on the extracted block, and that is the planted fault. Each of these figures comes from a one-off `signoff sim` of the step testbench at ss_hot in a patched copy of b498c82.
<!-- faults end -->

## Run time

The table gives the time of each run of the spec check in one `signoff run signoff/mdac.toml --only spec` on two cores (taskset -c 2,3) at f71b123, while a `.ci/run` ran on two other cores and the RC run on four. The runs of the mismatch samples spread from 32 s to 111 s with that load. The same testbenches on the schematic took 2,680 s in all (mdac at schematic level, Run time), so the extracted block costs 1.8 times the schematic.

<!-- cpu table start -->
Written by `python3 -m jinsettle.cputime --cores 2 --doc doc/mdac_layout.md --extracted` from the run folders of `signoff run signoff/mdac.toml` at commit f71b123 on 2 cores, on the extracted block. The runs add up to 4715 s against 2400 s of wall time of the spec check times 2 cores (-1.8 %).

| Testbench | Runs | Time per run (s) | Time in all (s) |
|---|---|---|---|
| gain, mismatch samples | 40 | 32 to 111 | 1807 |
| hd3fs, corners | 5 | 209 to 265 | 1128 |
| step, corners | 5 | 146 to 181 | 806 |
| hd3, corners | 5 | 67 to 124 | 422 |
| startup, corners | 5 | 54 to 85 | 326 |
| gain, corners | 5 | 30 to 35 | 160 |
| supply, corners | 5 | 13 to 14 | 67 |
| all | 70 | | 4715 (78.6 min) |
<!-- cpu table end -->

## RC extraction

`make signoff-rc` runs `signoff/mdac_rc.toml`, which includes the same locked limits and testbenches and extracts `mdac` with wire resistance. It runs outside CI.

<!-- rc start -->
`make signoff-rc` ran at 62829d8, whose block, testbenches and limits are those of this document's tables, on four cores (taskset -c 4-7), beside other runs on the other four. drc, lvs and pex passed, and Magic's RC netlist of `mdac` held 4,788 resistors and 12,079 capacitors, with every finger a device of its own. The spec check started the step testbench at tt, ss_hot, ff_cold and sf. After 56 min none of the four had finished: three were in their transient and sf was still looking for its operating point through gmin stepping. The run was stopped there, so no row has an RC figure. The capacitance-extracted block takes 146 s to 181 s per corner for the same testbench, so the RC netlist costs more than 18 times as much, above the 8 to 16 times of the plan. At that cost the 70 runs of the spec check need more than 17 hours on four cores, and `jinsettle:rc:every_row` stays in `signoff/pending`.
<!-- rc end -->
