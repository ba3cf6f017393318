mdac_ota open-loop AC into 1.1 pF per side
* The switched-capacitor CMFB node has no DC path, so an ideal loop in the
* testbench drives it for the operating point and the AC run. A 1 GH servo
* closes the differential loop at DC only. P2 is held high, so the CMFB
* capacitors load the outputs as in the amplification phase. With probes = 0
* the device probes are skipped, because an extracted netlist renames the
* devices.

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
.csparam probes={probes}
bcm xdut.cmfb 0 v = v(xdut.vbl) + 10*((v(outp)+v(outn))/2 - v(vcm))

* differential servo, open above 1 Hz
esense sense 0 outp outn 1
lservo sense servo 1g
cservo servo 0 1
vac ac 0 dc 0 ac 1
binp inp 0 v = v(vcmi) + v(ac)/2 - v(servo)/2
binn inn 0 v = v(vcmi) - v(ac)/2 + v(servo)/2

.control
op
let idd = vdd#branch
echo idd = $&idd

* print drain-source and saturation voltages
if probes > 0
foreach dev mb1 mb2 mb7 mb11 m3a1 m3a2 m3b1 m3b2 m4a m4b m7a m7b m9a m9b m12 m13a m13b
  let vds = @n.xdut.x{$dev}.nsg13_lv_nmos[vds]
  let vdsat = @n.xdut.x{$dev}.nsg13_lv_nmos[vdss]
  echo vds_$dev = $&vds
  echo vdsat_$dev = $&vdsat
end
foreach dev mb3 mb9 mb10 m0 m1a m1b m5a m5b m6a m6b m8a m8b m10 m11 m14a m14b
  let vds = @n.xdut.x{$dev}.nsg13_lv_pmos[vds]
  let vdsat = @n.xdut.x{$dev}.nsg13_lv_pmos[vdss]
  echo vds_$dev = $&vds
  echo vdsat_$dev = $&vdsat
end

* operating point of the two-stage settling model, A side
let gm1 = @n.xdut.xm1a.nsg13_lv_pmos[gm]
let gm2 = @n.xdut.xm7a.nsg13_lv_nmos[gm]
let gds7 = @n.xdut.xm7a.nsg13_lv_nmos[gds]
let cjd7 = @n.xdut.xm7a.nsg13_lv_nmos[cjd]
let gds8 = @n.xdut.xm8a.nsg13_lv_pmos[gds]
let cjd8 = @n.xdut.xm8a.nsg13_lv_pmos[cjd]
let gm4 = @n.xdut.xm4a.nsg13_lv_nmos[gm]
let gmb4 = @n.xdut.xm4a.nsg13_lv_nmos[gmb]
let gds4 = @n.xdut.xm4a.nsg13_lv_nmos[gds]
let gm5 = @n.xdut.xm5a.nsg13_lv_pmos[gm]
let gmb5 = @n.xdut.xm5a.nsg13_lv_pmos[gmb]
let gds5 = @n.xdut.xm5a.nsg13_lv_pmos[gds]
let cc = @c.xdut.xcca.c1[capacitance]
let csense = @c.xdut.xcsa.c1[capacitance]
let crefresh = @c.xdut.xcra.c1[capacitance]
echo gm1 = $&gm1
echo gm2 = $&gm2
echo gds7 = $&gds7
echo cjd7 = $&cjd7
echo gds8 = $&gds8
echo cjd8 = $&cjd8
echo gm4 = $&gm4
echo gmb4 = $&gmb4
echo gds4 = $&gds4
echo gm5 = $&gm5
echo gmb5 = $&gmb5
echo gds5 = $&gds5
echo cc = $&cc
echo csense = $&csense
echo crefresh = $&crefresh
end

ac dec 50 1k 10g
let gain = v(outp) - v(outn)
wrdata ota_ac.dat gain
let input = i(binp)
wrdata ota_input.dat input
.endc
.end
