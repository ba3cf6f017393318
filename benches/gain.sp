mdac static gain from five DC inputs
* One MDAC runs warm conversions at mid-scale input and then samples five
* DC inputs from -0.125 V to +0.125 V differential at mid code, one in each
* of five conversions in normal clocking: P1 and P2 are each 9.75 ns wide,
* 0.25 ns apart in a 20 ns period, and P1E falls 0.2 ns before P1. The
* rising edges of samp mark 0.25 ns before each measured P2 ends. The deck
* writes the input, the residue and samp to gain.dat, and benches/post.py
* fits a least-squares line through the residues at those edges. The CMFB
* node is held at VBL for the first 2 ns. The warm conversions let the
* common-mode loop and the summing nodes reach their steady state, because
* at ss_hot the first conversions after the start read a smaller gain error
* than the circuit holds.

.param p1w=9.75n p2w=9.75n gap=0.25n warm=3
.param period={p1w+p2w+2*gap}

vdd vdd 0 {vdd}
vrefp vrefp 0 0.85
vrefn vrefn 0 0.35
vcm vcm 0 0.6
vcmi vcmi 0 0.4

* clock: P1 from 0, P2 from p1w + gap, edges of 50 ps between 50 % points
vp1 p1 0 pulse({vdd} 0 {p1w-25p} 50p 50p {period-p1w-50p} {period})
vp1e p1e 0 pulse({vdd} 0 {p1w-225p} 50p 50p {period-p1w+150p} {period})
vp2 p2 0 pulse(0 {vdd} {p1w+gap-25p} 50p 50p {p2w-50p} {period})
vsamp samp 0 pulse(0 1 {(warm+1)*period-gap-0.25n-5p} 10p 10p 1n {period} 5)

* common-mode start
vstart start 0 pwl(0 1 2n 1 2.05n 0)
.model hold sw vt=0.5 vh=0 ron=10 roff=1e12

* zero in the warm conversions, then the five inputs, each set in the 50 ps before its P1 begins
.param first={warm*period}
vdiff diff 0 pwl(0 0 {first-50p} 0 {first} -0.125 {first+period-50p} -0.125 {first+period} -0.0625
+ {first+2*period-50p} -0.0625 {first+2*period} 0 {first+3*period-50p} 0 {first+3*period} 0.0625
+ {first+4*period-50p} 0.0625 {first+4*period} 0.125)
binp inp 0 v = 0.6 + v(diff) / 2
binn inn 0 v = 0.6 - v(diff) / 2

ib vdd ibias 20u
x1 inp inn outp outn vrefp vrefn vcm vcmi ibias p1 p1e p2 0 0 0 0 0 0 vdd 0 mdac
c1p outp 0 0.5p
c1n outn 0 0.5p
s1 x1.xota.cmfb x1.xota.vbl start 0 hold

* end just after the last sample, before the input steps again
.csparam tstop={(warm+5)*period-gap}
.option reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 50p $&tstop 0 200p
let in = v(diff)
let out = v(outp) - v(outn)
let clock = v(samp)
wrdata gain.dat in out clock
.endc
.end
