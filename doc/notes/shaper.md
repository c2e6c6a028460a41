# Shaper design notes

The shaper is a CR stage and three RC poles. The first two poles are a poly resistor into a MOS capacitor behind a unity follower. The third is Rf with C3 in the feedback of the inverting output stage, which a third follower drives through Rin. Every time constant is a res_high_po against a capacitor. The amplifiers only buffer and add gain.

The CR stage takes Cpz (four MIM units equal to Cf) and Mpz (an exact copy of Mf, gate vgf, well at csa_ls) into the virtual ground vg of a two-stage amplifier held at vcr. R1 and C1 (one MIM unit, so Cpz/C1 = 4) sit in its feedback. cr_out rests at vcr and falls by Q/C1 times the CR response. The amplifier's NMOS mirror is w = 4 um, l = 2 um over 4 um of poly in each source, so its gm is low against the lvt pair and its noise is cut. Its second-stage nfet (xa0s) is w = 4 um, l = 1 um, so that its gate sits near the mirror's and the systematic offset stays small (6.8 mV at tt_1v80_27C). That offset is the Vds of Mpz at rest, while Mf rests at zero Vds, and it sets how far the zero tracks after a positive hit. The Miller zero resistor is 7 um of poly.

The pole nodes sit near 0.75 vdd, where an nfet_01v8_lvt capacitor is inverted at every corner, while cr_out rests at vcr (0.71 to 1.22 V). cr_out is therefore coupled through Ccc (2 pF MIM) into x0, which is held at vhi by four long pfets in triode (w = 0.42 um, l = 15 um each, gates near vss). The chain sets a high-pass of a few microseconds, and every pulse leaves x0 displaced by its area over that time constant, which the output stage multiplies by Rf/Rin. The chain is long for that reason, and its thermal noise in the shaper band falls as its resistance grows.

A long chain cannot charge Ccc to vhi - vcr after power-up in time, so an assist pfet (xsu, w = 1 um, l = 0.5 um) shorts x0 to vhi while the supply comes up. Its gate is the output of a small inverter whose input por is lifted to vdd through a MIM capacitor (xsuc) during the ramp and drained by four series nfets (w = 1 um, l = 20 um) on bn. The inverter flips 33 us (ff_1v98_m20C) to 44 us (ss_1v62_m20C) after the ramp, when the CSA has left its rail and cr_out has settled, and the release moves shaper_out by under 1 mV. In normal operation por sits at vss and the assist is off with its gate at vdd.

The third follower drives Rin into the output stage's virtual ground fo. Rf is four units of res_high_po (w = 0.69 um) in series and Rin one shorter unit, so Rf/Rin = 5.4, and C3 (1.2 pF MIM) across Rf makes the third pole. The output stage's noise gain is 6.4 below that pole and falls to 1 above it. Its pair (nfet_01v8_lvt, w = 40 um, 30 uA each) is compensated by 0.5 pF with a 1.5 um poly zero resistor, since the loop now closes near unity feedback. Rin carries the rest level difference between p3 and shaper_out (about 70 uA at tt), sourced by the third follower and sunk by the output stage's sink. The baseline is vvg (1 + Rf/Rin) - p3 Rf/Rin, and both vhi and vvg come from one filtered resistor string on vdd.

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

Figures are from the whole channel (extracted csa_core, csa, bias, cfd and arming as in the work tree on 2026-12-20), `signoff sim signoff/baofe.toml BENCH --corner tt_1v80_27C,ss_1v62_85C,ss_1v62_m20C,ff_1v98_m20C --samples 0 -j 2`, out folders build/shaper3/f_BENCH. The rebound is the largest rise of shaper_out above its baseline after a positive 100 fC hit (polarity.dat of the polarity bench).

| Corner | Gain (mV/fC) | INL | Peaking (ns) | Undershoot | ENC (e) | Rebound (mV) | Worst loop margin | Pole C spread |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27C | 4.93 | 0.41 % | 48.2 to 49.5 | 0.8 to 1.1 % | 1543 | 6.6 | 67.1 deg | 1.37 % |
| ss_1v62_85C | 4.71 | 0.09 % | 58.8 to 60.1 | 0.8 to 1.2 % | 1762 | 6.2 | 70.1 deg | 2.01 % |
| ss_1v62_m20C | 4.89 | 0.11 % | 52.6 to 53.0 | 0.6 to 1.4 % | 1291 | 4.5 | 74.3 deg | 1.77 % |
| ff_1v98_m20C | 5.01 | 0.29 % | 40.7 to 41.3 | 0.8 to 0.9 % | 1415 | 5.2 | 63.9 deg | 1.04 % |

No corner fires on the positive hit. The CR amplifier is still the worst loop at every corner. The channel draws 2.36 mW at tt_1v80_27C and 2.67 mW at ff_1v98_m20C (power). The noise shares by device were not rerun for this cut, and the last run of them (build/shaper2/nsf) put R1 first, then Rb, Ra, the CR pair and the followers' pairs.

After a supply ramp (scratch deck scratch/shaper3/su.sp, not kept, runs build/shaper3/su3_ff and su4_ssc) x0 is at vhi from about 20 us at ss_1v62_m20C and ff_1v98_m20C, and shaper_out is within 0.6 mV of its final value from 45 us on. The assist releases at 44 us at ss_1v62_m20C and 33 us at ff_1v98_m20C. The start-up bench passes at all four corners, with out quiet from 50 us and one pulse for the 10 fC hit at 100 us (build/shaper3/f_startup).

## Peaking budget

Each time constant's corner factor was taken from the kit with runs/corner_factors.sp. The CSA pole is the real CSA's rise time constant (5.7 to 7.5 ns over the corners), and the peaking column is the whole channel's (pulse bench, range over charges).

| Corner | R | MIM | MOS C | R1 C1 | pole RC | Rf C3 | CSA pole (ns) | Peaking (ns) |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27C | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 5.7 to 7.5 | 47.7 to 49.0 |
| ss_1v62_85C | 1.137 | 1.139 | 0.994 | 1.295 | 1.130 | 1.295 | 5.7 to 7.5 | 58.6 to 59.6 |
| ss_1v62_m20C | 1.079 | 1.139 | 1.002 | 1.229 | 1.081 | 1.229 | 5.7 to 7.5 | 52.0 to 52.5 |
| ff_1v98_m20C | 0.864 | 0.871 | 1.006 | 0.753 | 0.869 | 0.753 | 5.7 to 7.5 | 39.7 to 40.9 |

The passives are those of the second cut, and the peaking column is from build/shaper3/f_pulse. The weaker second stage of the CR amplifier added about 0.5 ns at every corner, so ss_1v62_85C now runs 0.1 ns over. Moving the third pole onto a MIM (Rf C3) adds a second poly-times-MIM time constant, so the extreme ratio is now 1.50 and the window holds only with both ends at its edges. The columns of the CSA pole give the range over the corners, not each corner's value.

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

## Open items of this cut

- ENC is 1543 e at tt_1v80_27C and 1762 e at ss_1v62_85C against 1500 e. The shaper's share was not cut in this cut. The largest lever is the CR stage's gain, since cr_out can fall to about 0.15 V above vss while it swings about 0.25 V now, so a smaller C1 with a lower Rf/Rin would cut every later stage's share. Larger pole capacitors with shorter Ra and Rb come next.
- Peaking is 60.1 ns at ss_1v62_85C (100 fC) and 40.7 ns at ff_1v98_m20C. The ratio of the extremes is 1.48, so both ends hold only with about 1 % shorter time constants and almost no margin. A faster CR amplifier at ss_1v62_85C (36 MHz crossing there) and fewer MIM-times-poly time constants are needed.
- INL at tt_1v80_27C rose from 0.20 % to 0.41 % with the weaker CR second stage, and was not looked into.
- The CR amplifier's offset is 6.8 mV at tt_1v80_27C, still the Vds of Mpz at rest. A second stage matched to the mirror would remove it at the cost of its gm.
- pole_cv gives 2.01 % at ss_1v62_85C, where its row does not apply, and 1.77 % at ss_1v62_m20C.
- The baseline is 0.513 V at tt_1v80_27C and 0.464 V at ss_1v62_m20C, set by the output stage's offset (7 mV at fo) times its noise gain of 6.4.
- The shaper draws 572 uA at tt_1v80_27C (scratch deck scratch/shaper3/idle.sp with CSA stand-ins, a 2 us transient, not kept), over the 550 uA aimed at. The assist draws nothing once por has fallen.
- Overload, leakage and the crossings were not run with this cut. The longer chain holds x0 off rest for longer after a 1 pC hit, so overload is the row most at risk.
