* Ideal gain-4 MDAC for testing the testbenches, not a cell of the block.
* In P2 the differential output is gain * (INP - INN) + cubic * (INP - INN)^3
* - 0.5 V * D, with D the count of asserted UP less that of DN, about
* VCM + cm; in P1 it rests at VCM + cm. IBIAS sinks 20 uA into VSS. The
* testbenches hold xota.cmfb to xota.vbl at the start, so both nodes exist.
.subckt mdac INP INN OUTP OUTN VREFP VREFN VCM VCMI IBIAS P1 P1E P2 UP0 UP1 UP2 DN0 DN1 DN2 VDD VSS
+ gain=4 cubic=0 cm=0
xota VSS mdac_ideal_ota
rbias IBIAS VSS 30k
bcode code VSS v = (v(UP0) + v(UP1) + v(UP2) - v(DN0) - v(DN1) - v(DN2)) / max(v(VDD), 0.1)
bdiff diff VSS v = (v(INP) - v(INN))
bout out VSS v = v(P2) / max(v(VDD), 0.1) * (gain * v(diff) + cubic * v(diff) * v(diff) * v(diff) - 0.5 * v(code))
boutp OUTP VSS v = v(VCM) + cm + v(out) / 2
boutn OUTN VSS v = v(VCM) + cm - v(out) / 2
.ends mdac

.subckt mdac_ideal_ota VSS
rcmfb cmfb VSS 1k
rvbl vbl VSS 1k
.ends mdac_ideal_ota
