Design review
=============

The channel plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases through it and reported the faults that they could show. The table keeps each finding, the fix that went into the plan, and the test or run that covers it. A second reading of the revised plan added the three cases at the end. Each held for the plan and was checked by simulation during the first cut.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A pole-zero network ten times the feedback network (5 pF) loads the CSA and makes the CR stage slew on 1 pC at 100 fC. Peaking grows to 61 to 76 ns at 100 fC and the gain drops to 4.1 mV/fC.
     - serious
     - Cpz equals Cf times N with N of 1 or 2, and Mpz is N copies of Mf, so the CR stage takes at most 0.2 pC.
     - pulse bench, which prints peaking_ns for every charge up to 100 fC; walk bench
   * - 2
     - The CFD comparator has no rest state because both inputs sit on one DC node. With a negative offset it rests fired and out rises on the arm edge.
     - serious
     - The output is held unfired while arm is low, with f = 0.5 and a three-section RC delay. As built, the latch runs freely and its output is gated by arm, because releasing a held latch kicked the inputs.
     - channel and walk benches, which require exactly one pulse per charge; the run with a 3 mV source in series with one CFD input, of both signs, is not done yet and is listed
   * - 3
     - With a one-pole delay the walk is 1.3 to 3.4 ns per mV at 10 fC, so hysteresis and the worst of 16 offsets give 4 to 10 ns.
     - serious
     - Three-section delay of about 22 ns, preamp gain of 20 or more, offset sigma of 0.5 mV or less from large input devices.
     - walk_mismatch row, 16 seeds
   * - 4
     - A fixed threshold against a DC-coupled baseline spreads by 12 to 24 mV over seeds, so a 10 fC pulse arms late on one seed and arm sits high at rest on another.
     - serious
     - The arming comparator takes shaper_out minus the slow baseline average against thr minus vss.
     - walk bench, which prints the baseline, the threshold's distance from it and the rest states of arm and fire, and fails a seed with either high at rest
   * - 5
     - The plan's peaking spread at ss, 1.62 V, 85 C was low: with MIM capacitors in every pole it reaches 61.6 ns.
     - serious
     - MOS capacitors in the three poles, and a typical peaking near 49.5 ns. The crossings of passives against transistors are run once and listed where they miss.
     - peaking row at four corners; crossing runs before the corners close (not run yet)
   * - 6
     - csa_out sat below the floor of the fold sink and cascode at ss, 1.62 V, -20 C when the plan shifted it 0.3 V under the input.
     - serious
     - csa_out rests 0.1 V above the input, the shifted node csa_ls feeds Mf and Mpz, and the fold sink is a long-L NMOS over poly degeneration.
     - DC run of Vds minus Vdsat of M1, the fold sink, the cascode and the load, recorded in the design notes
   * - 7
     - Grounded MOS capacitors at a 0.5 V baseline leave strong inversion at ss, -20 C, so the last pole's capacitance moves within a pulse.
     - serious
     - MOS capacitors only on nodes held in strong inversion over their swing, and the gain after the last pole.
     - own row pole_cap_flatness, a C-V sweep of the pole capacitor at ss_1v62_m20C and ff_1v98_m20C
   * - 8
     - Benches could pass on a missed pulse: a stopped transient counted as no pulse, the walk took whatever crossings existed, and a failed measure kept its old value.
     - moderate
     - Each charge runs in a fresh plot that must reach its end, and must give exactly one pulse, else the bench prints a failing figure.
     - measurement tests on cases that must fail: out tied low, a run cut at 50 ns, a double pulse, a pulse on 1.5 fC, arm high at rest
   * - 9
     - The CPU time of the extracted channel was unsupported and could reach the CI limit.
     - moderate
     - One charge is timed at ss_1v62_m20C, the pulse bench keeps six charges, maxstep is 0.5 ns, each bench has its minutes, and no fault reruns the mismatch row.
     - timing run in the design notes, 3.2 s for one charge on the schematic, to be repeated once the core is extracted
   * - 10
     - The pole capacitors rest below strong inversion at ss_1v62_m20C. The CR stage and the poles rest at vcr (0.72 V) and fall with signal, while a grounded nfet_01v8 capacitor needs 0.9 V or more. A pfet_01v8_lvt capacitor returned to vdd varied by 15 % over 0.35 to 0.72 V there in a scratch C-V run of the schematic, not kept.
     - serious
     - The poles sit on thick-oxide native nfet capacitors at the CR level, which are inverted from 0.35 V up at every corner. No divider or level shift is needed.
     - own row pole_cap_flatness (2.46 % at ss_1v62_m20C, listed as a miss of the 2 % bar)
   * - 11
     - The CFD's nfet input pair has no headroom with its gates at 0.525 V at ss_1v62_m20C, and a pfet_01v8 pair at 100 fC would need its source above the supply.
     - serious
     - Both comparator inputs are coupled by MIM capacitors onto an nfet pair that rests near 1 V at every corner, so the shaper's baseline and swing no longer set the pair's headroom.
     - function and walk rows at ss_1v62_m20C, met
   * - 12
     - The noise budget omitted R1, the pole stages and the amplifiers. R1 of 40 kOhm at the CR virtual ground alone gives about 700 e at 85 C with N = 1, and with the other rows the total passes 1500 e.
     - serious
     - N = 2 with matched Mpz copies, and most of the gain moved into the CR stage (C1 = 0.25 pF). The row is still missed at 1920 to 2186 e. The largest shares after M1 are the NMOS mirrors of the shaper's amplifiers and the bias reference.
     - enc row at four corners (pending); noise_shares run in the design notes
