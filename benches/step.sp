mdac settling of a 1 V DAC step and of the P1 to P2 transitions
* Four copies of the MDAC share one clock. Warm normal conversions (P1 of
* 9.75 ns, P2 from 10 ns to 19.75 ns of each 20 ns period) leave each copy
* at the opposite of the residue it is stepped to next, then a normal P1 and
* one long P2 from t_p2 to the end. dacfall and dacrise sample a zero input
* with unit 0 on DN (+0.5 V) and on UP (-0.5 V). At t_dac, 15 ns into the
* long P2, the unit switches to the other reference, a 1 V step through r_s.
* p2rise and p2fall sample +-0.125 V at mid code, so the long P2 takes them
* from the P1 reset to +-0.5 V. Each case is judged against its output 30 ns
* after its edge. The deck writes the waveforms to step.dat and each case's
* edge, end and intended step to step_cases.dat, and benches/post.py prints
* settle_ns. The CMFB node of each copy is held at VBL for the first 2 ns,
* which starts the common-mode loop at its operating point.
* Four warm conversions are run because at ss_hot one more after the first
* three still shortens the settling figure by 0.029 ns.

.param period=20n warm=4 window=30n vin=0.125
.param width={period/2-0.25n}
.param t_p2={warm*period+period/2}
.param t_dac={t_p2+15n}

vdd vdd 0 {vdd}
vrefp vrefp 0 0.85
vrefn vrefn 0 0.35
vcm vcm 0 0.6
vcmi vcmi 0 0.4

* clock: normal phases until the last P1 ends, then P2 held high from t_p2
vp1run p1run 0 pulse({vdd} 0 {width-25p} 50p 50p {period-width-50p} {period})
vp1erun p1erun 0 pulse({vdd} 0 {width-225p} 50p 50p {period-width+150p} {period})
vp2run p2run 0 pulse(0 {vdd} {period/2-25p} 50p 50p {width-50p} {period})
vp2hold p2hold 0 pwl(0 0 {t_p2-25p} 0 {t_p2+25p} {vdd})
vlast last 0 pwl(0 1 {t_p2+5n} 1 {t_p2+5.05n} 0)
bp1 p1 0 v = v(p1run) * v(last)
bp1e p1e 0 v = v(p1erun) * v(last)
bp2 p2 0 v = max(v(p2run), v(p2hold))

* code of unit 0 in the DAC cases, exchanged at t_dac
vdn0 dn_then_up 0 pwl(0 {vdd} {t_dac-0.025n} {vdd} {t_dac+0.025n} 0)
vup0 up_then_dn 0 pwl(0 0 {t_dac-0.025n} 0 {t_dac+0.025n} {vdd})

* input of the transition cases, its sign swapped in the P2 before the last P1
vsign sign 0 pwl(0 -1 {t_p2-15n} -1 {t_p2-14.95n} 1)

* common-mode start
vstart start 0 pwl(0 1 2n 1 2.05n 0)
.model hold sw vt=0.5 vh=0 ron=10 roff=1e12

* dacfall: DN then UP on unit 0
vinp1 inp1 0 0.6
vinn1 inn1 0 0.6
ib1 vdd ibias1 20u
x1 inp1 inn1 outp1 outn1 vrefp vrefn vcm vcmi ibias1 p1 p1e p2 up_then_dn 0 0 dn_then_up 0 0 vdd 0 mdac
c1p outp1 0 0.5p
c1n outn1 0 0.5p
s1 x1.xota.cmfb x1.xota.vbl start 0 hold

* dacrise: UP then DN on unit 0
vinp2 inp2 0 0.6
vinn2 inn2 0 0.6
ib2 vdd ibias2 20u
x2 inp2 inn2 outp2 outn2 vrefp vrefn vcm vcmi ibias2 p1 p1e p2 dn_then_up 0 0 up_then_dn 0 0 vdd 0 mdac
c2p outp2 0 0.5p
c2n outn2 0 0.5p
s2 x2.xota.cmfb x2.xota.vbl start 0 hold

* p2rise: -0.125 V and then +0.125 V in, mid code
binp3 inp3 0 v = 0.6 + {vin/2} * v(sign)
binn3 inn3 0 v = 0.6 - {vin/2} * v(sign)
ib3 vdd ibias3 20u
x3 inp3 inn3 outp3 outn3 vrefp vrefn vcm vcmi ibias3 p1 p1e p2 0 0 0 0 0 0 vdd 0 mdac
c3p outp3 0 0.5p
c3n outn3 0 0.5p
s3 x3.xota.cmfb x3.xota.vbl start 0 hold

* p2fall: +0.125 V and then -0.125 V in, mid code
binp4 inp4 0 v = 0.6 - {vin/2} * v(sign)
binn4 inn4 0 v = 0.6 + {vin/2} * v(sign)
ib4 vdd ibias4 20u
x4 inp4 inn4 outp4 outn4 vrefp vrefn vcm vcmi ibias4 p1 p1e p2 0 0 0 0 0 0 vdd 0 mdac
c4p outp4 0 0.5p
c4n outn4 0 0.5p
s4 x4.xota.cmfb x4.xota.vbl start 0 hold

.csparam t_p2={t_p2} t_dac={t_dac} window={window} tstop={t_dac+window}
* The operating point of the four copies at ss_cold needs more than the
* 100 DC iterations that ngspice allows by default, and on the extracted
* block a shunt of 1 Tohm from every node to ground, where gmin and source
* stepping both fail. The shunt draws about 2 pA at most, from the
* boosted gates.
.option reltol=1e-4 itl1=500 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
tran 50p $&tstop 0 50p
let dacfall = v(outp1) - v(outn1)
let dacrise = v(outp2) - v(outn2)
let p2rise = v(outp3) - v(outn3)
let p2fall = v(outp4) - v(outn4)
wrdata step.dat dacfall dacrise p2rise p2fall
unset wr_singlescale
setplot new
compose edge values $&t_dac $&t_dac $&t_p2 $&t_p2
let end = edge + $&window
compose intended values (-1) 1 0.5 (-0.5)
wrdata step_cases.dat edge end intended
.endc
.end
