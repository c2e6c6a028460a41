# Shaper design notes

The shaper is a CR stage and three RC poles. The first two poles are a poly resistor into a MOS capacitor behind a unity follower. The third is Rf with C3 in the feedback of the inverting output stage, which a third follower drives through Rin. Every time constant is a res_high_po against a capacitor. The amplifiers only buffer and add gain.

The CR stage takes Cpz (four MIM units equal to Cf) and Mpz (an exact copy of Mf, gate vgf, well at csa_ls) into the virtual ground vg of a two-stage amplifier held at vcr. R1 and C1 (one MIM unit, so Cpz/C1 = 4) sit in its feedback. cr_out rests at vcr and falls by Q/C1 times the CR response. The amplifier's NMOS mirror is w = 4 um, l = 2 um over 4 um of poly in each source, so its gm is low against the lvt pair and its noise is cut.

The pole nodes sit near 0.75 vdd, where an nfet_01v8_lvt capacitor is inverted at every corner, while cr_out rests at vcr (0.71 to 1.18 V). cr_out is therefore coupled through Ccc (2 pF MIM) into x0, which is held at vhi by two long pfets in triode (w = 0.42 um, l = 7.5 um each, gates near vss). The chain's resistance is a trade between start-up and noise. Its thermal noise at x0 falls as 1/(R Ccc^2) in the shaper band, while x0 must settle within about 20 us after the CSA leaves its rail. A larger Ccc with a short chain serves both.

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

Figures are from the whole channel (schematic core, csa and bias as in the work tree on 2026-12-20), `signoff sim signoff/baofe.toml BENCH --samples 0`, out folders under build/shaper2/. Gain, INL, peaking and undershoot are from pulse (build/shaper2/pf at tt and ss_1v62_m20C, build/shaper2/pg at ss_1v62_85C and ff_1v98_m20C, with the final netlist except that pf used pole resistors 0.8 % shorter), ENC from noise (build/shaper2/nf), margins from shaper_loop (build/shaper2/slf) and the capacitor spread from pole_cv (build/shaper2/pc3).

| Corner | Gain (mV/fC) | INL | Peaking (ns) | Undershoot | ENC (e) | Worst loop margin | Pole C spread |
|---|---|---|---|---|---|---|---|
| tt_1v80_27C | 4.96 | 0.20 % | 47.7 to 49.0 | 1.8 to 2.8 % | 1554 | 64.2 deg | 1.37 % |
| ss_1v62_85C | 4.71 | 0.14 % | 58.6 to 59.6 | 1.7 to 2.5 % | 1773 | 67.4 deg | 2.01 % |
| ss_1v62_m20C | 4.91 | 0.14 % | 52.0 to 52.5 | 1.0 to 2.3 % | 1280 | 68.5 deg | 1.77 % |
| ff_1v98_m20C | 5.00 | 0.45 % | 39.7 to 40.9 | 2.3 to 3.0 % | 1428 | 60.9 deg | 1.04 % |

Loop margins by loop at tt_1v80_27C (crossing in brackets): CR amplifier 64.2 deg (54 MHz), first follower 67.3 deg (113 MHz), second 68.6 deg (112 MHz), third 73.8 deg (158 MHz), output stage 87.3 deg (83 MHz). The CR amplifier is the worst loop at every corner (60.9 deg at ff_1v98_m20C, 39 MHz at ss_1v62_85C).

Noise shares at tt_1v80_27C (`signoff sim runs/runs.toml noise_shares`, build/shaper2/nsf): 1211 uV rms at shaper_out, of which the shaper gives 50.9 % of the power (about 1110 e), the core 29.8 %, the csa 17.7 % and bias 1.6 %. The largest shaper devices are R1 (10.5 %), Rb (3.2 %), Ra (2.6 %), the CR pair (2.3 % each), the third follower's pair (1.9 % each) and the second follower's pair (1.8 % each).

After a supply ramp from zero (scratch deck scratch/shaper2/su_probe.sp, not kept, tt_1v80_27C) the CSA holds csa_out at its rail until about 15 us, x0 is back at vhi by 20 us and shaper_out sits at 0.587 V from 20 us on, within 0.3 mV of its value at 99 us. A 100 fC hit at 100 us does not move csa_out in that deck, so no pulse reaches the shaper.

## Peaking budget

Each time constant's corner factor was taken from the kit with runs/corner_factors.sp. The CSA pole is the real CSA's rise time constant (5.7 to 7.5 ns over the corners), and the peaking column is the whole channel's (pulse bench, range over charges).

| Corner | R | MIM | MOS C | R1 C1 | pole RC | Rf C3 | CSA pole (ns) | Peaking (ns) |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27C | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 5.7 to 7.5 | 47.7 to 49.0 |
| ss_1v62_85C | 1.137 | 1.139 | 0.994 | 1.295 | 1.130 | 1.295 | 5.7 to 7.5 | 58.6 to 59.6 |
| ss_1v62_m20C | 1.079 | 1.139 | 1.002 | 1.229 | 1.081 | 1.229 | 5.7 to 7.5 | 52.0 to 52.5 |
| ff_1v98_m20C | 0.864 | 0.871 | 1.006 | 0.753 | 0.869 | 0.753 | 5.7 to 7.5 | 39.7 to 40.9 |

Moving the third pole onto a MIM (Rf C3) adds a second poly-times-MIM time constant, so the extreme ratio is now 1.50 and the window holds only with both ends at its edges. The columns of the CSA pole give the range over the corners, not each corner's value.

## Failures met

**Standard pfet mirrors in the followers.** pfet_01v8 loads of w = 8 um, l = 1 um needed 1.2 V of Vsg at 10 uA, so the input pairs sat in triode and each follower was 45 to 60 mV off. Their loads and output devices are pfet_01v8_lvt now (scratch operating point, tt_1v80_27C).

**Operating point NaN at ss_1v62_m20C.** An nfet_01v8 of w = 0.42 um, l = 20 um as the replica's sink made every node NaN at that corner, in operating point and with uic alike. It is w = 1 um now.

**Loaded followers.** With 7 kOhm and 2 pF poles, the followers' 30 uA sinks limited the falling edge, and the 100 fC pulse lost up to 8 % at the second pole at ff_1v98_m20C (INL 2.9 %). The poles are now 14 kOhm and 0.74 pF, which halves that current. INL at ff_1v98_m20C is still 1.61 %.

**Stand-in return currents.** A CSA stand-in whose output source was referred to vcr through a voltage source sent its current into vcr, and vcr followed the input. Every stand-in level is now a controlled copy.

**Slow x0 after power-up.** With five triode pfets of l = 20 um and Ccc of 1 pF, x0 recovered from the CSA's rail excursion with a time constant near 13 us, and shaper_out was still 70 mV high 35 us after the ramp (scratch start-up probe, tt_1v80_27C). Two devices of l = 7.5 um with 2 pF settle x0 by 20 us.

**Chain noise.** Cutting the chain to half its resistance with Ccc of 1 pF put each chain device at 2.5 % of the channel's noise power (noise_shares, build/shaper2/ns1). Doubling Ccc keeps the chain out of the top of the list.

**CR loop margin.** The longer, degenerated mirror took the CR amplifier's margin to 57.9 deg at ff_1v98_m20C (build/shaper2/sl3). Its zero resistor is now 3 um instead of 2 um, which gives 60.9 deg.

**Output stage compensation.** With Rf and C3 in feedback the output stage's loop closes near unity gain. Compensation of 2 pF crossed at 11 MHz with 118 deg, 0.5 pF crosses at 83 MHz with 87 deg (shaper_loop, tt_1v80_27C).

## Open items of this cut

- ENC is 1554 e at tt_1v80_27C and 1773 e at ss_1v62_85C, with the shaper at about 1110 e at tt against about 700 e. R1 alone is about 500 e (C1 of one MIM unit). Larger R1 needs more swing at cr_out than vcr leaves at ss_1v62_m20C. The pole resistors and the follower pairs come next.
- Peaking is 39.7 ns at ff_1v98_m20C (10 to 100 fC), just under 40 ns, and 59.6 ns at ss_1v62_85C. The extreme ratio of 1.50 must come down, most cheaply by a faster CR amplifier at ss_1v62_85C (39 MHz).
- pole_cv gives 2.01 % at ss_1v62_85C against 2 %.
- A positive 100 fC hit rebounds by 18 mV at about 190 ns after the hit and fires out once at tt_1v80_27C (polarity, build/shaper2/pol), against about 5 mV. The rebound is the undershoot of the pulse (2 to 3 % of the peak), so both must come down together.
- The channel's start-up bench still fails because the CSA does not respond at 100 us. The shaper's own settling was only probed in a scratch deck at tt_1v80_27C.
- The baseline is 0.587 V at tt_1v80_27C after start-up, above the 0.5 V aimed at, because of the output stage's offset times its noise gain of 6.4.
- The shaper's own supply current was not measured in this cut. By its mirror ratios it is about 550 uA at tt_1v80_27C (the third follower adds 50 uA and the output pair 20 uA to the 483 uA of the first cut), over the 540 uA share. The whole channel draws 1.31 mA, 2.36 mW (power, build/shaper2/pw).
- Not run: start-up and polarity at the other corners, mismatch, crossings.
