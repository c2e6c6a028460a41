Design review
=============

The channel plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases through it and reported the faults that they could show. The table keeps each finding, the fix that went into the plan, and the test or run that covers it. A second reading of the revised plan added findings 10 to 12, which held for the plan and were checked by simulation during the first cut. A review of the first cut as built, with its inner nodes probed and the channel driven as a detector drives it, and a further reading of the revision that followed, added findings 13 to 24. A review of the channel once its corners had closed, with its noise divided device by device and every printed figure of its benches read, and a reading of the revision that answered it, added findings 25 to 32. A review of the channel once its noise revision had landed, with a 1 pC hit probed at its gate nodes and two hits driven close together, and a reading of the plan for the peaking settings that followed, added findings 33 to 42. Each revision answers its findings, and each finding is covered by a row of the signoff run or by a recorded run.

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
     - channel and walk benches, which require exactly one pulse per charge; the cfd_offset run with a 3 mV source in series with one CFD input, of both signs (5.0 and 3.5 ns of walk at tt for +3 and -3 mV, recorded in the design notes)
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
     - peaking row at four corners; make crossings, recorded in the design notes, where the two passives-against-transistors crossings miss as expected and are listed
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
     - charge_time run of make records: 21.3 s for one charge at ss_1v62_m20C with the core extracted, 12.7 s with the schematic core
   * - 10
     - The pole capacitors rest below strong inversion at ss_1v62_m20C. The CR stage and the poles rest at vcr (0.72 V) and fall with signal, while a grounded nfet_01v8 capacitor needs 0.9 V or more. A pfet_01v8_lvt capacitor returned to vdd varied by 15 % over 0.35 to 0.72 V there in a scratch C-V run of the schematic, not kept.
     - serious
     - The poles sit on thick-oxide native nfet capacitors at the CR level, which are inverted from 0.35 V up at every corner. No divider or level shift is needed.
     - own row pole_cap_flatness (1.77 % at ss_1v62_m20C in this revision, where cr_out is coupled to poles near 0.75 vdd on nfet_01v8_lvt capacitors)
   * - 11
     - The CFD's nfet input pair has no headroom with its gates at 0.525 V at ss_1v62_m20C, and a pfet_01v8 pair at 100 fC would need its source above the supply.
     - serious
     - Both comparator inputs are coupled by MIM capacitors onto an nfet pair that rests near 1 V at every corner, so the shaper's baseline and swing no longer set the pair's headroom.
     - function and walk rows at ss_1v62_m20C, met
   * - 12
     - The noise budget omitted R1, the pole stages and the amplifiers. R1 of 40 kOhm at the CR virtual ground alone gives about 700 e at 85 C with N = 1, and with the other rows the total passes 1500 e.
     - serious
     - N = 2 with matched Mpz copies, and most of the gain moved into the CR stage (C1 = 0.25 pF). The row is still missed at 1920 to 2186 e. The largest shares after M1 are the NMOS mirrors of the shaper's amplifiers and the bias reference.
     - enc row at four corners (1536 e at ss_1v62_85C in this revision, pending after five recorded attempts); noise_shares run in the design notes
   * - 13
     - The pulse was shaped by the amplifiers. At 100 fC and tt csa_out reached 0.10 of its 0.16 V in 3 ns and crept to its rest over 50 ns, the output stage's summing node moved by 60 mV, and shaper_out undershot by 54 % of its peak (16 % at 10 fC). A positive 100 fC hit fired out on the rebound.
     - serious
     - A CSA with one dominant pole and no tail, shaper time constants near 15 ns set by poly resistors and capacitors, every amplifier fast against its pole with 60 deg or more, and an output stage that does not slew into its load.
     - own rows undershoot and polarity at every corner; shaper_stability
   * - 14
     - The reset current was fixed by Mf's saturation (13 to 35 nA), because Mf's gate replica followed csa_ls. A steady 35 nA input current, a 1 pC hit or a power-up left csa_out on its rail for 10 us to 0.5 ms.
     - serious
     - Mf's gate replica is referred to a copy of vcr, the M1 replica level, so Mf's and Mpz's conductance grows with stored charge. A native follower drives csa_ls, so the feedback devices no longer load csa_out.
     - own rows leakage, leakage_gain, overload and startup at every corner
   * - 15
     - The peaking spread followed M1's temperature drift through a CSA time constant near 10 ns, 55.6 to 67.0 ns between ss_1v62_m20C and ss_1v62_85C.
     - serious
     - A CSA fast against the shaping, and a peaking budget table with the typical peaking centred between the extremes.
     - peaking row at every corner; the budget table in the shaper notes
   * - 16
     - ENC could not close with time constants of 5.5 ns. The floor for M1 at 0.6 mA behind an ideal 50 ns CR-RC^3 is about 680 e at tt and 800 e at ss_1v62_85C.
     - serious
     - Time constants near 15 ns once the CSA is fast, and the gain placed ahead of the noisy nodes.
     - enc row at every corner, on the extracted core; noise_shares run of make records
   * - 17
     - After power-up the slow average started at 0 V and took about 25 us to reach the baseline, and out toggled and stayed high for 20 us.
     - moderate
     - A stuck timer in the arming comparator holds arm low once it has been armed longer than any pulse, so the average tracks the baseline after power-up or a baseline step.
     - own row startup at every corner
   * - 18
     - The arming threshold pair could lose its Vsd at ff, 1.62 V, 85 C with res high, with a load drop near 0.65 V.
     - moderate
     - Loads that drop about 0.35 V.
     - arming_trip run of the records, which prints Vds minus Vdsat of the pair (0.42 V or more at that crossing)
   * - 19
     - The CSA's PMOS load kept 9.5 mV over Vdsat at ff, 1.62 V, 85 C and 28 mV at ss, 1.62 V, -20 C.
     - moderate
     - A lower load cascode bias and a narrower, longer load.
     - headroom run of make records
   * - 20
     - A CSA reaching 95 % of its peak within 20 ns cannot be built at ss_1v62_85C with the real gm of M1.
     - serious
     - The aim became one dominant pole of 10 ns or less at ss_1v62_85C, carried in the peaking budget.
     - peaking row; the rise of csa_out recorded in the CSA notes
   * - 21
     - The shaper's accuracy and bandwidth need about 0.54 mA, which took the channel past 2.5 mW.
     - serious
     - The CSA's bias branches, the discriminator and the arming comparator give current back.
     - power row at tt
   * - 22
     - The ENC budget left out R1, the pole resistors and the bias network, about 1300 e with them.
     - serious
     - A budget with those rows, C1 and the pole capacitors sized from it.
     - enc row; noise_shares run
   * - 23
     - The overload case sat on its threshold: 5 us after 1 pC the average was still 27 mV high, so a 10 fC pulse armed only near its top.
     - serious
     - The average's input is opened while arm is high, so the part of a pulse above the threshold never reaches it.
     - own row overload at every corner
   * - 24
     - With a reset that grows with stored charge, Mf to Mpz mismatch of 8 um by 1 um devices gives 0.38 % INL at one sigma and 0.85 % at two.
     - moderate
     - Mf and Mpz of 100 um2 each (W 20 um, L 5 um).
     - own row inl_mismatch over 16 samples at tt
   * - 25
     - ENC missed at ss_1v62_85C (1536 e) because the input device took only 35 % of the output noise power there, against the CR amplifier 11 %, the fold sink 10 %, R1 9 %, the PMOS load 8 % and the stages after the CR network 23 %.
     - serious
     - Pole-zero ratio N = 2, a wider CR pair with a long lvt mirror and a thick-oxide second stage, more gain ahead of the poles on native pole capacitors, a fold sink over 0.47 V of degeneration and a PMOS load at L = 2 um with bias generators that track the corner.
     - enc row at every corner; noise_shares by budget group at tt_1v80_27C and ss_1v62_85C in make records
   * - 26
     - A 1 pC hit fired out twice at every corner (64 and 538 ns after the hit at tt_1v80_27C), which the overload bench printed as overload_first_pulses = 2 and no row judged.
     - serious
     - out fires once for each arm period. A latch in the arming cell, set once the first fire ends and cleared by a low arm, gates out.
     - own row overload_once at every corner; the overload row (a 10 fC hit 5 us later fires once) stays
   * - 27
     - The peaking row held by 0.08 ns at ff_1v98_m20C and 0.23 ns at ss_1v62_85C, so any change to a time constant could break it.
     - moderate
     - The third pole on a native capacitor behind a fourth follower was tried and cost 165 e at ss_1v62_85C, so it was not taken. The time constants are centred between the extremes instead, which leaves about 0.7 ns at each end.
     - peaking row at every corner; make crossings
   * - 28
     - At ff, 1.62 V, 85 C the arming comparator tripped at 6.6 mV for a 15 mV thr, so 1.5 fC fired.
     - serious
     - Longer loads keep the second stage's pair out of triode at that crossing, a larger threshold pair and more second-stage current hold the trip spread, and the mirror is unchanged.
     - make crossings (channel bench at the seven crossings); arming_trip runs of make records at tt_1v80_27C over 16 samples and at the crossing
   * - 29
     - The first noise budget (1200 e) could not be reached by its levers, which taken to their limits leave about 1440 e.
     - serious
     - A target of 1300 e with N = 2 as the main step. The channel reaches 1344 e at ss_1v62_85C, so the aim is not met there, and its attempts are recorded in the design notes.
     - enc row; noise_shares at ss_1v62_85C
   * - 30
     - The peaking-margin step had no working lever, because a faster CSA widens the spread and neither C1 nor C3 can hold a MOS capacitor in inversion.
     - serious
     - The third-pole move was tried as the budget proposed and costs 165 e, so the margin comes from centring the time constants (finding 27).
     - peaking row; make crossings
   * - 31
     - The headroom limits were placed at the wrong crossings, and were read at rest only.
     - moderate
     - The headroom run reads every listed device at rest and over a 100 fC pulse at ss, 1.62 V, -20 C and at ff, 1.62 V, 85 C.
     - headroom run of make records at both crossings
   * - 32
     - The 52 e rise of the earlier arming attempt was blamed on the comparators' loading of shaper_out, which carries 0.02 to 0.03 % of the noise power.
     - moderate
     - The comparison found the gain and the rest states unchanged outside the arming cell. The rise came from the noise analysis itself. Mf rests at exactly zero Vds, where the kit's model takes its small-signal stamp in either orientation by the sign of a rounding residue, so .noise and .ac had two solutions about 3 % apart and the pivot order chose one. The bench fixture now draws 100 pA of strip leakage, which fixes the orientation.
     - noise bench at every corner; the check of .ac against a transient sine recorded in the channel notes
   * - 33
     - The peaking held by 0.70 ns at ff_1v98_m20C (40.70 ns) and 0.71 ns at ss_1v62_85C (59.29 ns). Two of the four time constants are poly against MIM, so the passives alone span the whole window, and every further peaking setting inherits that spread.
     - moderate
     - No time constant can leave the MIM at an affordable cost (findings 27 and 40). The window stays centred, and each setting's rows judge its own spread. The crossings of passives against transistors stay out of reach and are listed.
     - peaking row at every corner; make crossings; the peaking rows of the further settings, listed until they are built
   * - 34
     - The latch that gave one pulse per arm period blocked a second hit while arm was high. Two 50 fC hits 100 and 125 ns apart fired the CFD twice and out once at tt_1v80_27C and ss_1v62_85C, and out fired twice only from 150 and 175 ns.
     - moderate
     - An overload flag on csa_out in place of the latch, so that the CFD fires once per crossing again and the second crossing of a 1 pC hit is still removed.
     - own rows double_hit (125 ns or less) and double_hit_extra at every corner; overload_once and overload rows
   * - 35
     - The dynamic node seen_b of that latch, which floated while arm was high, had no hold capacitor, because the device meant for it had its drain on the node and its gate at vss.
     - moderate
     - The node went away with the latch.
     - overload_once row; double-hit bench
   * - 36
     - CI took 26.6 minutes against the 30 minutes aimed at before any peaking setting was added, and three benches ran 16 mismatch samples each.
     - moderate
     - One mismatch run per sample. The walk bench also runs 0 and 1.5 fC and gives function, INL, walk and arm lead, and the channel and pulse benches run no samples.
     - function_mismatch, inl_mismatch, walk_mismatch and arm_lead_mismatch rows from the walk bench; the wall time of make test in the README
   * - 37
     - The arm lead fell from 11.1 to 7.25 ns at ff_1v98_m20C and to 6.45 ns in the worst mismatch sample, because the larger threshold pair and loads slowed the arming comparator's first stage. A 10 fC pulse armed 24 to 36 ns after it crossed thr.
     - moderate
     - A faster first stage, with the arming delay printed at every corner.
     - own row arm_delay (15 ns or less) at every corner; arm_lead and arm_lead_mismatch rows
   * - 38
     - Time constants scaled by (1 + code)/2 give 34, 49, 64 and 78 ns at tt with the gain at 0.77, 1.00, 1.08 and 1.11 of code 1's, because the CSA's pole and the CR amplifier's closed loop do not scale. A true 25 ns needs time constants at 0.24 of code 1's and keeps 0.48 of the gain.
     - serious
     - Each setting's units chosen from the fitted model, Rf switched to hold the gain, and the shortest setting near 35 ns.
     - gain and peaking rows of every setting, listed until they are built
   * - 39
     - At the shortest setting the arming comparator as built arms after the CFD crossing at 10 fC, because the trip crossing moves by about 6 ns while the CFD crossing moves by about 20 ns.
     - serious
     - The faster arming first stage of finding 37, with arm lead and function judged at every setting.
     - arm_delay row; arm_lead and function rows of every setting, listed until they are built
   * - 40
     - A T network in Rin without C3 cannot meet bandwidth and noise together. Above the pole the feedback factor falls to 0.157, so the output amplifier would need about 450 MHz of gain-bandwidth (0.8 mA), and its noise would then give about 1530 e.
     - serious
     - The third pole stays Rf with C3, and the window stays as built (finding 33).
     - attempt 10 of the shaper notes; peaking row
   * - 41
     - An open native bank's source and drain rest at vss through leakage, and a 0.34 V fall of the pole at 100 fC pulls them below vss, which forward-biases the junction and engages the bank near the peak.
     - moderate
     - A pfet holds an open bank's source and drain at vdd, and the C-V bench gains an open bank.
     - pole_cap_flatness row with an open bank and INL of every setting, listed until they are built
   * - 42
     - The first ENC estimates per setting were off. At the shortest setting series noise rises only 1.23 times against the fixed CSA pole while the later stages rise 1.84 times, for about 1.9 to 2.0 ke at ss_1v62_85C.
     - moderate
     - ENC of every setting from the noise bench, printed. Only the 50 ns setting has a limit.
     - noise run of every setting, listed until it is built
   * - 43
     - At ff, 85 C, res and cap low, xaoo rested in triode and ENC read 1564 and 1531 e.
     - moderate
     - xaos at the mirror's density, fold sink 4 % wider. ENC unmet after three attempts.
     - fast_hot rows; twelve-crossing headroom run
   * - 44
     - The datasheet gave thr as a 3 fC threshold and the overload flag from 0.5 pC, and did not define the gain.
     - moderate
     - Gain and INL defined; thr and flag statements corrected.
     - channel bench; datasheet Results section
