mdac supply current in normal clocking
* The MDAC runs at mid code on a zero differential input in normal
* clocking (20 ns period, P1 and P2 each 9.75 ns, P1E 0.2 ns before P1).
* After three cycles the deck averages the current from VDD, which also
* feeds the 20 uA of IBIAS, over two periods. The CMFB node is held at VBL
* for the first 2 ns.

.param period=20n warm=3 periods=2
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

vinp inp 0 0.6
vinn inn 0 0.6
ib vdd ibias 20u
x1 inp inn outp outn vrefp vrefn vcm vcmi ibias p1 p1e p2 0 0 0 0 0 0 vdd 0 mdac
c1p outp 0 0.5p
c1n outn 0 0.5p
s1 x1.xota.cmfb x1.xota.vbl start 0 hold

.csparam tstart={warm*period} tstop={(warm+periods)*period}
.control
tran 20p $&tstop 0 100p
meas tran iavg avg i(vdd) from=$&tstart to=$&tstop
let idd_ma = -1000 * iavg
echo "idd_ma = $&idd_ma"
.endc
.end
