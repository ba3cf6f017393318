mdac_ota closed-loop step in the flip-around network
* The OTA drives a flip-around network of C_f = 0.4 pF and C_s = 1.35 pF
* (beta = 0.23) into 0.5 pF per side, with ideal reset switches. Fifteen normal cycles each leave the
* residue -sign * 0.5 V * scale. The P2 from 310 ns is held for 120 ns: its
* rising edge takes the output from the P1 reset to +sign * 0.5 V * scale,
* and at 370 ns the DAC steps it by 1 V * scale to the opposite residue.
* The testbench sets sign (+1 or -1) and scale (1, or 0.01 for the small
* copy). With probes = 1 the deck prints the least drain current of the
* cascodes and of M7 in the held P2, which an extracted netlist cannot give.

.param cf=0.4e-12 cs=1.35e-12 level={0.5*scale}
.param weight={cf/(2*cs)}

vdd vdd 0 {vdd}
vcm vcm 0 0.6
vcmi vcmi 0 0.4
ib vdd ibias 20u
xdut inp inn outp outn vcm ibias p1 p2 vdd 0 mdac_ota
cl1 outp 0 0.5p
cl2 outn 0 0.5p

* clock: 16 normal P1 phases, 15 normal P2 phases, then one long P2
vp1 p1 0 pulse(0 {vdd} 0 50p 50p 9.7n 20n 16)
vp2a p2 p2long pulse(0 {vdd} 10n 50p 50p 9.7n 20n 15)
vp2b p2long 0 pulse(0 {vdd} 310n 50p 50p 119.95n 1u 1)

* residue asked of each P2, switched at the DAC edge of 370 ns
vlevel target 0 pwl(0 {-sign*level} 305n {-sign*level} 305.05n {sign*level}
+ 369.975n {sign*level} 370.025n {-sign*level})

* DAC on the bottom plates of C_s, at VCMI in P1
bdacp dacp 0 v = v(vcmi) + {weight} * v(target) * v(p2) / {vdd}
bdacn dacn 0 v = v(vcmi) - {weight} * v(target) * v(p2) / {vdd}

* feedback and sampling capacitors
cf1 outp inn {cf}
cf2 outn inp {cf}
cs1 inn dacn {cs}
cs2 inp dacp {cs}

* P1 reset
.model reset sw vt={vdd/2} vh=0 ron=50 roff=1e12
sr1 inn vcmi p1 0 reset
sr2 inp vcmi p1 0 reset
sr3 outp outn p1 0 reset

.option reltol=1e-5
.csparam probes={probes}
.control
if probes > 0
  save all @n.xdut.xm4a.nsg13_lv_nmos[ids] @n.xdut.xm4b.nsg13_lv_nmos[ids]
  + @n.xdut.xm5a.nsg13_lv_pmos[ids] @n.xdut.xm5b.nsg13_lv_pmos[ids]
  + @n.xdut.xm7a.nsg13_lv_nmos[ids] @n.xdut.xm7b.nsg13_lv_nmos[ids]
end
tran 20p 430n 290n 20p
let out = v(outp) - v(outn)
wrdata ota_step.dat out

* print the least drain currents in the held P2, negative where one reverses
if probes > 0
  foreach dev m4a m4b m7a m7b
    meas tran least_$dev min @n.xdut.x{$dev}.nsg13_lv_nmos[ids] from=310n to=430n
  end
  foreach dev m5a m5b
    meas tran least_$dev min @n.xdut.x{$dev}.nsg13_lv_pmos[ids] from=310n to=430n
  end
end
.endc
.end
