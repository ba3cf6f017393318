mdac HD3 of a full-scale 1 Vpp differential input
* A coherent sine of 1 Vpp differential at 13/32 of the 50 MHz clock is
* amplified in normal clocking, as in benches/hd3.sp. An ideal 2.5-bit
* sub-ADC in the testbench holds the input when P1 falls and sets UP and
* DN for the next P2: the code D is the input times 8, rounded and
* limited to -3 to 3, so the residue 4 V_in - D 0.5 V stays within
* +-0.5 V. The deck writes the residue, D and samp to hd3fs.dat and the
* tone bin and the sample count to hd3fs_tone.dat, and benches/post.py
* rebuilds the input as (V_out + D 0.5 V) / 4 at each sample and takes its
* FFT. The CMFB node is held at VBL for the first 2 ns.

.param period=20n count=32 bin=13 warm=2 vpp=1.0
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

* ideal sub-ADC: track in P1, hold from its falling edge, code on UP and DN
.model track sw vt={vdd/2} vh=0 ron=1 roff=1e15
bdiff diff 0 v = v(inp) - v(inn)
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

.csparam tstop={(warm+count)*period} bin={bin} count={count}
.option reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 20p $&tstop 0 100p
let out = v(outp) - v(outn)
let dac = v(code)
let clock = v(samp)
wrdata hd3fs.dat out dac clock
unset wr_singlescale
setplot new
compose tone values $&bin $&count
wrdata hd3fs_tone.dat tone
.endc
.end
