mdac bootstrapped input switch, device voltages
* The boosting circuits of both sides drive their four input switches
* each from the MDAC's own clock buffers, which also drive the output
* short switch and its boosting circuit, as in the cell. The P input
* sits at 0.35 V or 0.85 V in turn, changing while P1 is low, and the N
* input at the other level.
* During P2 an ideal switch takes each plate to the level opposite its
* input, as a reference or the output may leave it, so each P1 edge meets
* the largest difference between input and plate. The deck writes the
* voltage of every node of the P side's circuit to boot.dat.

.param period=20n cycles=6 low=0.35 high=0.85 cu=400f
.param width={period/2-0.25n}

vdd vdd 0 {vdd}

* clock: P1 from 0, P2 from period / 2, edges of 50 ps between 50 % points
vp1 p1 0 pulse({vdd} 0 {width-25p} 50p 50p {period-width-50p} {period})
vp2 p2 0 pulse(0 {vdd} {period/2-25p} 50p 50p {width-50p} {period})
xb p1 p1b vdd 0 mdac_buf
xd p1b p1d vdd 0 mdac_buf_p1

* inputs: P high in odd cycles, changing 5 ns before P1 rises
vin in 0 pulse({low} {high} {period-5n} 1n 1n {period-1n} {2*period})
binn inn 0 v = {low + high} - v(in)
vcm vcm 0 0.6
xliftsh vcm gsh p1d p1b vdd 0 mdac_lift
xshort outp outn gsh 0 mdac_sw_short
rshortp outp 0 1meg
rshortn outn 0 1meg

* P side, whose nodes the deck writes
.model back sw vt={vdd/2} vh=0 ron=10 roff=1e12
xboot in g p1d p1b vdd 0 mdac_boot
x0 in pl0 g 0 mdac_sw_in
x1 in pl1 g 0 mdac_sw_in
x2 in pl2 g 0 mdac_sw_in
x3 in pl3 g 0 mdac_sw_in
c0 pl0 0 {cu}
c1 pl1 0 {cu}
c2 pl2 0 {cu}
c3 pl3 0 {cu}
s0 pl0 inn p2 0 back
s1 pl1 inn p2 0 back
s2 pl2 inn p2 0 back
s3 pl3 inn p2 0 back

* N side
xbootn inn gn p1d p1b vdd 0 mdac_boot
x0n inn pl0n gn 0 mdac_sw_in
x1n inn pl1n gn 0 mdac_sw_in
x2n inn pl2n gn 0 mdac_sw_in
x3n inn pl3n gn 0 mdac_sw_in
c0n pl0n 0 {cu}
c1n pl1n 0 {cu}
c2n pl2n 0 {cu}
c3n pl3n 0 {cu}
s0n pl0n in p2 0 back
s1n pl1n in p2 0 back
s2n pl2n in p2 0 back
s3n pl3n in p2 0 back

.csparam tstop={cycles*period}
.control
set wr_singlescale
set wr_vecnames
tran 5p $&tstop
wrdata boot.dat v(vdd) v(in) v(g) v(p1d) v(p1b) v(pl0) v(pl1) v(pl2) v(pl3) v(xboot.t) v(xboot.b) v(xboot.x) v(xboot.k) v(xboot.enl)
.endc
.end
