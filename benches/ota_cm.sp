mdac_ota common-mode step from a rail
* The outputs are held at a rail until 40 ns, then released with the clock
* running. Capacitive feedback gives beta = 0.23, the summing nodes are reset
* to VCMI and the outputs shorted in P1, as in the MDAC.

vdd vdd 0 {vdd}
vcm vcm 0 0.6
vcmi vcmi 0 0.4
ib vdd ibias 20u
vp1 p1 0 pulse(0 {vdd} 0 50p 50p 9.7n 20n)
vp2 p2 0 pulse(0 {vdd} 10n 50p 50p 9.7n 20n)
xdut inp inn outp outn vcm ibias p1 p2 vdd 0 mdac_ota
cl1 outp 0 0.5p
cl2 outn 0 0.5p

* feedback and sampling capacitors
cf1 outp inn 0.4p
cf2 outn inp 0.4p
cs1 inn vcmi 1.35p
cs2 inp vcmi 1.35p

* P1 reset
.model reset sw vt={vdd/2} vh=0 ron=50 roff=1e12
sr1 inn vcmi p1 0 reset
sr2 inp vcmi p1 0 reset
sr3 outp outn p1 0 reset

* outputs forced to the rail until release
vhold hold 0 pwl(0 {vdd} 40n {vdd} 40.05n 0)
vrail rail 0 {rail*vdd}
sh1 outp rail hold 0 reset
sh2 outn rail hold 0 reset

.control
tran 50p 260n
let cm = (v(outp) + v(outn))/2
let stage1 = (v(xdut.x1a) + v(xdut.x1b))/2
wrdata ota_cm.dat cm stage1
.endc
.end
