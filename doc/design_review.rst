Design review findings
======================

The design review of the MDAC plan, made before any transistor-level circuit existed, left eleven findings (R1 to R11). A second reading of the plan added three cases (S1 to S3). The table gives each finding's failing case, its severity, the fix, and the testbench, test or run that covers it. Where that part is not built yet, the row names it and says so, and the matching row of ``signoff/pending`` stays open until it is.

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
     - The step testbench at every corner. Not built yet (``mdac:spec:*``).
   * - R2
     - A CMFB that steers the first stage's folding sources from the output sense has two inversions, so it latches the outputs to a rail.
     - high
     - The switched-capacitor CMFB drives the gates of the output loads M8 (one inversion). The first stage holds its own common mode through its split folding sources M3, whose gates are driven from X1A and X1B.
     - The common-mode step of the OTA characterisation (``benches/ota_cm.sp``), released once from each rail at the six schematic corners, settles in every case (mdac_ota, Results). The MDAC start-up testbench is not built yet (``mdac:spec:*``).
   * - R3
     - A folded cascode reaches about 44 dB at 1.2 V, so 76 dB of OTA gain is out of reach and the Monte Carlo row lands at 0.305 %.
     - high
     - The gain budget is 70 dB at tt and 64 dB at every corner, C_u is 400 fF, and the NMOS cascodes get gain boosting where the schematic's mean plus 3 sigma exceeds 0.25 %.
     - The DC gain of the OTA characterisation at six corners (mdac_ota, Results). The Monte Carlo row needs the MDAC and is not built yet (``mdac:spec:*``), and the mismatch of the array comes with the capacitor array, which is not built yet either.
   * - R4
     - r_f_opt is not the settling optimum at the MDAC's own load ratio, and the plan's m r_s term was three times too large for one switch per unit.
     - medium
     - The model uses the lumped r_s = r_s,unit / m, reports the cancellation condition, and finds the settling-optimal r_f of its own sweep. The optimiser holds the feedback switch within ±20 % of it.
     - The settling model tests and the feedback switch sweep. Not built yet (``jinsettle:model:*``, ``jinsettle:study:feedback_switch_sweep``).
   * - R5
     - The slew-limited form reads 17 % short at m = 1, because the output first moves the wrong way through C_f.
     - medium
     - The pass mark stays at 10 %, and m = 1 is a listed miss with its figure unless the model gains a feedthrough term.
     - The slew-limited model test. Not built yet (``jinsettle:model:slewing``).
   * - R6
     - At a quarter of full scale a transmission gate gives -73.9 dBc, but -56.9 dBc at a full-scale input, so the HD3 testbench would accept a switch that fails in use.
     - medium
     - A full-scale HD3 testbench with an ideal sub-ADC and the input reconstructed from residue and code is a binding row, and the switch choice rests on it.
     - The hd3fs testbench at every corner. Not built yet (``mdac:spec:*``, ``jinsettle:switch:choice_by_hd3``).
   * - R7
     - Two 9.5 ns phases and two 0.25 ns gaps make 19.5 ns, so a tone at 13/32 of 50 MHz is not coherent and leaks -22.5 dBc.
     - medium
     - P1 and P2 are 9.75 ns each, and the HD3 tone is derived from the deck's own period. The OTA testbenches already use 9.75 ns phases in a 20 ns period.
     - An HD3 run on an ideal amplifier in the measurement tests. Not built yet (``mdac:spec:*``).
   * - R8
     - Judged against the end of a 9.5 ns P2, a slow tail reads 7.55 ns where the truth is 8.50 ns, and a dead output reads 0 ns.
     - medium
     - The step and gain testbenches use a 60 ns amplification phase, and ``settle_ns`` is printed only when the settled step lies within 5 % of its intended size.
     - The step testbench and a measurement test with a dead output. Not built yet (``mdac:spec:*``). The settling-time measurement of ``jinsettle/measure.py`` already raises on a waveform still outside its band at the last sample (``tests/test_measure.py``).
   * - R9
     - The first-stage output sits at the second stage's gate-source voltage, so the folding source and cascode lose headroom at fast and hot.
     - medium
     - Every device keeps 50 mV of saturation margin at every corner, and the crossings run the gain testbench too.
     - The saturation margin of the OTA characterisation at six corners (mdac_ota, Results). The case held for M4A at ss_hot (36 mV) until M3 was sized for a higher current density (mdac_ota, Headroom of M3 and M4). The crossings are not run yet (``jinsettle:study:crossings``).
   * - R10
     - At mos_ss, -40 °C and 1.14 V a switch near 0.6 V has 2.9 times its tt resistance, which the five locked corners would not show.
     - medium
     - ss_cold joins the schematic corners and the on-resistance study, and the crossings run as soon as the schematic is sized.
     - The OTA characterisation runs ss_cold (mdac_ota, Results), where the P1 short of the first stage needed 0.5 µm devices to stay on. The on-resistance study and the optimiser are not built yet (``jinsettle:switch:on_resistance_vs_input``, ``jinsettle:optimiser:five_corners``).
   * - R11
     - A 0.7 ns time constant needs 0.31 pF to 0.38 pF of Miller capacitance, and slewing then overruns its 1.5 ns line unless the current guard is broken.
     - medium
     - One budget of 6.5 ns for slewing plus linear settling at ss_hot, Miller capacitors of 0.3 pF or more, and a class-AB output stage where it buys slewing within the current budget.
     - The step testbench and the noise row. Not built yet (``mdac:spec:*``). The OTA uses 0.6 pF for phase margin at every corner (mdac_ota, First-cut sizing), and its loop crosses at 130 MHz at tt (mdac_ota, Results), a 1.2 ns time constant against the 0.7 ns of this budget, which the step testbench must now judge at ss_hot.
   * - S1
     - mos_ss at -40 °C and 1.14 V is run only on the schematic. If layout stretches settling by the same 1.23 as at ss_hot, the block reads 8.6 ns there while every row passes.
     - medium
     - Before a release, ss_cold and the crossings are repeated on the extracted netlist with the step, gain and HD3 testbenches, and each failure is mended or listed.
     - The crossings study, extended to the extracted netlist. Not built yet (``jinsettle:study:crossings``).
   * - S2
     - The MDAC shorts only its outputs in P1, so the Miller capacitors keep the last residue and push the first-stage outputs apart, and the next P2 first drives towards the old residue.
     - medium
     - A transmission gate shorts X1A to X1B in P1. The step testbench precedes each P1 to P2 transition with the opposite full residue and a P1 of normal width.
     - ``benches/ota_memory.sp`` in the OTA characterisation (mdac_ota, Results) and ``tests/test_ota_memory.py`` at tt. With the short removed by the planted fault ``tests/faults/no_first_stage_short.patch``, that test read 260.5 mV between X1A and X1B after P1 and -21.53 mV at the end of the next P2 (run at commit c04dff9 on a patched copy), and the sign-off's faults check plants the same fault on every CI run. The step testbench part is not built yet (``mdac:spec:*``).
   * - S3
     - The noise testbench sizes its sources from a .noise run of the amplification phase and so leaves out the kT/C noise sampled in P1, 2kT/(4 C_u) = 6.2e-9 V² at 85 °C, 16 % of what 65 dB allows.
     - medium
     - .noise runs in the P1 state too and sizes sources for the input and top-plate switches, and the sampled noise is checked against 2kT/(4 C_u).
     - The noise testbench. Not built yet (``mdac:spec:*``, stretch row noise_snr).
