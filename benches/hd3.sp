mdac HD3 at 1 Vpp differential output
* A coherent sine of 0.25 Vpp differential at 5/13 of the 50 MHz clock
* is amplified at mid code in normal clocking: P1 and P2 are each 9.75 ns
* wide, 0.25 ns apart in a 20 ns period, and P1E falls 0.2 ns before P1.
* Two cycles start the loops, then the rising edges of samp take 13 samples
* 0.25 ns before each P2 ends. The second and third harmonics fold onto
* bins 3 and 2. The deck writes the residue and samp to hd3.dat and the
* tone bin and the sample count to hd3_tone.dat, and benches/post.py takes
* the FFT. The tone frequency comes from the clock period, so the samples
* stay coherent. The CMFB node is held at VBL for the first 2 ns. With one
* warm cycle the boosted OTA still moved the figure by 2 dB at ss_hot.

.param period=20n count=13 bin=5 warm=2 vpp=0.25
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
vsamp samp 0 pulse(0 1 {warm*period+period-0.5n-5p} 10p 10p 1n {period} {count})

* common-mode start
vstart start 0 pwl(0 1 2n 1 2.05n 0)
.model hold sw vt=0.5 vh=0 ron=10 roff=1e12

* input tone
vinp inp 0 sin(0.6 {vpp/4} {bin/(count*period)})
vinn inn 0 sin(0.6 {-vpp/4} {bin/(count*period)})

ib vdd ibias 20u
x1 inp inn outp outn vrefp vrefn vcm vcmi ibias p1 p1e p2 0 0 0 0 0 0 vdd 0 mdac
c1p outp 0 0.5p
c1n outn 0 0.5p
s1 x1.xota.cmfb x1.xota.vbl start 0 hold

.csparam tstop={(warm+count)*period} bin={bin} count={count}
.option reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 20p $&tstop 0 100p
let out = v(outp) - v(outn)
let clock = v(samp)
wrdata hd3.dat out clock
unset wr_singlescale
setplot new
compose tone values $&bin $&count
wrdata hd3_tone.dat tone
.endc
.end
