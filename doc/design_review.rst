Design review findings
======================

The design review of the MDAC plan, made before any transistor-level circuit existed, left eleven findings (R1 to R11). A second reading of the plan added three cases (S1 to S3). R12 was found by simulation of the built OTA. Its fix changed the OTA's compensation, and a review of the changed section alone, by a reviewer given only the specification and that section, left seven findings (C1 to C7). C8 is a question that the reviewer raised and did not compute. R13 was found by timing the simulations of the extracted OTA and of a CI run. R14, R16 and R17 were found at the third review by rerunning the sign-off's own testbenches of the MDAC schematic, and R15 of that review is not in this table yet. R18 and R20 were found at the fourth review by running the sign-off's testbenches at the crossings of the operating range that the five corners leave out, R19 by a probe of the feedback switch's width on the step testbench, and R21 by timing the OTA's closed-loop step on its extracted netlist. H1 is the miss of the full-scale HD3 row that the switch choice repairs. The fix of R14 changed the OTA's first-stage common-mode loop and added gain boosting, and a review of the changed section alone, by a reviewer given only the specification and that section, left eight findings (G1 to G8). That reviewer saw C_c at 0.42 pF and the boosters' loads at about 16 µA, which are 0.44 pF and about 22 µA since commit ca614cc. The reviewer saw C_c at 0.39 pF, and the one-off runs cited in rows C3, C6 and C8 are of that design at commit 8f080cc. C_c is 0.395 pF since, because 0.39 pF gave 59.7° of phase margin after extraction. The table gives each finding's failing case, its severity, the fix, and the testbench, test or run that covers it. Where that part is not built yet, the row names it and says so, and the matching row of ``signoff/pending`` stays open until it is.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 1 V differential step from the P1 reset must end at 1.10 V and 0.10 V, outside the output range, and never enters the 1 mV band at ss_hot.
     - high
     - The step testbench makes its 1 V step inside one long P2 (a DAC step through r_s) and judges the P1 to P2 transitions to ±0.5 V against the same band.
     - ``benches/step.sp`` at the five corners on the schematic: a DAC step of one unit from DN to UP and back inside one P2, and the P1 to P2 transitions to ±0.5 V, each judged against ±1 mV of its output 30 ns after its edge, after four warm conversions. The slowest case takes 5.11 ns at ss_hot against 8 ns (mdac at schematic level, Results, ``signoff run`` on the netlists of commit a1c5b43), and 6.35 ns before the mid-supply switches were boosted (commit 2fa7107). The extracted MDAC waits for its layout (``mdac:spec:settling``).
   * - R2
     - A CMFB that steers the first stage's folding sources from the output sense has two inversions, so it latches the outputs to a rail.
     - high
     - The switched-capacitor CMFB drives the gates of the output loads M8 (one inversion). The first stage holds its own common mode through its folding sources M3, whose gates were first driven from X1A and X1B in split halves and now come from a common-mode sense of X1 through a mirror (R14).
     - The common-mode step of the OTA characterisation (``benches/ota_cm.sp``), released once from each rail at the six schematic corners, settles in every case (mdac_ota, Results). ``benches/startup.sp`` ramps VDD with the outputs held at each rail, and the output common mode lies within 14.8 mV of VCM at the end of the tenth P2 at every corner on the schematic (``signoff run`` on the netlists of commit a1c5b43), and within 15.5 mV at the four crossings (``jinsettle crossings`` at commit 58cbc6b). The start-up row held once the CMFB refresh capacitors grew to 150 fF (mdac_ota, Refresh capacitors), and again once the OTA's output loads were centred after the repair of R14.
   * - R3
     - A folded cascode reaches about 44 dB at 1.2 V, so 76 dB of OTA gain is out of reach and the Monte Carlo row lands at 0.305 %.
     - high
     - The gain budget is 70 dB at tt and 64 dB at every corner, C_u is 400 fF, and the NMOS cascodes get gain boosting where the schematic's mean plus 3 sigma exceeds 0.25 %.
     - The DC gain of the OTA characterisation at six corners (mdac_ota, Results). The capacitor array mdac_caps uses 400 fF units in a common-centroid pattern inside a ring of dummies (mdac_caps, Placement). Its extracted summing nodes have 0.136 fF (SUMP) and 0.149 fF (SUMN) to the other side's C_f plate, under the 0.2 fF line, and 0.35 fF to the other side's C_s plates, but 49.8 fF in all to nets other than their own plates, which stands as ``jinsettle:miss:caps_summing_parasitics`` (``make parasitics`` at commit 3f2cb25, mdac_caps, Parasitics at the summing nodes). The kit's cap_cmim mismatch, 1 % over the square root of the area in µm², gives by hand 3 sigma of 0.11 % on the differential gain. The NMOS cascodes are boosted since the repair of R14, and the OTA's DC gain is 81.3 dB to 89.4 dB at six corners (mdac_ota, Results, commit ca614cc). The Monte Carlo row of ``benches/gain.sp`` on the schematic reads −0.126 % to +0.076 % at tt, mean −0.025 % and sigma 0.034 % (``signoff run`` on the netlists of commit a1c5b43). Before the repair it missed at −0.476 % (``signoff run`` at commit 39d3387).
   * - R4
     - r_f_opt is not the settling optimum at the MDAC's own load ratio, and the plan's m r_s term was three times too large for one switch per unit.
     - medium
     - The model uses the lumped r_s = r_s,unit / m, reports the cancellation condition, and finds the settling-optimal r_f of its own sweep. The optimiser holds the feedback switch within ±20 % of it.
     - ``jinsettle.model`` takes r_s as the lumped r_s,unit / m and reports the cancellation condition beside r_f_opt. On the documented set, which meets the condition, the ideal netlist's optimum lies 4.8 % from r_f_opt (Settling model, Acceptance on the ideal netlist, ``jinsettle model`` at commit a8a4d89). ``make switches`` reports, at each of the six schematic corners, how far the feedback switch strays from the reference's r_f_opt and from the settling-optimal r_f of the model with C_pi and r_L across the output range, and what the model predicts for settling there. From the model's optimum it strays by −70 % to −76 % at 0.35 V at four corners, and by +109 % at ss_hot and +909 % at ss_cold at 0.6 V, where the model puts settling at 28.5 ns (mdac at schematic level, Switches, commit bb89693). A one-off run of the step testbench at ss_cold missed there (R18). The feedback switch is now a bootstrapped NMOS that lies 75 % to 83 % below the model's optimum at every corner, and the step testbench settles at ss_cold in 4.71 ns (mdac at schematic level, Switches and Crossings, ``jinsettle switches`` at commit 864b14a). The two-stage extension of the model and the transistor-level sweep of the feedback switch are in R19.
   * - R5
     - The slew-limited form reads 17 % short at m = 1, because the output first moves the wrong way through C_f.
     - medium
     - The pass mark stays at 10 %, and m = 1 is a listed miss with its figure unless the model gains a feedthrough term.
     - ``tests/test_model_acceptance.py`` holds the slew-limited form to the ideal netlist with the limiter at ±1 mA, a 1 V output step, (m + 1) C_o = 4 pF and a 0.1 % band. It reads -4.3 % at m = 3 and -1.7 % at m = 7, and at m = 1 it reads 4.78 ns against 5.74 ns (-16.7 %), which stands as ``jinsettle:miss:model_slewing_m1`` (Settling model, ``jinsettle model`` at commit a8a4d89).
   * - R6
     - At a quarter of full scale a transmission gate gives -73.9 dBc, but -56.9 dBc at a full-scale input, so the HD3 testbench would accept a switch that fails in use.
     - medium
     - A full-scale HD3 testbench with an ideal sub-ADC and the input reconstructed from residue and code is a binding row, and the switch choice rests on it.
     - ``benches/hd3fs.sp`` at the five corners on the schematic, with an ideal 2.5-bit sub-ADC in the testbench and the input rebuilt from residue and code. With 80 µm transmission gates at the inputs it read −62.7 dBc at tt and −56.2 dBc at ss_hot, so the row missed there (``signoff run`` at commit c3dc2df). Gates of 20 µm read −53.6 dBc at tt, close to the finding's −56.9 dBc. The switch choice rests on this row (H1): with bootstrapped input switches and a 16 µm summing-node switch it reads −81.7 dBc at ss_hot and −85.9 dBc or better at the other corners (``signoff run`` at commit 2fa7107).
   * - R7
     - Two 9.5 ns phases and two 0.25 ns gaps make 19.5 ns, so a tone at 13/32 of 50 MHz is not coherent and leaks -22.5 dBc.
     - medium
     - P1 and P2 are 9.75 ns each, and the HD3 tone is derived from the deck's own period. The OTA testbenches already use 9.75 ns phases in a 20 ns period.
     - ``tests/test_benches.py`` runs ``benches/hd3.sp`` and ``benches/hd3fs.sp`` on an ideal stand-in for the MDAC at the decks' own period, and both read below −100 dBc, so no tone leaks. The same testbench reads a known cubic within 0.5 dB of its hand value.
   * - R8
     - Judged against the end of a 9.5 ns P2, a slow tail reads 7.55 ns where the truth is 8.50 ns, and a dead output reads 0 ns.
     - medium
     - The step testbench judges each case against its output long after the edge, inside one long P2, and ``settle_ns`` is printed only when the settled step lies within 5 % of its intended size. The gain testbench used a 60 ns P2 until its short form, which reads each residue at the end of a normal P2, as the next stage does.
     - ``benches/step.sp`` judges against the output 30 ns after each edge, and its long form in ``benches/long/`` 60 ns after, with settling figures within 0.037 ns of each other at the five corners. The gain testbench in normal clocking lies 0.0122 %, 0.0179 % and 0.0226 % from its long form with a 60 ns P2 at tt, ss_hot and fs, where P2 does not complete, and within 0.005 % at ff_cold and sf (mdac at schematic level, Short forms, ``make shortforms`` at commit a7477a1). On the present design it lies within 0.0069 % at every corner, and the step testbench within 0.0025 ns (``make shortforms`` at commit 482b5e5). ``benches/post.py`` prints ``settle_ns`` only for a step within 5 % of its intended size. On the ideal stand-in, a dead output and a step 6 % short give no figure and a failed run (``tests/test_benches.py``). The OTA step testbench (``benches/ota_step.sp``) follows the same rules, with tests in ``tests/test_measure.py`` and ``tests/test_ota.py``.
   * - R9
     - The first-stage output sits at the second stage's gate-source voltage, so the folding source and cascode lose headroom at fast and hot.
     - medium
     - Every device keeps 50 mV of saturation margin at every corner, and the crossings run the gain testbench too.
     - The saturation margin of the OTA characterisation at six corners (mdac_ota, Results). The case held for M4A at ss_hot (36 mV) until M3 was sized for a higher current density (mdac_ota, Headroom of M3 and M4). The crossings run the gain testbench, which reads −0.041 % at ff, 85 °C, 1.14 V and wcs (``jinsettle crossings`` at commit 58cbc6b, mdac at schematic level, Crossings). A one-off run of the OTA testbenches at ff, 85 °C, 1.14 V and wcs, on the schematic of commit 8f080cc, found the case as predicted: M4A is 39 mV into triode there and the DC gain is 61.6 dB against 64 dB. With the boosters (commit eebb8e2) the gain there is 81.5 dB, but the folding-source halves M3 sit 42 mV in triode, because the booster holds FA low at fast and hot (one-off run, script not kept, not run again on commit ca614cc). It stands in ``signoff/pending`` as ``jinsettle:miss:ota_headroom_ff_hot``.
   * - R10
     - At mos_ss, -40 °C and 1.14 V a switch near 0.6 V has 2.9 times its tt resistance, which the five locked corners would not show.
     - medium
     - ss_cold joins the schematic corners and the on-resistance study, and the crossings run as soon as the schematic is sized.
     - The OTA characterisation runs ss_cold (mdac_ota, Results), where the P1 short of the first stage needed 0.5 µm devices to stay on. The on-resistance study runs ss_cold too. There the feedback gate reads 10.3 kΩ at 0.6 V and the VCM and output-short gates 4.3 kΩ and 4.5 kΩ (mdac at schematic level, Switches, commit bb89693), and a one-off run of the step testbench missed the settling row (R18). With the boosted switches of R18 the crossings run every testbench at ss_cold, and the step settles in 4.71 ns (``jinsettle crossings`` at commit 58cbc6b, mdac at schematic level, Crossings). The optimiser is not built yet (``jinsettle:optimiser:five_corners``).
   * - R11
     - A 0.7 ns time constant needs 0.31 pF to 0.38 pF of Miller capacitance, and slewing then overruns its 1.5 ns line unless the current guard is broken.
     - medium
     - One budget of 6.5 ns for slewing plus linear settling at ss_hot, Miller capacitors of 0.3 pF or more, and a class-AB output stage where it buys slewing within the current budget.
     - The OTA step testbench at six corners: slewing and linear settling of the slowest case take 6.34 ns at ss_hot against 6.5 ns, with C_c of 0.395 pF and a class-A output stage (``make characterise`` at commit 44b4d7d, mdac_ota, Results). The MDAC step testbench holds the 8 ns row on the schematic at every corner (mdac at schematic level, Results). The noise row is a stretch row and its testbench is not built.
   * - R12
     - In the flip-around network at β = 0.23 with ideal reset switches, a 1 V differential step settled to ±1 mV in 16.6 ns at ss_hot and 14.5 ns at ss_cold, and a 10 mV step as slowly, while the AC testbench read 88° of phase margin at ss_hot. The NMOS nulling devices, gates at VDD, rose far above 1/g_m7 at the slow corners, and the zero they made fell near the loop crossing. The tail decayed with 2.64 ns against 1.08 ns for 1/(2π f_c) (mdac_ota, Compensation repair, attempt 1).
     - high
     - The nulling devices are gone. Each output is fed back through 0.395 pF to the source of the PMOS cascode on its own side, so the cascode carries the compensation current to X1 (mdac_ota, Compensation). C_c, the input pair, M4 and M7 were rebalanced and three bias branches halved, within 1.8 mA at 1.2 V.
     - ``benches/ota_step.sp`` in ``make characterise`` and ``make characterise-extracted`` at the six schematic corners, with the tail time constant beside 1/(2π f_c). On the schematic the slowest case settles in 6.34 ns at ss_hot against 6.5 ns, and the largest tail is 1.16 times 1/(2π f_c) (``make characterise`` at commit 44b4d7d, mdac_ota, Results). The attempts are in mdac_ota, Compensation repair. The tail measurement was compared with the slow closed-loop pole of an ideal loop with a doublet (``tests/test_measure.py``), and ``tests/test_ota_doc.py`` reruns the tt step against the document.
   * - R13
     - The closed-loop step of the OTA cost 65 s of CPU on the schematic and 18 min after RC extraction at the first review. At the second, a CI run on two cores took 42.6 min and 78 core-minutes before the MDAC had any layout, 70 of them in the spec testbenches, and one 20 ns clock cycle of the MDAC cost about 6.6 s of CPU.
     - high
     - Short forms of the testbenches that run fewer clock cycles, each held to its long form at the five corners. CI extracts capacitance only, and RC extraction gets a configuration of its own outside CI. The project's own runner holds ngspice to one thread, as ``signoff`` does, because the second OpenMP thread that it had left running made two runs on two cores about ten times slower.
     - ``make shortforms`` at the five corners at commit a7477a1: every short form in use lies within its tolerance of its long form but the gain testbench's at tt, ss_hot and fs (0.0122 %, 0.0179 % and 0.0226 % against 0.01 %) and the HD3 testbench's at ff_cold (3.11 dB against 1.5 dB), Until then it ran at tt and ss_hot only. On the present design (``make shortforms`` at commit 482b5e5) only the HD3 testbench's lies outside, at ss_hot by 1.68 dB, which stands as ``jinsettle:miss:hd3_short_form``. At commit 1d78c10 every short form in use lay within its tolerance of its long form but the gain testbench's, which reads 0.0341 % more error than its long form at tt and 0.0414 % more at ss_hot because P2 does not complete (``jinsettle:miss:gain_short_form``). At commit 39d3387 only ss_hot missed, by 0.0131 %. The full-scale HD3 testbench keeps 32 samples, because its forms of 16 and 13 samples miss at ss_hot (``jinsettle:miss:hd3fs_short_form``; mdac at schematic level, Short forms). The spec check of one ``signoff run`` on two cores took 1,895 s of run time at commit 7ec8057, with warm conversions in the gain and step testbenches, and ``jinsettle cputime`` holds those times to the check's wall time (mdac at schematic level, Run time). The RC configuration and the run times on the extracted block wait for the MDAC layout (``jinsettle:rc:every_row``).
   * - R14
     - The gain error under mismatch missed the Monte Carlo row at −0.476 % (mean −0.193 %, sigma 0.094 % over 40 samples at tt), 2.5 times the sigma of the capacitors alone, with a long negative tail. No device left saturation in the worst samples (4, 32, 33 and 18), whose least margin was 56 mV. The OTA's gain in P2 fell from 69.8 dB to 61.4 dB in sample 4, and one sigma of threshold on one folding-source half moved the gain error by 0.047 %, while every other device moved it by 0.0003 % or less. The halves took their gates from X1A and X1B, so their mismatch left a conductance at X1 of about a third of the first stage's own (``jinsettle margins`` at commit c730be7; mdac_ota, Gain under mismatch).
     - high
     - Every folding source takes its gate from one node, XCM, set by a common-mode sense of X1 (M9A, M9B) and a mirror (M10 to M12), so a mismatch of the sense devices reaches both sides alike. Half of each folding source takes XCM through a low-pass (M15) to keep the loop clear of the mirror's poles. Each NMOS cascode gets a booster (M13, M14), which replaces the NMOS cascode bias branch. C_c went to 0.44 pF.
     - With the transmission gates the Monte Carlo row of ``benches/gain.sp`` on the schematic read −0.156 % to +0.048 % at tt (mean −0.054 %, sigma 0.034 %), inside the ±0.25 % aimed at, and the static gain error lay between −0.029 % and −0.195 % at the five corners (mdac at schematic level, Results, ``signoff run`` at commit 5259954). The OTA's DC gain is 81.3 dB to 89.4 dB at six corners with every budget of the OTA table met on the schematic and after extraction (mdac_ota, Results, commits ca614cc and 5259954). In P2 of the gain testbench at tt, M4A and M4B keep 48.2 mV at the ±0.5 V outputs (``jinsettle:miss:ota_margin_in_p2``, ``jinsettle margins`` at commit 2ccabb1). With the bootstrapped input switches (H1) the Monte Carlo row reads −0.136 % to +0.067 % (mean −0.034 %, sigma 0.034 %) and the static gain error −0.064 % at worst (``signoff run`` at commit 2fa7107). ``tests/test_margins.py`` holds ``jinsettle margins`` to a device 0.5 mV inside and one 0.5 mV past its margin, to a missing, garbled or short file, and to the operating point of the AC testbench within 5 mV for every device, with the AC testbench's inputs at the summing nodes' level in P2. At VCMI, 5.8 mV above that level, M0 differs by 5.7 mV, which stands as ``jinsettle:miss:margins_at_vcmi``. Twelve seeds that the sign-off does not draw are run by ``make seeds`` (mdac at schematic level, Steady state).
   * - R16
     - The gain testbench read its first conversion while the common-mode loop was still starting, and P1 did not complete at ss_hot. With W warm conversions at zero input before the five measured ones, the sign-off's gain decks of commit 6ede6b4 read −0.332 % at ss_hot for W = 0 and −0.436 %, −0.439 % and −0.440 % for W = 1, 3 and 10, so the static gain row (±0.4 %) misses in steady state. With W = 3, P1 tripled to 29.75 ns gave −0.286 % and P2 tripled −0.425 %, so about 0.15 % is an incomplete P1: the 4 µm summing-node reset switch does not settle about 1.9 pF within P1 at ss_hot (Design review of the MDAC plan, R16).
     - high
     - Both forms of the gain testbench run three warm conversions at zero input before the five that they measure, and both forms of the step testbench run four. ``make shortforms`` checks that one more moves the gain error by less than 0.002 %, and every other testbench's figure by less than a fifth of its short-form tolerance, at the five corners (at tt and ss_hot for the gain testbench and at ss_hot for the others before commit a7477a1). ``make phases`` gives the gain error with P1 and with P2 tripled at the five corners. The summing-node reset switch was not widened alone, because a wider one made the full-scale HD3 worse at ss_hot (R17). It is 16 µm since it was chosen together with the input switches (H1).
     - The warm-up and phase tables of mdac at schematic level, Steady state (``make shortforms`` and ``make phases`` at commit 39d3387), and their tests in ``tests/test_shortforms.py`` and ``tests/test_phases.py``. With three warm conversions the static gain row missed on the schematic at ss_hot until the OTA's repair (R14). With the 16 µm reset switch (H1) the static gain error is −0.064 % at ss_hot (``signoff run`` at commit 2fa7107), and tripling P1 moves it by 0.005 % or less at every corner (``make phases`` at commit cc1ce19). Tripling P2 still moves it by 0.012 % at tt, 0.017 % at ss_hot and 0.023 % at fs, which stands as ``jinsettle:miss:p2_incomplete``. At the five corners (``make shortforms`` at commit a7477a1) one more warm conversion moves the gain error by 0.0004 % at most, and moved the step testbench's figures past 0.02 ns at ss_hot and fs (0.0204 ns and 0.0669 ns) and the HD3 testbench's figure past 0.3 dB at tt, ff_cold, sf and fs. On the present design (``make shortforms`` at commit 482b5e5) the step testbench moves by 0.0019 ns at most, and the HD3 testbench's figure moves past 0.3 dB at ff_cold, sf and fs, where it lies below −98 dBc (up to 1.34 dB at sf, ``jinsettle:miss:hd3_warm_up``).
   * - R17
     - At ss_hot the full-scale HD3 figure moves out of order with the tone frequency, the sample set and the amplitude: −56.2 dBc at 1 Vpp, −56.7, −57.8 and −53.7 dBc at 0.95, 0.9 and 0.8 Vpp, and −51.6 and −59.0 dBc with 16 and 13 samples. The sampled amplitude is 3 % below the input, and the largest errors of the rebuilt input fall where the input is steepest. A summing-node reset switch of 16 µm or 32 µm, which repairs most of the static gain (R16), reads −51.9 and −52.2 dBc there (Design review of the MDAC plan, R17).
     - high
     - The switch study finds the mechanism at ss_hot before a switch is chosen: each switch's resistance across its swing, the time constant of the sampling network and the tracking error at the steepest point of the input. The input and summing-node switches are then chosen together and proven on the full-scale HD3 row and the static gain row at the five corners.
     - The switch sweep and the choice of H1. With the bootstrapped input switches alone the figure at ss_hot is −53.8 dBc, and with the 16 µm reset switch alone −52.0 dBc, and together −81.7 dBc (``make choice`` at commit d09b1d1). The 4 µm reset switch's summing node moves by about 38 mV at the steepest point of the tone at ss_hot, across which its resistance moves from 562 Ω to 1,058 Ω (mdac at schematic level, Switches). Why the wider reset switch makes the transmission gates worse was not traced.
   * - R18
     - At ss_cold (mos_ss, wcs, 1.14 V, −40 °C), inside the operating range, the transmission gates that carry levels near 0.6 V are nearly off: the feedback switch reads 10.3 kΩ, the VCM switches 4.3 kΩ and the output short 4.5 kΩ. The step testbench settles the DAC steps in 14.08 ns against 8 ns, and its P1 to P2 steps end at ±0.544 V, so they give no figure (schematic at 3390879, and the same in a one-off run at df1e6ef).
     - high
     - The feedback, VCM and output-short switches are NMOS devices whose gates are lifted by boosting circuits of lv devices and cap_cmim, the feedback switch from its output and the others from VCM. Each kind is chosen from the sweep by the ratio of its largest resistance at six corners to its largest at tt, which width cannot change. The P2 buffer is smaller and the circuits are sized so that every device stays within 1.32 V.
     - ``jinsettle switches`` at six corners at commit 864b14a: the transmission gates grow 7.4 to 8.7 times from tt, the boosted switches 1.29 to 1.31 times. ``jinsettle crossings`` at commit 58cbc6b: the step testbench at ss_cold settles in 4.71 ns with every case giving its figure, and every row holds at the four crossings (mdac at schematic level, Crossings). ``jinsettle boot`` at commit 58cbc6b holds every device of the eight boosting circuits within 1.32 V at six corners, 1.314 V at most (Mid-supply switches, Device voltages). ``signoff run`` keeps every row met at the five corners, settling at 5.11 ns (Results). ``make crossings-extracted`` runs them on the extracted block (R24).
   * - R19
     - At tt a boosted feedback NMOS of 1 µm (1,221 Ω at 0.6 V) settles in 7.32 ns, and one of 2 µm (560 Ω) and 5.2 µm (194 Ω) in 4.16 ns and 3.92 ns, so the fastest r_f lies well below the reference's r_f_opt (891 Ω) and the single-stage model's optimum (1,078 Ω), and the optimiser's target would steer the switch the wrong way (probe with an ideal gate drive at 3390879).
     - medium
     - The transistor-level sweep of the feedback switch runs before the optimiser, and the settling model gains the two-stage OTA with its folding node and its compensation to the PMOS cascode's source, fitted to the OTA's AC testbench and held to an ideal two-stage netlist. The switch was widened from 4 µm to 4.5 µm, within 20 % of the sweep's optimum at tt and no further, because a wider switch is slower at ss_hot.
     - ``jinsettle rfsweep`` at 8b0ccfa (mdac at schematic level, Feedback switch sweep): the optimum lies at 178 Ω (4.54 ns) at tt and 413 Ω (4.71 ns) at ss_hot, against 732 Ω and 884 Ω for the two-stage model, 971 Ω and 1,186 Ω for r_f_opt, and 1,203 Ω and 1,455 Ω for the one-stage model. The two-stage model misses the 20 % mark at both corners and stands as ``jinsettle:miss:two_stage_optimum``. The fit leaves 0.45 dB and 1.8° at tt (Settling model, Two-stage OTA), and the model lies within 0.02 % of its ideal netlist (``tests/test_model_two_stage.py``, fault ``two_stage_cc_dropped``). ``signoff run`` at 88feca5 with the 4.5 µm switch and its 0.6 pF boosting capacitors: settling 6.28 ns to 7.08 ns on the extracted block (mdac layout, Results).
   * - R20
     - At mos_ff and 85 °C with VDD at 1.2 V, the supply row's own condition, the MDAC draws 2.037 mA against 2 mA, and at ss_cold the start-up copy that begins with its outputs at VDD reads −20.8 mV against ±20 mV (schematic at 3390879, and the same in one-off runs at df1e6ef). With the boosting circuits of R18 the supply current at that crossing rose to 2.160 mA.
     - high
     - The OTA's mirrored currents are cut by about 6 % (MB1 of 4.25 µm) and its second stage narrowed with its sense device (M7 of 4.7 µm, M9 of 0.85 µm) so that the cascodes keep their margin, C_c grows to 0.455 pF for the phase margin, MB10 of 1.33 µm keeps the output loads centred, and the CMFB switches grow to 3 µm and 6 µm so that the start-up copies from both rails converge at ss_cold. The boosting circuits count against the same 2 mA.
     - ``jinsettle crossings`` at commit 58cbc6b: 1.947 mA at mos_ff, 85 °C and 1.2 V, start-up within −15.3 mV to +15.5 mV at the four crossings, −8.9 mV at ss_cold (mdac at schematic level, Crossings). ``signoff run``: 1.823 mA at most and start-up within −12.7 mV to +14.8 mV at the five corners (Results).
   * - R21
     - Magic writes every finger of a device as a device of its own, 315 MOS devices in the extracted ``mdac_ota`` against the schematic's 61, and the OTA's closed-loop step at tt cost 214 s of CPU on that netlist against 36 s on the schematic (commit 3390879), nearly all of it in evaluating the device models. At that ratio the spec check on the extracted MDAC would need about 12,000 s of runs, about 100 minutes on two cores, against CI's 60.
     - high
     - ``jinsettle merge`` turns each set of parallel fingers into one device that keeps the finger width and takes the count as ``m``, with the mean of the fingers' junction areas and perimeters, and leaves every capacitor and the port order as Magic wrote them. ``signoff`` judges ``mdac_ota`` on that netlist (``extracted``), holds it to the schematic in lvs and to Magic's capacitance, and CI builds it before the sign-off. The RC configuration of the whole MDAC keeps Magic's netlist.
     - ``tests/test_merge.py`` (fingers turned round merge, another L or W stays apart, the sums of W and of each junction kept, unreadable cards and a missing file fail). ``make characterise-extracted`` at commit f25e5e0 ran the OTA characterisation at tt and ss_hot on both netlists: 36 figures, of which 34 agree within one unit of the printed digit and the common-mode step from VSS at ss_hot differs by 0.7 ns on 190.5 ns and 0.3 mV on −8.7 mV (``jinsettle:miss:merged_netlist``). The runs took 1,658 s of CPU on Magic's netlist and 277 s merged (mdac_ota, Merged netlist). The same characterisation at six corners found 57.9° of phase margin at ff_cold after extraction, on both netlists, against 60° (``jinsettle:miss:ota_phase_margin``). The whole MDAC uses the same merge with its layout (``mdac:spec:settling`` and the other rows wait for it).
   * - R24
     - The extracted block settles in 8.69 ns at ss_hot_bcs and 8.15 ns at ss_cold (adf62a2).
     - high
     - The feedback switches' boosting capacitors are 0.6 pF, for their gates' wiring.
     - ``make crossings-extracted`` at 88feca5: 7.72 ns at worst.
   * - H1
     - The full-scale HD3 row missed on the schematic at −57.1 dBc at ss_hot and −59.97 dBc at sf against −60 dBc, with 80 µm transmission gates at the inputs and the 4 µm summing-node reset switch (``signoff run`` at commit 5259954). Gates of 20 µm, 40 µm and 80 µm gave −53.6, −58.5 and −62.7 dBc at tt, so width alone does not reach ss_hot. The transmission gate's resistance spreads from 27 Ω to 164 Ω across the input range at ss_hot and from 30 Ω to 568 Ω at ss_cold (mdac at schematic level, Switches, commit bb89693).
     - high
     - Each input switch is an NMOS whose gate a boosting circuit lifts to the input plus 1.03 V to 1.05 V at tt, one circuit per side for its four switches, and the summing-node reset switch is 16 µm. The spread of the resistance across the input range predicts −55.2 dBc at ss_hot for the transmission gate and −74.9 dBc or better at the six corners for the bootstrapped switch. The boosting circuit keeps every gate-source, gate-drain and drain-source voltage of its devices within 1.32 V.
     - ``make choice`` runs the full-scale HD3 testbench with both input switches and both reset switches at the five corners in one run (mdac at schematic level, Switches, commit d09b1d1). ``make switches`` sweeps every switch across its range at the six schematic corners, and ``tests/test_switches.py`` holds its reading, its prediction against the FFT of a tracked tone, and three of its points against an operating point of the switch alone. ``make boot`` and ``tests/test_boot.py`` hold every device of the boosting circuit within 1.32 V at the six corners, most closely 1.317 V at ff_cold. On the schematic the row reads −81.7 dBc at ss_hot and −85.9 dBc or better at the other corners, the static gain error −0.064 % at worst, the settling row 6.35 ns, the supply 1.924 mA and the start-up row 17.2 mV (``signoff run`` at commit 2fa7107). The extracted MDAC waits for its layout (``mdac:spec:hd3_full_scale``).
   * - C1
     - In a full-scale step the input pair is steered to one side, so M4 on that side keeps only the difference of the M3 and tail currents, and with C_c at PA the M5 on the side whose output falls also gives up the capacitor's slewing current. The reviewer's hand model left both near 5 µA and expected cut-off under corner and mismatch shifts, which would leave that half uncompensated as it leaves slewing.
     - high
     - Not changed. The step testbench now prints the least drain current of M4, M5 and M7 in the 1 V steps. Raising the M6 current to the reviewer's 200 µA would take the supply above 1.8 mA, because the M3 current rises with it and M7 follows the M3 density.
     - The least-current table of mdac_ota, Results. At commit 44b4d7d no device cut off, with 8 µA in M4B, 32 µA in M5B and 15 µA in M7A at ss_cold. With the boosters (commit ca614cc) M4B reaches 0 µA at ff_cold and ss_cold in the 1 V steps, M5B 2 µA and M7A 41 µA or more, so the case the reviewer predicted now happens on the NMOS side, and every step still settles within 6.5 ns (G2). Mismatch of the fold currents is not simulated. This stays open for the optimiser (``jinsettle:optimiser:five_corners``).
   * - C2
     - With C_c at PA, the rising output is charged by M8 alone, and the reviewer expected X1 on that side to fall about 0.1 V below the turn-on of M7 while slewing, with 0.2 ns to 0.3 ns of recovery.
     - medium
     - Not changed. The simulated steps do not turn M7 off, and the recovery is inside the settling figure.
     - The least M7 current in the 1 V steps is 15 µA or more at every corner, and the slowest case, recovery included, settles in 6.34 ns at ss_hot (mdac_ota, Results).
   * - C3
     - The reviewer's linear model gave 80° or more of phase margin and no settling margin at ss_hot, so it asked for a smaller C_c, aiming at about 70°. It also found ff at 85 °C with wcs capacitors as slow as ss_hot, a crossing that the plan does not list.
     - medium
     - C_c was not made smaller, because the AC testbench gives 62° at ff_cold, not 80°, and the attempts with less C_c fall under 60° (mdac_ota, Compensation repair). It went up to 0.395 pF once extraction showed 59.7°.
     - A one-off run of the OTA testbenches at ff, 85 °C, 1.14 V and wcs, on the schematic of commit 8f080cc, settled every 1 V step in 6.08 ns, within the budget, but left M4A 39 mV into triode with 61.6 dB of gain (R9, ``jinsettle:miss:ota_headroom_ff_hot``). The crossings study runs the MDAC's testbenches there on the schematic, and the step settles in 5.15 ns (``jinsettle crossings`` at commit 58cbc6b, mdac at schematic level, Crossings).
   * - C4
     - The input pair puts about 250 fF on each summing node, so the real feedback factor is nearer 0.21 than the 0.23 that the AC testbench assumes.
     - medium
     - The step testbench has the pair's own gate capacitance on its summing nodes, so its settling figures carry the lower feedback factor. The input pair went from 12 instances at 0.26 µm to 14 at 0.2 µm, which takes about a tenth of its gate area off the summing nodes.
     - The step testbench at six corners, whose tail time constants lie 1.10 to 1.16 times 1/(2π f_c) of the AC testbench (mdac_ota, Results). The MDAC testbenches run with the real array and the OTA's own input capacitance on the summing nodes (mdac at schematic level).
   * - C5
     - Through the cascode, the capacitor current meets 1/g_m5 and the capacitance at PA, so the non-dominant poles form a complex pair and a left-half-plane zero near g_m5/(C_PA + C_c) moves with the corner. The reviewer found no slow closed-loop pole beside it, but asked for the tail and the ringing to be reported.
     - low
     - Not changed.
     - The largest tail time constant lay within 1.16 times 1/(2π f_c) at every corner at commit 44b4d7d. With the boosters' loads at 16 µA (commit eebb8e2) the 1 V DAC steps at fs had 0.92 ns against 0.60 ns while their 10 mV copies had 0.39 ns, the boosters' large-signal recovery. With 22 µA (commit ca614cc) it lies within 1.25 times at every corner (mdac_ota, Results). Ringing is not reported apart from the settling figures.
   * - C6
     - The first stage's own common-mode loop through the split M3 lost the damping of the Miller capacitor on X1, and the reviewer's model put its phase margin near 60°.
     - low
     - Not changed.
     - A one-off run at commit 8f080cc put a 10 µA common-mode current step into X1A and X1B during the held P2 of the step testbench. The X1 common mode moved by 3.7 mV to 5.5 mV with 1.4 % overshoot or less at the six corners, so the loop was well damped. Its script was not kept, and a loop-gain analysis broken at the M3 gates was not run. The repair of R14 replaced this loop, and G1 covers the new one. The common-mode steps from both rails settle at every corner on the schematic and after extraction (mdac_ota, Results).
   * - C7
     - PA now swings during large steps and couples into VCP and VBP, whose branches were halved to 10 µA, so their recovery could slow the tail. The reviewer did not compute the error.
     - low
     - Not changed.
     - The step testbench simulates the whole bias network with the halved branches, and every step settles within its budget at six corners (mdac_ota, Results). The disturbance of VCP and VBP is not read out on its own.
   * - C8
     - The changed section does not state the OTA's input common mode, and the tail source M0 keeps its margin only for a low VCMI.
     - medium
     - Every OTA testbench holds VCMI at 0.4 V, where every device keeps 57 mV or more. The MDAC must set VCMI at 0.4 V or below.
     - One-off AC runs at commit 8f080cc with VCMI at 0.45 V left M0 43 mV at ss_hot and 28 mV at ss_cold. Every MDAC testbench holds VCMI at 0.4 V (mdac at schematic level, Testbenches).
   * - G1
     - The first stage's common-mode loop now has two mirror poles (XS, XCM), and the low-pass through M15 does nothing for the XS pole. A differential step on a symmetric schematic barely excites this loop, so a marginal or ringing loop could pass the stated checks.
     - high
     - Not changed after the review. The low-pass through M15 was added because the loop did ring in attempt 3 of the repair, where a tripled P2 moved the MDAC's gain error by up to 0.32 % (mdac_ota, Gain under mismatch).
     - ``make phases`` tripling P1 and P2 in the MDAC's gain testbench at the five corners, where a tripled P2 moves the gain error by up to 0.047 % through the slow half of the loop (``jinsettle:miss:p2_incomplete``; mdac at schematic level, Steady state), the MDAC's step and start-up rows at five corners, and the OTA's common-mode steps from both rails at six corners. A loop-gain analysis of the common-mode loop and a common-mode step into X1 are not run, so its phase margin is not known.
   * - G2
     - During slewing M4 and M5 on one side carry only the difference of the M6 current and half the tail current. If they cut off, the booster drives M4's gate to a rail and only M14's current recharges it, which gives settling that depends on step size and direction.
     - high
     - Not changed. The step testbench's least-current table and tails show the case.
     - In the 1 V steps M4B falls to 0 µA at ff_cold and ss_cold and to 7 µA or less at the other corners. With the boosters' loads at 16 µA the 1 V DAC steps at fs had a tail of 0.92 ns against 0.39 ns for their 10 mV copies (commit eebb8e2), and after extraction the DAC step took 6.64 ns at ss_hot (commit 663dc45), so the loads went to 22 µA. Every case then settles within 5.62 ns at six corners on the schematic and 5.45 ns after extraction, with tails within 1.25 times 1/(2π f_c) (mdac_ota, Results, commits ca614cc and 5259954), and the MDAC's step row reads 6.35 ns at ss_hot against 8 ns (``signoff run`` at commit 2fa7107). The M4 gate waveforms and a large step followed by a small one are not run.
   * - G3
     - The folding node now sits at the booster's gate-source voltage and X1 at that of M7, which track process but not temperature in the same way, so M3 or M4 can lose its margin at a corner.
     - high
     - M13 was sized so that M3 and M4 keep their margin at six corners.
     - The least saturation margin at six corners is 51 mV, on M4A at ff_cold (mdac_ota, Results, commit ca614cc). In P2 of the gain testbench at tt, where the outputs swing to ±0.5 V, M4A and M4B keep 47.3 mV with the transmission gates (``jinsettle margins`` at commit 1d78c10) and 48.2 mV with the bootstrapped input switches (``jinsettle:miss:ota_margin_in_p2``, ``jinsettle margins`` at commit 2ccabb1). At ff, 85 °C, 1.14 V and wcs, outside the six corners, the M3 halves sit 42 mV in triode (``jinsettle:miss:ota_headroom_ff_hot``). ``jinsettle margins`` prints every device's margin for one mismatch seed, and the spread of M13's gate-source voltage over the 40 samples is not computed.
   * - G4
     - The section did not say where the output CMFB acts. If on M8, the second stage's current follows a chain of ratios through small devices, and the CMFB's range must cover that spread.
     - medium
     - The CMFB acts on M8 (mdac_ota, Circuit). M9 and MB10 were sized so that the CMFB node sits within about ±10 mV of VBL at every corner, after the start-up row missed by 0.85 mV at ff_cold.
     - The OTA's common-mode steps from both rails settle at six corners, with 9.4 mV or less left after ten cycles, and the MDAC's start-up row reads −10.4 mV to +17.2 mV at five corners (mdac_ota, Results, commit ca614cc; ``signoff run`` at commit 2fa7107). The CMFB node over the 40 mismatch samples is not read.
   * - G5
     - The booster's unity-gain frequency must lie above the loop crossing and below the folding node's pole, and the section gave neither.
     - medium
     - The booster's own closed-loop step and the differential phase margin with the boosters in place are part of the characterisation.
     - The booster step settles to 1 % within 7.95 ns with 16.5 % overshoot or less, and the phase margin at β = 0.23 is 66° or more at six corners on the schematic and 61° or more after extraction (mdac_ota, Results, commits ca614cc and 5259954). The booster's loop gain and unity-gain frequency beside f_c are not reported.
   * - G6
     - Half of the folding sources follow XCM only at a few megahertz, so after power-up or a large event a common-mode error decays slowly and turns differential through mismatch.
     - medium
     - Not changed.
     - The MDAC's start-up row at five corners and the residue memory test at six corners (mdac_ota, Results). A supply ramp with the internal nodes started at the rails, and the residue memory test under mismatch, are not run.
   * - G7
     - The section gave no DC gain or Monte Carlo figure, so it did not show that the change repairs the row it was made for.
     - medium
     - The figures are in the documents.
     - The DC gain at six corners is 81.3 dB to 89.4 dB, and the Monte Carlo row reads −0.156 % to +0.048 % at tt (R14).
   * - G8
     - The change adds two booster branches and a sense and mirror branch and removes the NMOS cascode bias branch, and the section gave no current figure.
     - low
     - The supply budget of the OTA table and the MDAC's supply row are run.
     - The OTA draws 1.780 mA or less at 1.2 V at six corners against 1.8 mA (mdac_ota, Results, commit ca614cc), and the MDAC 1.924 mA at ff_cold against 2 mA with the boosting circuits (``signoff run`` at commit 2fa7107). The spread over mismatch is not computed.
   * - S1
     - mos_ss at -40 °C and 1.14 V is run only on the schematic. If layout stretches settling by the same 1.23 as at ss_hot, the block reads 8.6 ns there while every row passes.
     - medium
     - Before a release, ss_cold and the crossings are repeated on the extracted netlist with the step, gain and HD3 testbenches, and each failure is mended or listed.
     - ``jinsettle crossings`` runs the step, gain, both HD3, supply and start-up testbenches at ss_cold and the three other crossings on the schematic, and every row holds (``jinsettle crossings`` at commit 58cbc6b, mdac at schematic level, Crossings). ``make crossings-extracted`` runs them on the extracted block (R24).
   * - S2
     - The MDAC shorts only its outputs in P1, so the Miller capacitors keep the last residue and push the first-stage outputs apart, and the next P2 first drives towards the old residue.
     - medium
     - A transmission gate shorts X1A to X1B in P1. The step testbench precedes each P1 to P2 transition with the opposite full residue and a P1 of normal width.
     - ``benches/ota_memory.sp`` in the OTA characterisation (mdac_ota, Results) and ``tests/test_ota_memory.py`` at tt. With the short removed by the planted fault ``tests/faults/no_first_stage_short.patch``, that test read 260.5 mV between X1A and X1B after P1 and -21.53 mV at the end of the next P2 (run at commit c04dff9 on a patched copy), and the sign-off's faults check plants the same fault on every CI run. ``benches/step.sp`` precedes its P1 to P2 transitions with a normal conversion to the opposite residue and a P1 of normal width (mdac at schematic level, Testbenches).
   * - S3
     - The noise testbench sizes its sources from a .noise run of the amplification phase and so leaves out the kT/C noise sampled in P1, 2kT/(4 C_u) = 6.2e-9 V² at 85 °C, 16 % of what 65 dB allows.
     - medium
     - .noise runs in the P1 state too and sizes sources for the input and top-plate switches, and the sampled noise is checked against 2kT/(4 C_u).
     - The noise testbench. Not built yet. The stretch row noise_snr gates nothing, and ``signoff run`` prints it as not measured.
