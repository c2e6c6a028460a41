# Shaper design notes

The shaper is a CR stage and three RC poles. The first two poles are a poly resistor into a native MOS capacitor behind a unity follower. The third is Rf with C3 in the feedback of the inverting output stage, which a third follower drives through Rin. Every time constant is a res_high_po against a capacitor. The amplifiers only buffer and add gain.

The CR stage takes Cpz (eight MIM units, twice Cf) and Mpz (two separate copies of Mf, gate vgf, well at csa_ls) into the virtual ground vg of a two-stage amplifier held at vcr, so the pole-zero ratio N is 2. R1 and C1 sit in its feedback. C1 is two MIM units of 6.28 um (about 0.16 pF), so Cpz/C1 is 7.6, 1.35 times the ratio of the single-unit stage, and the signal ahead of the poles is large against their noise. R1 (55.5 um of poly) sets R1 C1 near 9.7 ns at tt_1v80_27C. cr_out rests at vcr and falls by N Q/C1 times the CR response, to about 0.3 V at 100 fC at ss_1v62_m20C.

The CR amplifier's pair is pfet_01v8_lvt, w = 80 um, l = 0.5 um, at 42 uA each. Its mirror is nfet_01v8_lvt, w = 8 um, l = 4 um, over 2 um of poly in each source, whose gm is a third of the pair's. The second stage (xa0s) is a thick-oxide nfet_g5v0d10v5 of w = 30 um, l = 0.5 um at 60 uA. Its threshold is about 0.25 V above an nfet_01v8's, so its gate sits at the mirror's level while it needs only 0.07 to 0.11 V of vdsat, and it keeps 0.21 V over vdsat at the peak of a 100 fC pulse at ss_1v62_m20C. The systematic offset is -0.6 to -8.1 mV over the corners (-5.2 mV at tt_1v80_27C). That offset is the Vds of Mpz at rest, while Mf rests at zero Vds, and it sets how far the zero tracks after a positive hit. The Miller zero resistor is 7 um of poly.

The pole nodes sit near 0.75 vdd, while cr_out rests at vcr (0.71 to 1.22 V). cr_out is therefore coupled through Ccc (4 pF MIM) into x0, which is held at vhi by four long pfets in triode (w = 0.42 um, l = 15 um each, gates near vss). The chain sets a high-pass of a few microseconds, and every pulse leaves x0 displaced by its area over that time constant, which the output stage multiplies by Rf/Rin. The chain is long for that reason, and its thermal noise in the shaper band falls as its resistance grows.

A long chain cannot charge Ccc to vhi - vcr after power-up in time, so an assist pfet (xsu, w = 1 um, l = 0.5 um) shorts x0 to vhi while the supply comes up. Its gate is the output of a small inverter whose input por is lifted to vdd through a MIM capacitor (xsuc) during the ramp and drained by four series nfets (w = 2 um, l = 20 um) on bn. The inverter flips some 30 to 45 us after the ramp, when the CSA has left its rail and cr_out has settled. In normal operation por sits at vss and the assist is off with its gate at vdd.

The pole capacitors are native nfet_03v3_nvt devices (w = 260 um, l = 0.9 um, 0.74 pF). Their threshold is near zero, so they stay in strong inversion over the whole swing of p1 and p2 (up to 0.34 V at 100 fC), and they move by under 1.3 % over the corners. Each pole resistor is 12.1 um of poly (12.7 kOhm). The first follower runs its pair at 15 uA a side and its sink at 50 uA, because x0 falls by up to 0.5 V in 6 ns at ff_1v98_m20C and the follower must sink Ra's current and its own Miller current on that edge. The second follower keeps 10 uA a side and a 31 uA sink. Every nfet sink mirrors bn, whose reference now runs at half the old current density, so the sinks keep about 0.13 V of vdsat and the followers' tails keep 67 mV or more at the peak of a 100 fC pulse at ss_1v62_m20C.

The third follower drives Rin into the output stage's virtual ground fo. Rf is four units of res_high_po (w = 0.69 um) in series and Rin one unit of 5.96 um, so Rf/Rin = 2.7, and C3 (23.8 um MIM) across Rf makes the third pole. The output stage's noise gain is 3.7 below that pole and falls to 1 above it. Its pair (nfet_01v8_lvt, w = 40 um, 30 uA each) is compensated by 0.5 pF with a 5 um poly zero resistor. The output device xaos (pfet_01v8_lvt, w = 30 um, l = 1 um) has the mirror's length and runs within a factor of 2.5 of its current density, so nao rests about a mirror's Vsg below vdd and the mirror output xaoo stays saturated at every crossing of supply and temperature. Rin carries the rest level difference between p3 and shaper_out (55 to 90 uA over the crossings), sourced by the third follower and sunk by the output stage's 130 uA sink, and xaos carries the rest (39 to 74 uA). The baseline is vvg (1 + Rf/Rin) - p3 Rf/Rin. vvg is about 0.62 vdd, and both vhi and vvg come from one filtered resistor string on vdd. shaper_out then rests near 0.45 V at 1.62 V and 0.54 V at 1.98 V at every process and temperature, and the arming comparator's pair device on avg needs that level at the peak of 100 fC when hot. The vvg filter capacitor is 800 um2 of nfet_01v8_lvt, because its kT/C noise reaches the output at the full output gain.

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

Figures are from the signoff run of the circuits of commit 82e8cf7 (signoff/baofe.toml at the four corners and signoff/fast_hot.toml at ff with res and cap low, 85 C), csa_core extracted and the other blocks from their schematics.

| Corner | Gain (mV/fC) | INL | Peaking (ns) | Undershoot | ENC (e) | Worst shaper loop | CSA loop | Pole C spread |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27C | 4.99 | 0.29 % | 49.20 to 49.42 | 0.13 to 0.28 % | 1178 | 67.9 deg | 87.5 deg | |
| ss_1v62_85C | 4.74 | 0.12 % | 59.11 to 59.52 | 0.33 to 0.59 % | 1328 | 70.5 deg | 88.0 deg | |
| ss_1v62_m20C | 4.95 | 0.10 % | 52.39 to 52.70 | 0 | 975 | 71.2 deg | 91.6 deg | 0.83 % |
| ff_1v98_m20C | 4.99 | 0.44 % | 41.15 to 41.50 | 0.10 to 0.16 % | 1116 | 65.2 deg | 88.5 deg | 0.54 % |
| ff, 1.62 V, 85 C | 4.50 | 0.54 % | 47.18 to 47.46 | 0.14 to 0.32 % | 1552 | | | |
| ff, 1.98 V, 85 C | 4.55 | 0.77 % | 46.82 to 47.15 | 0.18 to 0.31 % | 1522 | | | |

The ENC row is missed at the two fast, hot corners, and the section "Output mirror in triode when hot" below gives the attempts. The channel draws 2.453 mW at tt_1v80_27C (power bench). At the four corners of the same run the polarity bench gives no pulse for a positive 100 fC hit, the start-up bench is met with out quiet from 50 us, a 1 pC hit gives one pulse and the 10 fC hit 5 us after it fires once, the leakage bench fires once with the 10 fC gain within -0.9 to +2.0 %, two 50 fC hits fire twice from 100 ns (75 ns at ff_1v98_m20C), and the channel bench is met. Walk is 1.00 to 1.30 ns with arm 22.3 to 31.6 ns ahead of out at 10 fC. The model bench agrees within 1.52 %. The same benches at ff, 85 C, 1.62 and 1.98 V (`signoff sim` with `--at`, csa_core extracted) give the same outcomes, with walk 1.01 and 1.55 ns and the 10 fC gain 1.1 and 3.8 % lower with 100 nA of leakage.

Over the 16 mismatch samples of the run at tt_1v80_27C, INL over the walk bench's charges is 0.18 to 0.36 %, every sample fires once at each charge from 10 to 100 fC and never at 0 and 1.5 fC, walk is 0.37 to 2.51 ns and arm leads out by 23.6 to 28.6 ns at 10 fC.

At ss_1v62_85C the output noise divides as follows (runs/noise_shares.sp in `make records`, csa_core extracted), in e rms of the run's own 1318 e: csa_core 882, fold sink 440, PMOS load 358, CR amplifier 346, R1 299, the stages after the CR network 599, the rest 265.

Headroom comes from runs/headroom.sp (`make records`, schematic core) at the twelve crossings of 1.62 and 1.98 V with -20 and 85 C at tt, ss and ff. The output mirror xaoo keeps 0.18 V over its Vdsat at rest and 0.13 V over a 100 fC pulse at the worst of them (ff, 1.98 V, 85 C), where its gm/gds is 28 (opout scratch deck). Of the shaper devices that the run lists, the smallest margins at ss, 1.62 V, -20 C are the output stage's pair (0.15 V at the peak) and xa0s (0.20 V at the peak). The followers are not in the list.

## Peaking budget

Each time constant's corner factor was taken from the kit with runs/corner_factors.sp (a MIM unit for C1, a 20 um MIM for C3, the native pole capacitor at 1.2 V). The CSA column is the single-pole rise that the model bench fits, and the peaking column is the whole channel's (pulse bench, range over charges), both from the signoff run of commit 82e8cf7.

| Corner | R | MIM | MOS C | R1 C1 | pole RC | Rf C3 | CSA rise (ns) | Peaking (ns) |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27C | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 11.9 | 49.20 to 49.42 |
| ss_1v62_85C | 1.137 | 1.139 | 0.987 | 1.295 | 1.122 | 1.280 | 13.0 | 59.11 to 59.52 |
| ss_1v62_m20C | 1.079 | 1.139 | 0.994 | 1.229 | 1.073 | 1.214 | 10.0 | 52.39 to 52.70 |
| ff_1v98_m20C | 0.864 | 0.871 | 1.013 | 0.753 | 0.876 | 0.762 | 11.8 | 41.15 to 41.50 |

Two time constants (R1 C1 and Rf C3) are poly against MIM and move by 0.75 to 1.30, and the two RC poles move by 0.88 to 1.12. The extreme ratio is 1.446 (59.52 over 41.15 ns), so the row holds with 1.15 ns to spare at ff_1v98_m20C and 0.48 ns at ss_1v62_85C, and the typical peaking (49.3 ns at the middle of its range) sits near the middle of the extremes (50.3 ns). Two changes narrowed the ratio from 1.49: the native capacitors move slightly against the poly, and the slower CSA at N = 2 adds a lag that is nearly the same at every corner.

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

The output stage and the fold sink changed afterwards for the ENC rows at ff, 85 C ("Output mirror in triode when hot" under Failures met).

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

**Output mirror in triode when hot.** The output device xaos was w = 90 um, l = 0.5 um at about 60 uA, nine times below the current density of the mirror diode xaod, and at ff, 85 C it needed only about 0.25 V of source-gate voltage. nao sat that close to vdd, so the mirror output xaoo rested 81 and 120 mV into triode at 1.62 and 1.98 V (gm/gds 2.9 and 2.0 against 27 at tt_1v80_27C, opout scratch deck), and 17 mV into triode over a 100 fC pulse at tt, 1.98 V, 85 C (headroom run at the twelve crossings, schematic core). The stage's loop gain at 1 kHz fell to 13 and 9 (shaper_loop bench), the channel's gain at 1 fC to 4.19 and 4.07 mV/fC, and ENC read 1564.5 and 1531.1 e there against 1500 e (signoff run of signoff/fast_hot.toml on the circuits of commit 7ae1fcb, csa_core extracted). The stage also expanded as nao fell and the mirror left triode, which hid a compression of 3 % at 100 fC in the CR stage at ff, 1.98 V, 85 C, and it carried a systematic offset that lifted the rest level of shaper_out by up to 47 mV when hot.

Restoring the gain did not lower the ENC, because the lost gain came after every large noise source. Against the signal, the noise between 10 and 100 MHz, half of the output noise there, rose by 2.6 % (the noise bench's spectra at ff, 1.62 V, 85 C), because the triode stage had filtered that band. Three attempts at the ENC rows at ff, 85 C are recorded, all with csa_core extracted. Attempts 1 and 2 come from signoff runs of signoff/fast_hot.toml (attempt 2 also of signoff/baofe.toml, attempt 1 from `signoff sim` of its noise and power benches), and attempt 3 from `signoff sim` of the same benches on a scratch copy:

| Attempt | Change | ff, 1.62 V, 85 C | ff, 1.98 V, 85 C | ss_1v62_85C | Power at tt | Outcome |
|---|---|---|---|---|---|---|
| before | as built, commit 7ae1fcb | 1564.5 e | 1531.1 e | 1344.8 e | 2.409 mW | |
| 1 | xaos w = 30 um, l = 1 um, at the mirror's length and within a factor of 2.5 of its density, zero resistor 5 um (commit abd3a07) | 1576.7 e | 1547.5 e | 1348.0 e | 2.408 mW | adopted, the mirror saturated and the gain there 4.46 and 4.51 mV/fC |
| 2 | 1 with the fold sink 4 % wider, M1 at 602 uA at tt (commit 876ec6e) | 1552.2 e | 1522.3 e | 1327.8 e | 2.452 mW | adopted |
| 3 | 1 with the fold sink 7 % wider, M1 at 622 uA | 1533.0 e | 1502.4 e | 1312.2 e | 2.488 mW | not adopted, 12 uW left of the power row |

Four scratch variants did worse (`signoff sim`, not kept). A mirror twice as wide with xaos w = 40 or 60 um read 1582 and 1591 e at ff, 1.62 V, 85 C. The CSA load cut to 80 um, which moves about 14 uA into M1 at the same power, took the peaking at ss_1v62_85C to 60.33 ns with attempt 2's sink. On the circuit as it stood, a Miller capacitor twice as large read 2.8 % lower ENC there, but lengthened the peaking by 2.4 to 3.0 ns at ss_1v62_85C and ff_1v98_m20C and cut the gain by 8 %. Half of xaos's standing current moved into M1 (the output sink at 100 uA, the fold sink 7 % wider) put the mirror back into triode over the pulse at 1.98 V and left the output loop 51.8 deg at ff, 1.98 V, -20 C.

The rows stay unmet. At ff, 1.62 V, 85 C the input core alone gives 1002 e of the 1541 e that runs/noise_shares.sp reads there (commit 82e8cf7), and its noise grows with temperature because M1 runs in weak inversion. The fold sink (60 mV over its Vdsat there) and the PMOS load (65 mV) sit at their headroom at 1.62 V, the stages after the CR network are held by cr_out's swing at ss_1v62_m20C, and res and cap low give the channel's shortest peaking at 85 C (47 ns). By the trend of attempts 2 and 3, 1500 e needs about 8 % more sink current than attempt 2, near 100 uW at tt, against the 47 uW that the power row leaves. With the mirror saturated the output stage no longer lifts the rest level, so vvg was raised by 8 mV (commit 82e8cf7) to keep shaper_out near 0.45 V at 1.62 V, where the arming comparator's pair on avg keeps 38 mV or more over its Vdsat at the peak of 100 fC at every crossing (16 mV without the change).

## Open items

- ENC is 1552 and 1522 e at ff, 85 C with 1.62 and 1.98 V, against 1500 e, and 1328 e at ss_1v62_85C. The attempts are in "Output mirror in triode when hot" above.
- The peaking ratio is 1.45. Moving the third pole onto a MOS capacitor costs about 165 e at ss_1v62_85C (attempt 10), so the margin at ss_1v62_85C stays near 0.5 ns.
