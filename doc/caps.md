# mdac_caps

mdac_caps holds the unit capacitors of both sides of the MDAC. Each side has one unit for C_f and three for C_s, each of C_u = 400 fF (a cap_cmim of 16.28 µm by 16.28 µm, from `design/mdac.toml`). The top plates of a side are its summing node, and every unit keeps its own bottom plate, because each C_s unit has its own reference switches. The schematic is rendered from `jinsettle/templates/mdac_caps.spice.j2` and the layout is drawn by `layout/caps.py`, both from the sizing file.

| Port | Function |
|---|---|
| SUMP, SUMN | Summing nodes, the top plates of the P and N side (TopMetal1) |
| CFP, CFN | Bottom plate of C_f, to the output through the feedback switch (Metal4) |
| CS0P, CS1P, CS2P, CS0N, CS1N, CS2N | Bottom plates of the C_s units, to the input and reference switches (Metal4) |
| VSS | Both plates of every dummy unit (Metal5) |

## Placement

The eight active units sit in the middle three rows of a 6 by 5 grid at a pitch of 22.4 µm, inside a closed ring of dummy units. Four more dummies fill the core, so that each side's C_f and C_s share one centroid. Rows are listed from the top, and D is a dummy.

| | 0 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| 4 | D | D | D | D | D | D |
| 3 | D | CS1P | D | D | CS1N | D |
| 2 | D | CS2N | CFP | CFN | CS2P | D |
| 1 | D | CS0P | D | D | CS0N | D |
| 0 | D | D | D | D | D | D |

CFP lies at the mean of CS0P, CS1P and CS2P, and CFN at that of the N units. Neither a 2 by 4 nor a 3 by 3 core allows this with a one-unit C_f, so the core is 3 by 4 with four inner dummies. The N side is the mirror image of the P side about the vertical centre line.

## Routing

Each summing node runs on TopMetal1 in two channels that never cross the other's. SUMP runs in the channel left of the active columns and in the channel above the middle row, and SUMN in the channel right of the active columns and below the middle row. Both leave at the bottom edge, between two dummies of the ring. The channels are 6.02 µm wide, one micron more than TopMetal1's width and spacing need, because the extra micron keeps each summing node below 0.2 fF from the other side's C_f plate.

Every bottom plate drops through Via4 to a Metal4 strip under its own column and leaves at the top edge, so that the plates and the summing nodes leave the array on opposite sides. A Metal5 grid on VSS fills every gap between plates, 0.6 µm clear of them. It stands between each summing wire and the bottom plates of the other side, and over the Metal4 strips where they pass under a summing channel. Each dummy ties its top plate to its bottom plate through a TopVia1 just past the edge of its Metal5 plate, and Metal5 bridges join the dummies to VSS. Where a summing node leaves over the ring, the bridge is 1 µm wide.

## Parasitics at the summing nodes

The table gives the capacitance from each summing node to every net other than the bottom plates of its own C_f and C_s, from `make parasitics` at commit 3f2cb25 (`signoff extract` of mdac_caps, then `jinsettle parasitics`). The limit is 0.05 % of C_f, 0.200 fF.

| Net | SUMP (fF) | SUMN (fF) |
|---|---|---|
| VSS (dummies and shield grid) | 36.739 | 36.739 |
| The other summing node | 9.084 | 9.084 |
| Substrate | 3.492 | 3.479 |
| C_s plates of the other side | 0.352 | 0.363 |
| C_f plate of the other side | 0.136 | 0.149 |
| Total | 49.803 | 49.813 |

Both nodes exceed the limit by far, so the row `jinsettle:miss:caps_summing_parasitics` stands in `signoff/pending`. The capacitance to VSS, to the substrate and to the other summing node sits between two nodes that are both held at VCMI in P1 and at virtual ground in P2. It moves no charge into C_f, but it lowers the feedback factor by about 3.6 % ((36.7 + 3.5 + 2 × 9.1) fF against 1.6 pF), which slows the settling by as much. The part that adds gain error directly is the coupling to the other side's plates, and the coupling to the other side's C_f plate, which carries the other output in P2, stays below 0.2 fF on both nodes.

The routing that reaches four units spread over the array has 3.5 fF to the substrate alone, more than 17 times the limit, so the limit read as the whole of this capacitance is out of reach. Three other layouts were extracted on the way to this one, each with `signoff extract` and the same sums.

| Attempt | Change | To the other side's C_f plate, SUMP / SUMN (fF) | Total, SUMN (fF) | Area (µm²) |
|---|---|---|---|---|
| 1 | Channels of 5.02 µm, no shield | 0.362 / 0.486 | 32.71 | 13,588 |
| 2 | Metal5 shield grid on VSS | 0.200 / 0.214 | 48.60 | 13,588 |
| 3 | Channels 1 µm wider (this layout) | 0.136 / 0.149 | 49.81 | 14,651 |
| 4 | Channels 2 µm wider, not kept | 0.097 / 0.107 | 51.23 | not measured |

Attempts 1, 2 and 4 are from one-off runs on the working tree before commit e4a216f and were not kept.

Besides the devices, the netlist holds 1.50 fF to 1.67 fF between each summing node and each of its own bottom plates. These add to C_f and C_s alike, and the ratio C_s / C_f moves by 0.004 % on the P side and 0.002 % on the N side.

## Checks

`signoff run` takes mdac_caps through DRC and LVS. Its LVS drops a dummy whose plates are shorted, and it passed a draft of this layout in which six dummies floated off VSS. `jinsettle layoutcheck` reads the GDS and checks that every active unit has a unit at the array pitch on all four sides, that the edge of the grid is a closed ring of dummies, and that every dummy has both plates on VSS. With `--rings` it checks that each tap diffusion of mdac_ota is a closed rectangular loop with contacts within 1 µm of every point of its centre line, ptap round NMOS outside NWell and ntap round PMOS inside it. `make layoutcheck` runs both checks on the built layouts, and `tests/test_layoutcheck.py` holds the cases that must fail.

Two planted faults guard the array. `tests/faults/shorted_feedback_plate.patch` joins the plates of CFP in the generator and must fail LVS, and `tests/faults/cut_cmim_spacing.patch` moves one dummy to 0.5 µm from its neighbour's MIM and must fail DRC (MIM.b).
