# Shaper design notes

The shaper is a CR stage, two buffered RC poles and an inverting output stage whose input tee holds the third pole. Every time constant is a res_high_po against a capacitor. The amplifiers only buffer and add gain.

The CR stage takes Cpz (four MIM units equal to Cf) and Mpz (an exact copy of Mf, gate vgf, well at csa_ls) into the virtual ground vg of a two-stage amplifier held at vcr. R1 and C1 (one MIM unit, so Cpz/C1 = 4) sit in its feedback. cr_out rests at vcr and falls by Q/C1 times the CR response.

The pole nodes sit near 0.75 vdd, where an nfet_01v8_lvt capacitor is inverted at every corner, while cr_out rests at vcr (0.71 to 1.18 V). cr_out is therefore coupled through Ccc (1 pF MIM) into x0, which is held at vhi by a chain of five long pfets in triode. A triode chain was chosen over a weak-inversion device because a subthreshold bias saturates at its nA bias current, so a 0.3 V error after power-up would take over 100 us to clear. The replica meant to set the chain's overdrive pulls its gate line (vgb) to within 50 mV of vss at every corner, so the chain's gates sit near vss. Its resistance and the high-pass time constant have not been measured.

A two-stage unity follower (nfet_01v8_lvt pair) drives the first pole from x0, and a second follower drives the second pole. The output stage is an inverting amplifier with its positive input at vvg. It takes its input from p2 through a tee (Rx, Cm to vss, Ry) that forms the third pole, and Rf sets its gain. Both vhi and vvg come from one filtered resistor string on vdd, so the baseline scales with vdd.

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

The ports are unchanged from the first cut.

## Levels and currents

| Node | ss_1v62_m20C | tt_1v80_27C | ss_1v62_85C | ff_1v98_m20C | Swing at 100 fC |
|---|---|---|---|---|---|
| vcr, vg, cr_out | 0.711 | 1.039 | 0.939 | 1.177 | -0.26 to -0.38 V (cr_out) |
| x0, y, p1 | 1.211 | 1.343 | 1.211 | 1.476 | -0.18 to -0.20 V |
| p2 | 1.169 | 1.297 | 1.168 | 1.424 | -0.11 V |
| m | 1.110 | 1.231 | 1.110 | 1.353 | -0.055 V |
| shaper_out | 0.479 | 0.529 | 0.477 | 0.581 | +0.47 to +0.48 V |

The supply current is 483 uA at tt_1v80_27C and 491 uA at ss_1v62_85C, from a 40 us transient (the 10 uA of ib included). The CR amplifier takes 60 uA in its pair and 60 uA in its second stage, each follower 20 and 30 uA, and the output stage 40 and 180 uA.

## Peaking budget

Each time constant's corner factor was taken from the kit with runs/corner_factors.sp (res_high_po at w = 0.35 um, the 8.66 um MIM unit, the pole capacitor at 1.2 V). The crossings use corners of a scratch configuration that is not kept. The CSA pole is the stand-in's assumed value, not a CSA result. The peaking column scales the tt figure of the transistor shaper (49.1 ns, stand-in deck) by the ratio of an ideal CR-RC^3 model with those factors.

| Corner | R | MIM | MOS C | R1 C1 | pole RC | CSA pole (ns) | Peaking (ns) |
|---|---|---|---|---|---|---|---|
| tt_1v80_27C | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 5 | 49.1 |
| ss_1v62_85C | 1.137 | 1.139 | 0.994 | 1.295 | 1.130 | 10 | 62.9 |
| ss_1v62_m20C | 1.079 | 1.139 | 1.002 | 1.229 | 1.081 | 6.5 | 56.1 |
| ff_1v98_m20C | 0.864 | 0.871 | 1.006 | 0.753 | 0.869 | 3.5 | 40.1 |
| ss, 1.98 V, -20 C | 1.079 | 1.139 | 1.002 | 1.229 | 1.081 | 6 | 55.4 |
| ff, 1.62 V, 85 C | 0.911 | 0.871 | 0.997 | 0.793 | 0.909 | 5.5 | 44.6 |
| ss, res and cap low, -20 C | 0.809 | 0.871 | 1.002 | 0.704 | 0.810 | 6.5 | 41.8 |
| ss, res and cap low, 85 C | 0.852 | 0.871 | 0.994 | 0.742 | 0.847 | 10 | 47.2 |
| ff, res and cap high, -20 C | 1.153 | 1.139 | 1.006 | 1.314 | 1.160 | 3.5 | 55.1 |
| ff, res and cap high, 85 C | 1.215 | 1.139 | 0.997 | 1.385 | 1.212 | 5.5 | 60.4 |

The thin-oxide capacitor moves by less than 1 % between corners in the kit, not by the 3.5 % that the plan assumed, so it does not offset the poly. The MIM in C1 moves with the poly. With these factors the ratio of the extremes is 1.52 with C1 on MIM and 1.44 with every time constant on a MOS capacitor (ideal model), against 1.45. C1 can't be a MOS capacitor, because both of its plates rest at vcr and neither thin-oxide type can be biased into inversion within the supply. The 40 to 60 ns window therefore holds only if the CSA pole spreads less than 3.5 to 10 ns.

## Results

Figures are from the schematic, in scratch decks under scratch/shaper/ that are not kept. The CSA is an ideal stand-in: a high-gain amplifier whose gain-bandwidth gives a single pole (5, 10, 6.5 and 3.5 ns at the four corners), 22 pF at its input, four MIM units for Cf, and a copy of Mf (w = 20 um, l = 5 um) whose gate sits 0.3 V under a slow copy of the csa_ls rest level. vcr comes from an M1 replica (pfet_01v8, w = 20 um, l = 0.18 um, 6 uA). shaper_out is loaded with 2 pF. Charges are 1, 10, 25, 50, 75 and 100 fC, and -100 fC for the positive hit.

| Corner | Gain (mV/fC) | INL | Peaking 10 / 100 fC (ns) | Undershoot 10 / 100 fC | Rebound after +100 fC | Baseline |
|---|---|---|---|---|---|---|
| tt_1v80_27C | 4.79 | 0.79 % | 48.9 / 49.8 | 1.8 / 1.6 % | 10.7 mV | 0.529 V |
| ss_1v62_85C | 4.68 | 0.10 % | 61.1 / 61.5 | 1.9 / 1.9 % | 12.7 mV | 0.477 V |
| ss_1v62_m20C | 4.71 | 0.20 % | 53.1 / 53.3 | 1.1 / 0.8 % | 6.7 mV | 0.479 V |
| ff_1v98_m20C | 4.76 | 1.61 % | 40.4 / 41.4 | 1.8 / 1.7 % | 11.0 mV | 0.581 V |

Loop margins are from benches/shaper_loop.sp (crossing frequency in brackets). The CR amplifier's crossing is its closed-loop bandwidth.

| Corner | CR amplifier | First follower | Second follower | Output stage |
|---|---|---|---|---|
| tt_1v80_27C | 63.4 deg (59 MHz) | 67.4 deg (113 MHz) | 70.1 deg (115 MHz) | 63.1 deg (17.9 MHz) |
| ss_1v62_85C | 65.0 deg (44 MHz) | 70.4 deg (90 MHz) | 72.7 deg (91 MHz) | 64.6 deg (14.4 MHz) |
| ss_1v62_m20C | 69.2 deg (59 MHz) | 76.7 deg (119 MHz) | 79.3 deg (121 MHz) | 68.0 deg (17.8 MHz) |
| ff_1v98_m20C | 61.3 deg (75 MHz) | 64.2 deg (140 MHz) | 67.6 deg (144 MHz) | 61.1 deg (22 MHz) |

benches/pole_cv.sp gives a pole capacitance spread of 1.77 % at ss_1v62_m20C and 1.04 % at ff_1v98_m20C (0.74 pF at p1 and p2, swept 0.25 V below the rest level, and the tee capacitor swept 0.1 V below its own).

The shaper's own output noise in `.noise` (10 Hz to 1 GHz, stand-in deck with a noiseless CSA amplifier) is 1.75 mV rms at tt_1v80_27C and 1.89 mV at ss_1v62_85C, about 2280 and 2500 e at the measured gain. The poly resistors do appear in the noise. Of that, the stand-in's own vcr filter takes about 1.06 mV. Ry takes 1.22 mV and the transistors 1.28 mV, then Rf 0.48 mV and R1 0.45 mV (shares at tt_1v80_27C, from 100 kHz).

## Failures met

**Standard pfet mirrors in the followers.** pfet_01v8 loads of w = 8 um, l = 1 um needed 1.2 V of Vsg at 10 uA, so the input pairs sat in triode and each follower was 45 to 60 mV off. Their loads and output devices are pfet_01v8_lvt now (scratch operating point, tt_1v80_27C).

**Operating point NaN at ss_1v62_m20C.** An nfet_01v8 of w = 0.42 um, l = 20 um as the replica's sink made every node NaN at that corner, in operating point and with uic alike. It is w = 1 um now.

**Loaded followers.** With 7 kOhm and 2 pF poles, the followers' 30 uA sinks limited the falling edge, and the 100 fC pulse lost up to 8 % at the second pole at ff_1v98_m20C (INL 2.9 %). The poles are now 14 kOhm and 0.74 pF, which halves that current. INL at ff_1v98_m20C is still 1.61 %.

**Stand-in return currents.** A CSA stand-in whose output source was referred to vcr through a voltage source sent its current into vcr, and vcr followed the input. Every stand-in level is now a controlled copy.

## Open items of this cut

- The output stage's closed-loop bandwidth is 14 to 22 MHz (noise gain near 11 from the tee), far under five times the pole frequency, and it adds about 13 ns to the peaking (ideal model 36 ns, transistors 49 ns at tt). The CR amplifier reaches 44 MHz at ss_1v62_85C against about 59 MHz.
- Noise: the input tee gives Ry and the output stage's own noise a gain near 11, because the third pole's node carries only 55 mV at 100 fC. The shaper alone is about 1800 e without the stand-in's vcr share, against a budget near 650 e.
- The positive hit rebounds by 6.7 to 12.7 mV (undershoot of 1 to 2 % of the peak) against about 5 mV.
- Peaking reaches 61.5 ns at ss_1v62_85C, and the ratio of the extremes is 1.52 (budget table above).
- INL is 1.61 % at ff_1v98_m20C. The vg node moves by 31 to 61 mV at 100 fC.
- The high-pass time constant at x0 and the start-up settling of x0 are not measured.
- Not run: the whole channel, the locked benches with the committed CSA, mismatch, the start-up ramp, and the noise with the real CSA and bias.
