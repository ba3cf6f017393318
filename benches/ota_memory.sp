mdac_ota residue memory across a P1 reset
* After 15 cycles for the common-mode loop to settle, one P2 leaves a -0.5 V
* differential residue, and the P2 after the next P1 should read zero. The
* deck prints the first-stage differential at the end of that P1 and the
* output error at the end of the following P2.

vdd vdd 0 {vdd}
vcm vcm 0 0.6
vcmi vcmi 0 0.4
ib vdd ibias 20u
vp1 p1 0 pulse(0 {vdd} 0 50p 50p 9.7n 20n)
vp2 p2 0 pulse(0 {vdd} 10n 50p 50p 9.7n 20n)
xdut inp inn outp outn vcm ibias p1 p2 vdd 0 mdac_ota
cl1 outp 0 0.5p
cl2 outn 0 0.5p

* feedback and sampling capacitors, beta = 0.23
cf1 outp inn 0.4p
cf2 outn inp 0.4p
cs1 inn dacn 1.35p
cs2 inp dacp 1.35p

* DAC step of 0.148 V differential in the P2 from 310 ns
vdacp dacp 0 pwl(0 0.4 310n 0.4 310.05n 0.326 319.9n 0.326 320n 0.4)
vdacn dacn 0 pwl(0 0.4 310n 0.4 310.05n 0.474 319.9n 0.474 320n 0.4)

* P1 reset
.model reset sw vt={vdd/2} vh=0 ron=50 roff=1e12
sr1 inn vcmi p1 0 reset
sr2 inp vcmi p1 0 reset
sr3 outp outn p1 0 reset

.control
tran 50p 345n
let out = v(outp) - v(outn)
let stage1 = v(xdut.x1a) - v(xdut.x1b)
meas tran residue find out at=319.7n
meas tran stage1_after_p1 find stage1 at=329.7n
meas tran memory find out at=339.7n
.endc
.end
