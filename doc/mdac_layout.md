# mdac layout

`layout/mdac.py` draws the whole MDAC into `build/gds/mdac.gds` (`make build/gds/mdac.gds`). It renders the schematic netlist from `design/mdac.toml` with the same template as `build/cells/mdac.spice`, flattens every switch, boosting circuit, buffer and gate into its transistors, and places and routes them around `mdac_ota` and `mdac_caps`, which it draws with their own generators and places as cells, without their labels. Every transistor is a kit PCell, and no kit cell's GDS is copied. The sign-off judges the block clean in the kit's DRC and LVS and simulates every row on its extraction.

## Floor plan

<!-- floor plan start -->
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

Each summing node runs on TopMetal1 straight down from the array's bottom edge into the OTA's upper corner, which holds no other metal, and then across to the OTA's input, where a via stack takes it down to the input's Metal2 track. Its top switch, which resets it to VCMI in P1, sits in the same corner, outside the summing line, with its clock P1ED and VCMI coming in on Metal2 from the side spines. No output, reference or clock crosses a summing node. Inside the OTA the horizontal part passes over the OTA's ground and supply spines and its left or right Metal3 spines, and in the gap under the array it passes over IBIAS, which is a quiet net.

<!-- parasitics start -->
<!-- parasitics end -->

## Guard rings

Every transistor lies in a closed guard ring: ptap round NMOS, ntap in NWell round PMOS, and the boosting circuits' islands as above. `make layoutcheck` checks every ring of the block and the array as placed in it. A transistor in an island counts for the island's ring, not for the substrate ring round it. The array's units are told from the block's other MIM caps as the most common size.

<!-- layoutcheck start -->
<!-- layoutcheck end -->

## Extracted block

The sign-off simulates the project's own netlist of the block, `build/merged/mdac.spice`. `jinsettle merge` makes it from Magic's netlist as for the OTA (OTA document, Merged netlist): it joins parallel fingers into one device each. For the whole MDAC it also moves every coupling capacitor under 0.1 fF to VSS at both of its nets, one capacitor per net, which keeps each net's total capacitance. The couplings of the summing nodes all stay.

<!-- extracted start -->
<!-- extracted end -->

## Results

`signoff run signoff/mdac.toml` judges each row on the extracted block at the five corners of the specification. The table gives the worst value of each row at each corner, and for the mismatch row the mean minus and plus three sigma of 40 samples at tt.

<!-- spec table start -->
<!-- spec table end -->

## Faults on the laid-out block

<!-- faults start -->
<!-- faults end -->

## Run time

<!-- cpu table start -->
<!-- cpu table end -->

## RC extraction

`make signoff-rc` runs `signoff/mdac_rc.toml`, which includes the same locked limits and testbenches and extracts `mdac` with wire resistance. It runs outside CI.

<!-- rc start -->
<!-- rc end -->
