mdac boosting circuits of the feedback, VCM and output-short switches, device voltages
* One MDAC in normal clocking with the ideal 2.5-bit sub-ADC of
* benches/hd3fs.sp. The differential input steps once per period, while
* P2 is high, through +0.5 V, -0.5 V, +0.5 V, -0.0624 V, +0.0624 V,
* -0.5 V, 0 V and +0.5 V, so that the outputs and the plates swing across
* their whole range between unlike codes, and unit 0 passes in and out of
* mid code. The deck writes the voltage of every node of the P-side
* feedback circuit, of unit 0's VCM circuit and of the output-short
* circuit to boot_mdac.dat. The CMFB node is held at VBL for the first
* 2 ns.

.param period=20n cycles=9
.param width={period/2-0.25n}

vdd vdd 0 {vdd}
vrefp vrefp 0 0.85
vrefn vrefn 0 0.35
vcm vcm 0 0.6
vcmi vcmi 0 0.4

* clock: P1 from 0, P2 from period / 2, edges of 50 ps between 50 % points
vp1 p1 0 pulse({vdd} 0 {width-25p} 50p 50p {period-width-50p} {period})
vp1e p1e 0 pulse({vdd} 0 {width-225p} 50p 50p {period-width+150p} {period})
vp2 p2 0 pulse(0 {vdd} {period/2-25p} 50p 50p {width-50p} {period})

* common-mode start
vstart start 0 pwl(0 1 2n 1 2.05n 0)
.model hold sw vt=0.5 vh=0 ron=10 roff=1e12

* input, a new level 2 ns into each P2
vdiff diff 0 pwl(0 0.5 12n 0.5 12.1n -0.5 32n -0.5 32.1n 0.5 52n 0.5 52.1n -0.0624 72n -0.0624 72.1n 0.0624
+ 92n 0.0624 92.1n -0.5 112n -0.5 112.1n 0 132n 0 132.1n 0.5)
binp inp 0 v = 0.6 + v(diff) / 2
binn inn 0 v = 0.6 - v(diff) / 2

* ideal sub-ADC: track in P1, hold from its falling edge, code on UP and DN
.model track sw vt={vdd/2} vh=0 ron=1 roff=1e15
strack diff held p1 0 track
cheld held 0 1p
bcode code 0 v = max(-3, min(3, floor(8 * v(held) + 0.5)))
bup0 up0 0 v = {vdd} * u(v(code) - 0.5)
bup1 up1 0 v = {vdd} * u(v(code) - 1.5)
bup2 up2 0 v = {vdd} * u(v(code) - 2.5)
bdn0 dn0 0 v = {vdd} * u(-v(code) - 0.5)
bdn1 dn1 0 v = {vdd} * u(-v(code) - 1.5)
bdn2 dn2 0 v = {vdd} * u(-v(code) - 2.5)

ib vdd ibias 20u
x1 inp inn outp outn vrefp vrefn vcm vcmi ibias p1 p1e p2 up0 up1 up2 dn0 dn1 dn2 vdd 0 mdac
c1p outp 0 0.5p
c1n outn 0 0.5p
s1 x1.xota.cmfb x1.xota.vbl start 0 hold

.csparam tstop={cycles*period}
.option reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 5p $&tstop 0 20p
wrdata boot_mdac.dat v(vdd) v(vcm) v(outp) v(outn) v(x1.cfp) v(x1.cs0p) v(x1.cs0n) v(x1.p1d) v(x1.p1b) v(x1.p2d) v(x1.p2b) v(x1.cmd0) v(x1.cmb0) v(x1.gfbp) v(x1.gcm0) v(x1.gsh) v(x1.xliftfbp.t) v(x1.xliftfbp.b) v(x1.xliftfbp.x) v(x1.xliftfbp.k) v(x1.xliftfbp.enl) v(x1.xliftcm0.t) v(x1.xliftcm0.b) v(x1.xliftcm0.x) v(x1.xliftcm0.k) v(x1.xliftcm0.enl) v(x1.xliftsh.t) v(x1.xliftsh.b) v(x1.xliftsh.x) v(x1.xliftsh.k) v(x1.xliftsh.enl)
.endc
.end
