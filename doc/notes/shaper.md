# Shaper design notes

The shaper is a CR stage and three RC poles. The first two poles are a poly resistor into a native MOS capacitor behind a unity follower. The third is Rf with C3 in the feedback of the inverting output stage, which a third follower drives through Rin. Every time constant is a res_high_po against a capacitor. The amplifiers only buffer and add gain.

The CR stage takes Cpz (eight MIM units, twice Cf) and Mpz (two separate copies of Mf, gate vgf, well at csa_ls) into the virtual ground vg of a two-stage amplifier held at vcr, so the pole-zero ratio N is 2. R1 and C1 sit in its feedback. C1 is two MIM units of 6.28 um (about 0.16 pF), so Cpz/C1 is 7.6, 1.35 times the ratio of the single-unit stage, and the signal ahead of the poles is large against their noise. R1 (55.5 um of poly) sets R1 C1 near 9.7 ns at tt_1v80_27C. cr_out rests at vcr and falls by N Q/C1 times the CR response, to about 0.3 V at 100 fC at ss_1v62_m20C.

The CR amplifier's pair is pfet_01v8_lvt, w = 80 um, l = 0.5 um, at 42 uA each. Its mirror is nfet_01v8_lvt, w = 8 um, l = 4 um, over 2 um of poly in each source, whose gm is a third of the pair's. The second stage (xa0s) is a thick-oxide nfet_g5v0d10v5 of w = 30 um, l = 0.5 um at 60 uA. Its threshold is about 0.25 V above an nfet_01v8's, so its gate sits at the mirror's level while it needs only 0.07 to 0.11 V of vdsat, and it keeps 0.21 V over vdsat at the peak of a 100 fC pulse at ss_1v62_m20C. The systematic offset is -0.6 to -8.1 mV over the corners (-5.2 mV at tt_1v80_27C). That offset is the Vds of Mpz at rest, while Mf rests at zero Vds, and it sets how far the zero tracks after a positive hit. The Miller zero resistor is 7 um of poly.

The pole nodes sit near 0.75 vdd, while cr_out rests at vcr (0.71 to 1.22 V). cr_out is therefore coupled through Ccc (4 pF MIM) into x0, which is held at vhi by four long pfets in triode (w = 0.42 um, l = 15 um each, gates near vss). The chain sets a high-pass of a few microseconds, and every pulse leaves x0 displaced by its area over that time constant, which the output stage multiplies by Rf/Rin. The chain is long for that reason, and its thermal noise in the shaper band falls as its resistance grows.

A long chain cannot charge Ccc to vhi - vcr after power-up in time, so an assist pfet (xsu, w = 1 um, l = 0.5 um) shorts x0 to vhi while the supply comes up. Its gate is the output of a small inverter whose input por is lifted to vdd through a MIM capacitor (xsuc) during the ramp and drained by four series nfets (w = 2 um, l = 20 um) on bn. The inverter flips some 30 to 45 us after the ramp, when the CSA has left its rail and cr_out has settled. In normal operation por sits at vss and the assist is off with its gate at vdd.

The pole capacitors are native nfet_03v3_nvt devices (w = 260 um, l = 0.9 um, 0.74 pF). Their threshold is near zero, so they stay in strong inversion over the whole swing of p1 and p2 (up to 0.34 V at 100 fC), and they move by under 1.3 % over the corners. Each pole resistor is 12.1 um of poly (12.7 kOhm). The first follower runs its pair at 15 uA a side and its sink at 50 uA, because x0 falls by up to 0.5 V in 6 ns at ff_1v98_m20C and the follower must sink Ra's current and its own Miller current on that edge. The second follower keeps 10 uA a side and a 31 uA sink. Every nfet sink mirrors bn, whose reference now runs at half the old current density, so the sinks keep about 0.13 V of vdsat and the followers' tails keep 67 mV or more at the peak of a 100 fC pulse at ss_1v62_m20C.

The third follower drives Rin into the output stage's virtual ground fo. Rf is four units of res_high_po (w = 0.69 um) in series and Rin one unit of 5.96 um, so Rf/Rin = 2.7, and C3 (23.8 um MIM) across Rf makes the third pole. The output stage's noise gain is 3.7 below that pole and falls to 1 above it. Its pair (nfet_01v8_lvt, w = 40 um, 30 uA each) is compensated by 0.5 pF with a 1.5 um poly zero resistor. Rin carries the rest level difference between p3 and shaper_out (about 70 uA at tt), sourced by the third follower and sunk by the output stage's 130 uA sink, and the output pfet rests near 60 uA. The baseline is vvg (1 + Rf/Rin) - p3 Rf/Rin. vvg is about 0.61 vdd, and both vhi and vvg come from one filtered resistor string on vdd. The vvg filter capacitor is 800 um2 of nfet_01v8_lvt, because its kT/C noise reaches the output at the full output gain.

## Ports

| Port | Direction | Use |
|---|---|---|
| csa_out | input | CSA output, rises by Q/Cf for negative input charge |
| csa_ls | input | CSA output shifted down by 0.1 V, source and well of Mpz |
| vgf | input | gate bias of Mf, shared by Mpz |
| vcr | input | M1 replica level, the CR stage's virtual ground |
| shaper_out | output | shaped pulse, rests near 0.5 V, rises for negative charge |
| ib | input | 10 uA sink from the bias network, mirrored here |
| vdd, vss | supply | 1.62 to 1.98 V |

The ports are unchanged from the first cut of this revision.

## Results

Figures are from `signoff sim signoff/baofe.toml BENCH --corner CORNER --samples 0` (csa_core extracted, the other blocks from their schematics, build/shaper_fin_BENCH_CORNER). The ENC column gives the noise bench as it runs and, in brackets, the same bench with the CFD latch regularised (see "ENC moved with netlist changes that do not touch the signal" below), which is the figure used to compare designs.

| Corner | Gain (mV/fC) | INL | Peaking (ns) | Undershoot | ENC (e) | Worst shaper loop | CSA loop | Pole C spread |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27C | 5.05 | 0.20 % | 48.87 to 49.71 | 0.3 to 0.7 % | 1224 (1253) | 67.9 deg | 89.4 deg | |
| ss_1v62_85C | 4.79 | 0.07 % | 58.22 to 59.48 | 0.6 to 1.1 % | 1418 (1418) | 70.5 deg | 89.4 deg | |
| ss_1v62_m20C | 5.05 | 0.13 % | 52.13 to 52.76 | 0.2 to 0.5 % | 1010 (996) | 69.6 deg | 92.5 deg | 0.83 % |
| ff_1v98_m20C | 5.08 | 0.37 % | 40.66 to 41.43 | 0.2 % | 1160 (1160) | 65.2 deg | 89.8 deg | 0.54 % |

The channel draws 2.33 mW at tt_1v80_27C (power bench), against 2.36 mW before this revision. At every corner the polarity bench gives no pulse for a positive 100 fC hit, the start-up bench is met with out quiet from 50 us, the overload bench fires once for the 10 fC hit after 1 pC (the 1 pC hit itself still fires twice, as before), the leakage bench fires once with the 10 fC gain within -1.7 to +2.0 %, and the channel bench is met. Walk is 0.73 to 1.00 ns with arm 10.8 to 16.1 ns ahead of out at 10 fC. The model bench agrees within 0.46 % at tt_1v80_27C and 0.74 % at ss_1v62_85C.

Over 16 mismatch samples at tt_1v80_27C (`--samples 16`, build/shaper_fin_mc_pulse, _channel and _walk) INL is 0.11 to 0.31 %, the channel bench is met in every sample, walk is 0.02 to 2.03 ns and arm leads out by 11.2 to 15.3 ns at 10 fC.

At ss_1v62_85C the output noise divides as follows (runs/noise_shares.sp, build/shaper_fin_ns, csa_core extracted), in e rms of the 1418 e total: csa_core 950, the rest of the CSA 715, CR amplifier 339, R1 305, the stages after the CR network 599, bias 155, Mpz 72, the rest 40. Before this revision the shaper's three rows were 502, 468 and 741 e.

Headroom was read from a scratch transient of a 100 fC pulse that records Vds minus Vdsat of every amplifier device (scratch/hr.sp, not kept). At ss_1v62_m20C the smallest margins are the first follower's tail (67 mV at the peak) and xa0s (0.21 V at the peak). At ff, 1.62 V, 85 C every follower device and xa0s keep 0.17 V or more. The output stage's mirror output (xaoo) is 80 mV into triode at rest there, as it was before this revision (89 mV).

## Peaking budget

Each time constant's corner factor was taken from the kit with runs/corner_factors.sp (a MIM unit for C1, a 20 um MIM for C3, the native pole capacitor at 1.2 V). The CSA column is the 10 to 90 % rise of csa_out at 1 fC divided by 2.2 (scratch probe of inner nodes, not kept). The model bench fits 12.1 ns at tt_1v80_27C and 13.4 ns at ss_1v62_85C for the same rise. The peaking column is the whole channel's (pulse bench, range over charges).

| Corner | R | MIM | MOS C | R1 C1 | pole RC | Rf C3 | CSA rise (ns) | Peaking (ns) |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27C | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 9.8 | 48.87 to 49.71 |
| ss_1v62_85C | 1.137 | 1.139 | 0.987 | 1.295 | 1.122 | 1.280 | 11.1 | 58.22 to 59.48 |
| ss_1v62_m20C | 1.079 | 1.139 | 0.994 | 1.229 | 1.073 | 1.214 | 8.9 | 52.13 to 52.76 |
| ff_1v98_m20C | 0.864 | 0.871 | 1.013 | 0.753 | 0.876 | 0.762 | 9.1 | 40.66 to 41.43 |

Two time constants (R1 C1 and Rf C3) are poly against MIM and move by 0.75 to 1.30, and the two RC poles move by 0.88 to 1.12. The extreme ratio is 1.463 (59.48 over 40.66 ns), so the row holds with 0.66 ns to spare at ff_1v98_m20C and 0.52 ns at ss_1v62_85C, and the typical peaking (49.3 ns at the middle of its range) sits near the middle of the extremes (50.1 ns). Two changes narrowed the ratio from 1.49: the native capacitors move slightly against the poly, and the slower CSA at N = 2 adds a lag that is nearly the same at every corner.

At the crossings of runs/crossings.toml (pulse bench, csa_core extracted, build/shaper_fin_pulse_CROSSING) the peaking is 51.14 to 51.95 ns at ss, 1.98 V, -20 C, 46.93 to 48.07 ns at ff, 1.62 V, 85 C, 38.33 to 38.83 ns at ss with res and cap low, 1.62 V, -20 C, 43.71 to 44.09 ns at ss with res and cap low, 1.62 V, 85 C, 54.89 to 55.73 ns at ff with res and cap high, 1.98 V, -20 C, and 63.12 to 63.32 ns at ff with res and cap high, 1.98 V, 85 C. The two passives-against-transistors misses stand as before (37.98 and 63.38 ns). Gain is 4.34 to 5.23 mV/fC and INL 0.37 % or less at every crossing.

## Noise

ENC is the integrated output noise of the noise bench over the peak gain of a 1 fC transient, with the core extracted. Each attempt below was run on a scratch copy of the shaper with the noise bench regularised at the CFD latch (scratch/noiser.sp, not kept), at the four corners, and the same deck gives 1394, 1588, 1134 and 1282 e for the shaper before this revision (the noise bench printed 1359, 1536, 1134 and 1282 e for it).

| Attempt | Change | tt_1v80_27C | ss_1v62_85C | ss_1v62_m20C | ff_1v98_m20C |
|---|---|---|---|---|---|
| 6 | N = 2 alone (eight Cpz units, two Mpz, C1 doubled, R1 halved), time constants cut by 6 % for the slower CSA | 1354 e | 1569 e | 1123 e | 1274 e |
| 7 | CR amplifier alone: pair twice as wide at 1.5 times the current, long lvt mirror, thick-oxide second stage | 1373 e | 1564 e | 1111 e | 1263 e |
| 8 | 7 with Cpz/C1 1.35 times higher, output gain lowered to match, native pole capacitors, bn at half density | 1260 e | 1474 e | 1051 e | 1190 e |
| 9 | 8 with a stronger first follower and a 130 uA output sink | 1295 e | 1411 e | 1044 e | 1215 e |
| 10 | 9 with the third pole on a native capacitor behind a fourth follower, C3 removed | 1352 e | 1576 e | 1125 e | 1297 e |
| 11 | 9 with the time constants 2.5 % longer, Ccc 4 pF, vvg's filter doubled and Rin 5 % shorter, N = 1 | 1231 e | 1439 e | 1021 e | 1191 e |
| 12, adopted | 11 with N = 2 (eight Cpz units, two Mpz, C1 two units), time constants cut by 8 % for the slower CSA | 1253 e | 1418 e | 996 e | 1160 e |

Attempt 8 gave INL of 1.64 % at ff_1v98_m20C, and attempts 8 and 9 peaked from 39.6 and 39.1 ns there, so neither was kept as it stood. Attempt 10 is the third-pole move of the peaking budget. It adds 165 e at ss_1v62_85C, because the fourth follower, Rin and the output stage then see no pole after them and their noise reaches the output over the output stage's whole bandwidth. With C3 kept at a quarter of its area as a fast fourth pole, the same structure gave 1530 e with the peaking at 62.7 ns at ss_1v62_85C. The third pole therefore stays as Rf with C3.

## Failures met

**Standard pfet mirrors in the followers.** pfet_01v8 loads of w = 8 um, l = 1 um needed 1.2 V of Vsg at 10 uA, so the input pairs sat in triode and each follower was 45 to 60 mV off. Their loads and output devices are pfet_01v8_lvt now (scratch operating point, tt_1v80_27C).

**Operating point NaN at ss_1v62_m20C.** An nfet_01v8 of w = 0.42 um, l = 20 um as the replica's sink made every node NaN at that corner, in operating point and with uic alike. It is w = 1 um now.

**Loaded followers.** With 7 kOhm and 2 pF poles, the followers' 30 uA sinks limited the falling edge, and the 100 fC pulse lost up to 8 % at the second pole at ff_1v98_m20C (INL 2.9 %). The poles are now 14 kOhm and 0.74 pF, which halves that current. INL at ff_1v98_m20C is still 1.61 %.

**Stand-in return currents.** A CSA stand-in whose output source was referred to vcr through a voltage source sent its current into vcr, and vcr followed the input. Every stand-in level is now a controlled copy.

**Slow x0 after power-up.** With five triode pfets of l = 20 um and Ccc of 1 pF, x0 recovered from the CSA's rail excursion with a time constant near 13 us, and shaper_out was still 70 mV high 35 us after the ramp (scratch start-up probe, tt_1v80_27C). Two devices of l = 7.5 um with 2 pF settle x0 by 20 us.

**Chain noise.** Cutting the chain to half its resistance with Ccc of 1 pF put each chain device at 2.5 % of the channel's noise power (noise_shares, build/shaper2/ns1). Doubling Ccc keeps the chain out of the top of the list.

**CR loop margin.** The longer, degenerated mirror took the CR amplifier's margin to 57.9 deg at ff_1v98_m20C (build/shaper2/sl3). Its zero resistor is now 3 um instead of 2 um, which gives 60.9 deg.

**Output stage compensation.** With Rf and C3 in feedback the output stage's loop closes near unity gain. Compensation of 2 pF crossed at 11 MHz with 118 deg, 0.5 pF crosses at 83 MHz with 87 deg (shaper_loop, tt_1v80_27C).

**Rebound after a positive hit.** A positive 100 fC hit left x0, y and the poles 3 to 4 mV below rest for microseconds, and the output stage's gain of 5.4 made that an 18 mV rebound at shaper_out 190 ns after the hit, which armed and fired out (polarity, tt_1v80_27C, extracted core, build/shaper2/pol). Two thirds came from the high-pass of Ccc and the old chain (2 x l = 7.5 um, about 2.6 us), which displaced x0 by the pulse's area over that time constant and more so upward, where the triode chain conducts harder. The rest was a tail of cr_out, because the CR amplifier's systematic offset of 14 mV put Mpz at 14 mV of Vds at rest while Mf rests at zero, so the zero tracked worse for positive hits. The chain is now four times longer and xa0s is w = 4 um, l = 1 um (offset 6.8 mV), which leaves 4.5 to 6.6 mV of rebound (scratch probe scratch/shaper3/pol.sp, not kept, and polarity, build/shaper3/f_polarity). Clipping of the output stage near 0.1 V was seen but does not set the tail.

**CR margin with the weaker second stage.** xa0s of w = 4 um, l = 1 um took the CR amplifier to 55.8 deg at ff_1v98_m20C with the 3 um zero resistor (shaper_loop, build/shaper3/sl1). 7 um gives 63.9 deg.

**Long chain at start-up.** With the long chain alone, x0 ramped toward vhi at about 12 mV/us once the CSA left its rail, because the chain saturates, and was still 0.3 V low at 100 us at ss_1v62_m20C (scratch start-up probe, build/shaper3/su2_ssc). The assist described above fixes it.

**Timer sink at ss_1v62_m20C.** nfets of w = 0.42 um, l = 20 um in the assist's sink stopped the start-up transient at its first step at ss_1v62_m20C (timestep too small, build/shaper3/su3_ssc), the same trap as the replica's sink. They are w = 1 um now. Note also that pfet_01v8 has no bin above l = 20 um, so the chain is four devices of l = 15 um.

**Noise of the late stages.** With C1 of one Cpz unit the CR stage's gain was 4 and the output stage's 5.4, so the followers, the pole resistors and the output stage took most of the shaper's noise, and the channel gave 1543 e at tt_1v80_27C and 1762 e at ss_1v62_85C (noise, build/shaper3/f_noise, extracted core). C1 is now a single MIM of 7.3 um (0.111 pF), R1 is lengthened to keep R1 C1, and Rin to bring the output gain to 3.3, which gave 1359 e and 1536 e. cr_out now swings further below vcr, and INL at ss_1v62_m20C stays at 0.25 %. The output level vvg moved from 0.669 to 0.6425 vdd to keep the baseline near 0.5 V with the lower gain.

**N = 2 alone.** Eight Cpz units load csa_out with 0.6 pF more, so the CSA's rise grows from about 8 to 11 ns at ss_1v62_85C and the peak falls by 7 % there once the time constants are trimmed back into the window. R1's share fell from 468 to 353 e, but the stages after the CR network rose from 741 to 806 e and the CR amplifier stayed at 499 e, so ENC at ss_1v62_85C fell only from 1588 to 1569 e (attempt 6). N = 2 pays more once the later stages are quiet. Against attempt 11 it gains 21 e at ss_1v62_85C, 25 e at ss_1v62_m20C and 31 e at ff_1v98_m20C and narrows the peaking ratio, and it loses 22 e at tt_1v80_27C.

**ENC moved with netlist changes that do not touch the signal.** A 1 MOhm resistor and 1 fF capacitor on a node of their own, added to the shaper, took the noise bench at ss_1v62_85C from 1536 to 1588 e. The AC transfer to shaper_out at 1 MHz came out 274.9 or 303.0 kV/A depending on pivoting, against 293.0 kV/A from a 14 us transient with a 1 MHz sine (scratch decks, not kept), and the two noise figures are those two solutions. The CFD's decide and latch nodes rest at an AC gain near 1e10 V/A, which leaves the channel's matrix ill-conditioned. With 100 kOhm across latch_a and latch_d and 1 MOhm from decide to vss in a scratch copy of the noise bench, a shaper with and without the extra node gives one figure (1393.0 and 1392.7 e, schematic core), and that figure is the upper solution (1588 e for the shaper before this revision). The ENC attempts above come from that copy. The adopted shaper lands on the same branch in the noise bench at ss_1v62_85C and ff_1v98_m20C, 29 e low at tt_1v80_27C and 14 e high at ss_1v62_m20C. The cause was found afterwards in Mf, which rests at exactly zero Vds, where the kit's model takes its small-signal stamp in either orientation (channel notes, "The noise analysis had two solutions"). The lower solution is the consistent one, so the attempts below, all taken on the upper one, read 2 to 4 % above their consistent figures, and their order stands. The bench fixture now draws 100 pA of strip leakage, which leaves one solution, and the latch regularisation is no longer needed.

**Wider pair, same mirror.** Doubling the CR pair's width and 1.5 times its tail current with the old nfet_01v8 mirror of w = 4 um, l = 2 um put n0d at 1.24 V at tt_1v80_27C and the pair 54 mV from triode at ss_1v62_m20C, moved the offset to -16 mV, and cut the gain at ss_1v62_85C by 3 % (scratch operating point and noise bench). A first long lvt mirror (l = 6 um over 4 um of poly) left -24 mV of offset at ss_1v62_85C. The mirror is l = 4 um over 2 um of poly now, with the thick-oxide second stage matched to its gate level.

**Second stage headroom.** The old xa0s (nfet_01v8, w = 4 um, l = 1 um) needed 0.24 V of vdsat at 0.95 V of gate, so cr_out could fall only to about 0.3 V at ss_1v62_m20C, which left no room for a larger CR gain. An nfet_01v8_lvt mirror with an nfet_01v8 second stage of w = 8 um left -58 mV of offset and the pair in triode at ss_1v62_m20C, because the two thresholds differ by only 50 to 75 mV. The thick-oxide device solves it.

**Follower slewing at ff_1v98_m20C.** With the larger CR gain the first follower, at 10 uA a side and a 31 uA sink, fell behind x0's edge by 40 % in the first 10 ns of a 100 fC pulse and then overshot by 20 %, and INL at ff_1v98_m20C rose to 1.64 % (pulse bench, attempt 8). Its pair now runs at 15 uA a side with a 50 uA sink, which gives 0.37 %.

**Lvt pole capacitors over the larger swing.** An nfet_01v8_lvt capacitor of w = 24 um, l = 4 um loses about 3 % over a 0.34 V fall from 1.215 V at ss_1v62_m20C (scratch C-V, not kept), against the row's 2 %. The native device loses 0.8 % over 0.35 V there, at 2.6 times the area for the same capacitance.

**Second vvg filter.** A 300 um series resistor with a second filter capacitor at vvg left ENC at ss_1v62_85C unchanged (1590 against 1588 e), because vvg's noise is the kT/C of its filter and reaches the output below 1 MHz, where the shaper does not cut it. The filter capacitor is doubled instead (5 e at ss_1v62_85C).

**Wide gate stopper at vg.** A 5.73 um wide xsg0 would take its 94 e to about 45 e, a gain of 3 e at ss_1v62_85C, but the stability bench's injection assumes stoppers of one size and found no unity crossing for the CR loop with it. It stays 1.41 um wide.

## Open items

- ENC is 1418 e at ss_1v62_85C (1253 e at tt_1v80_27C), with the CR amplifier at 339 e, R1 at 305 e and the stages after the CR network at 599 e. The largest single items left in the shaper are the pole resistors (154 and 173 e), the output stage's pair (160 and 166 e) and the second and third followers' pairs (141 to 146 e each).
- The peaking ratio is 1.46. Moving the third pole onto a MOS capacitor costs about 165 e at ss_1v62_85C (attempt 10), so the margins stay near 0.5 ns.
- The output stage's mirror (xaoo) is in triode at rest at ff, 1.62 V, 85 C. A wider mirror would fix it at some noise.
