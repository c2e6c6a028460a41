# Shaper design notes

The shaper is a CR stage and three RC poles. The first two poles are a poly resistor into a MOS capacitor behind a unity follower. The third is Rf with C3 in the feedback of the inverting output stage, which a third follower drives through Rin. Every time constant is a res_high_po against a capacitor. The amplifiers only buffer and add gain.

The CR stage takes Cpz (four MIM units equal to Cf) and Mpz (an exact copy of Mf, gate vgf, well at csa_ls) into the virtual ground vg of a two-stage amplifier held at vcr. R1 and C1 sit in its feedback. C1 is a single MIM of 7.3 um (0.111 pF), smaller than a Cpz unit, so Cpz/C1 is about 5.4 and the signal ahead of the poles is large against their noise. cr_out rests at vcr and falls by Q/C1 times the CR response. The amplifier's NMOS mirror is w = 4 um, l = 2 um over 4 um of poly in each source, so its gm is low against the lvt pair and its noise is cut. Its second-stage nfet (xa0s) is w = 4 um, l = 1 um, so that its gate sits near the mirror's and the systematic offset stays small (6.8 mV at tt_1v80_27C). That offset is the Vds of Mpz at rest, while Mf rests at zero Vds, and it sets how far the zero tracks after a positive hit. The Miller zero resistor is 7 um of poly.

The pole nodes sit near 0.75 vdd, where an nfet_01v8_lvt capacitor is inverted at every corner, while cr_out rests at vcr (0.71 to 1.22 V). cr_out is therefore coupled through Ccc (2 pF MIM) into x0, which is held at vhi by four long pfets in triode (w = 0.42 um, l = 15 um each, gates near vss). The chain sets a high-pass of a few microseconds, and every pulse leaves x0 displaced by its area over that time constant, which the output stage multiplies by Rf/Rin. The chain is long for that reason, and its thermal noise in the shaper band falls as its resistance grows.

A long chain cannot charge Ccc to vhi - vcr after power-up in time, so an assist pfet (xsu, w = 1 um, l = 0.5 um) shorts x0 to vhi while the supply comes up. Its gate is the output of a small inverter whose input por is lifted to vdd through a MIM capacitor (xsuc) during the ramp and drained by four series nfets (w = 1 um, l = 20 um) on bn. The inverter flips 33 us (ff_1v98_m20C) to 44 us (ss_1v62_m20C) after the ramp, when the CSA has left its rail and cr_out has settled, and the release moves shaper_out by under 1 mV. In normal operation por sits at vss and the assist is off with its gate at vdd.

The third follower drives Rin into the output stage's virtual ground fo. Rf is four units of res_high_po (w = 0.69 um) in series and Rin one unit, so Rf/Rin = 3.3, and C3 (1.2 pF MIM) across Rf makes the third pole. The output stage's noise gain is 4.3 below that pole and falls to 1 above it. Its pair (nfet_01v8_lvt, w = 40 um, 30 uA each) is compensated by 0.5 pF with a 1.5 um poly zero resistor, since the loop now closes near unity feedback. Rin carries the rest level difference between p3 and shaper_out (about 70 uA at tt), sourced by the third follower and sunk by the output stage's sink. The baseline is vvg (1 + Rf/Rin) - p3 Rf/Rin, and both vhi and vvg come from one filtered resistor string on vdd.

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

Figures are from the signoff run of the channel (`signoff run signoff/baofe.toml`, csa_core extracted, the other blocks from their schematics). The rebound is the largest rise of shaper_out above its baseline after a positive 100 fC hit, read from the polarity bench's waveform of the run before the last time-constant trim (`signoff sim` of pulse, noise, shaper_loop, polarity, startup and overload at the four corners, build/lead/vC).

| Corner | Gain (mV/fC) | INL | Peaking (ns) | Undershoot | ENC (e) | Worst loop margin | Pole C spread |
|---|---|---|---|---|---|---|---|
| tt_1v80_27C | 5.05 | 0.48 % | 47.7 to 49.1 | 0.6 to 1.1 % | 1359 | 67.1 deg | |
| ss_1v62_85C | 4.83 | 0.13 % | 58.7 to 59.8 | 0.7 to 1.1 % | 1536 | 70.1 deg | |
| ss_1v62_m20C | 4.97 | 0.25 % | 52.2 to 52.8 | 0.5 to 1.3 % | 1134 | 69.2 deg | 1.77 % |
| ff_1v98_m20C | 5.10 | 0.77 % | 40.1 to 40.7 | 0.6 to 0.8 % | 1282 | 64.0 deg | 1.04 % |

No corner fires on the positive hit, the start-up row and the overload row are met at every corner, and the CR amplifier is still the worst loop at every corner. The channel draws 2.36 mW at tt_1v80_27C.

After a supply ramp (scratch deck scratch/shaper3/su.sp, not kept, runs build/shaper3/su3_ff and su4_ssc) x0 is at vhi from about 20 us at ss_1v62_m20C and ff_1v98_m20C, and shaper_out is within 0.6 mV of its final value from 45 us on. The assist releases at 44 us at ss_1v62_m20C and 33 us at ff_1v98_m20C. The start-up bench passes at all four corners, with out quiet from 50 us and one pulse for the 10 fC hit at 100 us (build/shaper3/f_startup).

## Peaking budget

Each time constant's corner factor was taken from the kit with runs/corner_factors.sp. The CSA pole is the real CSA's rise time constant (5.7 to 7.5 ns over the corners), and the peaking column is the whole channel's (pulse bench, range over charges).

| Corner | R | MIM | MOS C | R1 C1 | pole RC | Rf C3 | CSA pole (ns) | Peaking (ns) |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27C | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 5.7 to 7.5 | 47.7 to 49.0 |
| ss_1v62_85C | 1.137 | 1.139 | 0.994 | 1.295 | 1.130 | 1.295 | 5.7 to 7.5 | 58.6 to 59.6 |
| ss_1v62_m20C | 1.079 | 1.139 | 1.002 | 1.229 | 1.081 | 1.229 | 5.7 to 7.5 | 52.0 to 52.5 |
| ff_1v98_m20C | 0.864 | 0.871 | 1.006 | 0.753 | 0.869 | 0.753 | 5.7 to 7.5 | 39.7 to 40.9 |

The factors are those of the second cut's passives. Two time constants (R1 C1 and Rf C3) are poly against MIM, so the extreme ratio of the final channel is 1.49 (58.65 to 59.77 ns at ss_1v62_85C, 40.08 to 40.67 ns at ff_1v98_m20C in the signoff run), above the 1.45 aimed at. The row holds with 0.08 ns to spare at ff_1v98_m20C and 0.23 ns at ss_1v62_85C, after the time constants were trimmed twice (0.99, then 1.009 of the third cut's, through R1, Ra, Rb and Rf). The columns of the CSA pole give the range over the corners, not each corner's value.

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

## Open items

- ENC is 1536 e at ss_1v62_85C against 1500 e (1359 e at tt_1v80_27C). Next steps: C1 smaller still, as far as INL at ff_1v98_m20C (0.77 %) allows, larger pole capacitors with shorter Ra and Rb, and a quieter CSA load.
- The peaking extremes' ratio is 1.49. A faster CR amplifier at ss_1v62_85C (it crosses at about 39 MHz there) and fewer MIM-times-poly time constants would widen the margins.
- The CR amplifier's offset is about 7 mV at tt_1v80_27C, which is the Vds of Mpz at rest. A second stage matched to the mirror would remove it at the cost of its gm.
- The shaper draws about 570 uA at tt_1v80_27C (scratch deck with CSA stand-ins, not kept), over the 550 uA aimed at. The channel's power row holds at 2.36 mW.
