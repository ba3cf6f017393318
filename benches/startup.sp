mdac output common mode after power-up
* VDD ramps from 0 in 100 ns while the clock runs (20 ns period, P1 and
* P2 each 9.75 ns, P1E 0.2 ns before P1), its phases scaled with the
* supply. One copy starts with its outputs held at VDD and the other with
* them held at ground until the ramp ends. The deck prints cm_error_mv,
* the output common mode against VCM at the end of P2 in the tenth cycle,
* for each copy.

.param period=20n ramp=100n cycles=10
.param width={period/2-0.25n}

vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vrefp vrefp 0 0.85
vrefn vrefn 0 0.35
vcm vcm 0 0.6
vcmi vcmi 0 0.4

* clock at full swing, then scaled with the supply
vp1 p1full 0 pulse({vdd} 0 {width-25p} 50p 50p {period-width-50p} {period})
vp1e p1efull 0 pulse({vdd} 0 {width-225p} 50p 50p {period-width+150p} {period})
vp2 p2full 0 pulse(0 {vdd} {period/2-25p} 50p 50p {width-50p} {period})
bp1 p1 0 v = v(p1full) * v(vdd) / {vdd}
bp1e p1e 0 v = v(p1efull) * v(vdd) / {vdd}
bp2 p2 0 v = v(p2full) * v(vdd) / {vdd}

* outputs held at a rail until the ramp ends
vforce force 0 pwl(0 1 {ramp} 1 {ramp+50p} 0)
.model hold sw vt=0.5 vh=0 ron=10 roff=1e12

vinp inp 0 0.6
vinn inn 0 0.6
ib1 vdd ibias1 20u
ib2 vdd ibias2 20u
x1 inp inn outp1 outn1 vrefp vrefn vcm vcmi ibias1 p1 p1e p2 0 0 0 0 0 0 vdd 0 mdac
x2 inp inn outp2 outn2 vrefp vrefn vcm vcmi ibias2 p1 p1e p2 0 0 0 0 0 0 vdd 0 mdac
c1p outp1 0 0.5p
c1n outn1 0 0.5p
c2p outp2 0 0.5p
c2n outn2 0 0.5p
s1p outp1 vdd force 0 hold
s1n outn1 vdd force 0 hold
s2p outp2 0 force 0 hold
s2n outn2 0 force 0 hold

.csparam tend={cycles*period-0.5n}
.control
tran 20p $&tend 0 100p
foreach copy 1 2
  meas tran cm_$copy find v(outp$copy) at=$&tend
  meas tran cmn_$copy find v(outn$copy) at=$&tend
  let cm_error_mv = 1000 * ((cm_$copy + cmn_$copy) / 2 - 0.6)
  echo "cm_error_mv = $&cm_error_mv"
end
.endc
.end
