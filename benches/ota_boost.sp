mdac_ota cascode boosters, closed-loop step
* The circuit is that of benches/ota_ac.sp with the differential servo held
* at its operating point. jinsettle runs it on a copy of the netlist with a
* source in series with the gate of each booster, M13A and M13B, which steps
* by 1 mV at 20 ns. Each booster then moves its folding node, FA or FB, by
* about -1 mV, and the deck writes both nodes to ota_boost.dat.

vdd vdd 0 {vdd}
vcm vcm 0 0.6
vcmi vcmi 0 0.4
ib vdd ibias 20u
vp1 p1 0 0
vp2 p2 0 {vdd}
xdut inp inn outp outn vcm ibias p1 p2 vdd 0 mdac_ota
cl1 outp 0 1.1p
cl2 outn 0 1.1p

* ideal common-mode loop on the CMFB node
bcm xdut.cmfb 0 v = v(xdut.vbl) + 10*((v(outp)+v(outn))/2 - v(vcm))

* differential servo, too slow to move in the transient
esense sense 0 outp outn 1
lservo sense servo 1g
cservo servo 0 1
binp inp 0 v = v(vcmi) - v(servo)/2
binn inn 0 v = v(vcmi) + v(servo)/2

.control
tran 5p 40n
wrdata ota_boost.dat v(xdut.fa) v(xdut.fb)
.endc
.end
