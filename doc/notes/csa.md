# Charge amplifier design notes

The charge amplifier is split in two cells. csa_core holds the input device M1 (pfet_01v8, 200 fingers of 10 um at L = 0.18 um), the feedback capacitor Cf (four MIM units of 8.66 um by 8.66 um, top plate on the input side) and the feedback MOS Mf. csa holds the folded cascode around it, the level shift to csa_ls and the gate replica of Mf. The bias network supplies vcr, a copy of the input's rest level, and one 10 uA sink to each block.

## Ports

| Cell | Ports, in order |
|---|---|
| csa_core | in fb fold csa_out csa_ls vgf vdd vss |
| csa | fold csa_out csa_ls vgf vcr ib vdd vss |
| bias | iref vcr ib_csa ib_sh ib_cfd ib_arm vdd vss |

## Operation

M1 carries the difference between the fold sink (about 600 uA at tt) and the PMOS load (58 uA). The NMOS cascode passes the load current into csa_out. A native follower (nfet_03v3_nvt) drives csa_ls about 0.16 V below csa_out at tt (0.18 V at ss_1v62_m20C, 0.10 V at ff, 1.62 V, 85 C), so the wells and gate capacitance of Mf and of the shaper's Mpz stay off csa_out. Mf carries no DC current, so csa_ls rests at the input level.

Mf (pfet_01v8_lvt, W = 20 um, L = 5 um, own well at csa_ls) has its gate at vgf. vgf is set by a replica of four Mf units whose source sits at a copy of vcr, not at csa_ls. Charge stored on Cf raises csa_ls and with it the source of Mf, while vgf stays put, so Mf's conductance grows with the stored charge instead of saturating. The copy of vcr is made by two lvt devices at equal current density, one with its gate at vcr and one diode-connected, so that vcr itself carries no DC current. The gate of the first is fed from vcr through 0.93 MOhm of poly with 0.85 pF to vdd, so that the copy's own noise stays off vcr. The shaper's Mpz is an exact copy of Mf on the same vgf and csa_ls.

vcr comes from a replica of M1 at its current density (20 um, 5.99 uA) in a small folded cascode whose output drives its own gate. Its drain then sits near the fold level, as M1's does. The replica's output reaches vcr through 51 kOhm into 27 pF of pfet capacitance (eight 20 um by 20 um units), a pole near 110 kHz.

## Noise

Every bias line that reaches the signal path is filtered far below the shaper band, with a large capacitor behind a short resistor. At a fixed time constant the resistor's noise voltage in band falls as the square root of its value, so the short resistor keeps the start-up time and lowers the noise. The load's gate (vbp) sits behind 70 kOhm and 13 pF of pfet capacitance (four 20 um by 20 um units, in place of a 3.2 pF MIM of the same area), the sink's gate behind the 240 um by 10 um nfet capacitor.

The fold sink runs over 0.37 V of degeneration, which is as much as the cascode's headroom at ss, 1.62 V, -20 C allows. The bias mirrors are at L = 8 um (W scaled by four), so their flicker noise no longer reaches vcr and the tails.

What remains is the PMOS load and the fold sink. The load's noise current is near 4kT I/V, where V is the voltage across the load beyond what it needs to stay saturated, and the load and its cascode share about 0.46 V at ff, 1.62 V, 85 C. That left no room for a source resistor (see the design failures).

Shares of the output noise at shaper_out, with the same shaper netlist before and after this revision, from runs/noise_shares.sp and benches/noise.sp (runs build/csa2/ns_before and build/csa2/ns_after, extracted csa_core, scratch configurations not kept):

| Source | tt_1v80_27C before | tt_1v80_27C after | ss_1v62_85C before | ss_1v62_85C after |
|---|---|---|---|---|
| M1 (extracted csa_core) (e) | 812 | 843 | 940 | 952 |
| csa without M1 (e) | 833 | 649 | 922 | 718 |
| bias (e) | 542 | 198 | 599 | 226 |
| csa and bias together (e) | 994 | 679 | 1099 | 752 |
| shaper (e) | 1177 | 1103 | 1340 | 1280 |
| channel ENC, noise bench (e) | 1750 | 1554 | 1981 | 1773 |
| gain at 1 fC (mV/fC) | 4.60 | 4.89 | 4.38 | 4.57 |

The largest devices after the revision, in uV at shaper_out at tt: PMOS load 304, fold sink 204, the four sink resistors 138 each, fold cascode 161, vcr filter resistor 103, vbp filter resistor 83, bias mirrors 63 and 60. The vcr copy, which gave 242 and 239 uV before, no longer appears. The gain at 1 fC rose by 6 % with the same shaper, and the channel ENC is quoted with it.

## Figures

Scratch decks under scratch/csa2/blk/ (not kept in the repository) drive the pair as the channel fixture does: 20 pF strip, a step with a 50 Ohm source and 1 ns edges into a 16 um by 16 um MIM, charge from the integral of the injection current. csa_core is the extracted layout. The shaper's load is drawn with kit devices (four Cpz units, a copy of Mf, 20 fF of wire) into a virtual ground that an ideal voltage source holds at vcr. The loop and start-up rows come from the whole channel (runs build/csa2/ch4 and build/csa2/sui4).

| Figure | tt_1v80_27C | ss_1v62_85C | ss_1v62_m20C | ff_1v98_m20C | Deck |
|---|---|---|---|---|---|
| injected charge in the "10 fC" case (fC) | 10.0 | 11.3 | 11.3 | 8.8 | step.sp |
| peak of csa_out per fC, 10 fC (mV/fC) | 1.36 | 1.18 | 1.23 | 1.53 | step.sp |
| 10-90 % rise, 10 fC (ns) | 13.0 | 14.0 | 11.5 | 12.5 | step.sp |
| time constant from the rise, 10 fC (ns) | 5.9 | 6.4 | 5.2 | 5.7 | step.sp |
| 10-90 % rise, 100 fC (ns) | 14.5 | 16.5 | 12.0 | 14.0 | step.sp |
| time constant from the rise, 100 fC (ns) | 6.6 | 7.5 | 5.5 | 6.4 | step.sp |
| reset time constant, 10 fC (us) | 1.12 | 1.13 | 1.21 | 1.05 | step.sp |
| reset time constant, 100 fC, 0.5 to 1.2 us (us) | 0.85 | 0.89 | 0.93 | 0.78 | step.sp |
| csa_out shift with 100 nA drawn from in (mV) | 102 | 96 | 99 | 104 | cases.sp |
| 10 fC step under 100 nA, against no leakage | 1.046 | 1.063 | 1.033 | 1.035 | cases.sp |
| 1 pC: back within 200 mV of rest (us after the hit) | 1.36 | 1.55 | 1.21 | 1.23 | overload.sp |
| 1 pC: csa_out against rest 5 us after the hit (mV) | -1.8 | -2.3 | -1.2 | -1.2 | overload.sp |
| 10 fC step 5 us after 1 pC (mV) | 13.7 | 13.5 | 13.9 | 13.6 | overload.sp |
| start-up: csa_out within 2 mV of its final level (us from the start of a 5 us ramp) | 30 | 32 | 31 | 27 | startup_in.sp |
| start-up: vgf, vcr within 2 mV (us) | 25, 7 | 24, 8 | 26, 8 | 23, 7 | startup_in.sp |
| phase margin (deg) | 88.1 | 88.2 | 90.3 | 88.8 | benches/csa_loop.sp |
| unity-gain frequency (MHz) | 19.6 | 17.1 | 22.7 | 20.7 | benches/csa_loop.sp |
| rest level of in (V) | 1.057 | 0.953 | 0.716 | 1.215 | step.sp |
| vcr minus in (mV) | -2.0 | -9.3 | -4.6 | +4.3 | step.sp |

The injected charge follows the MIM corner, and so does Cf, which is why the gain per fC moves with the corner. The positive 100 fC hit (csa_out falls) rises in 10.5 to 14.5 ns and decays with Mf's rest conductance, 1.6 to 2.1 us, without ringing.

Headroom at rest, Vds minus Vdsat, from runs/headroom.sp (schematic csa_core, because the run names M1's device; runs build/csa2/hr4 and build/csa2/hr4f):

| Device | ss, 1.62 V, -20 C | ff, 1.62 V, 85 C |
|---|---|---|
| M1 | 0.852 V | 0.875 V |
| fold sink | 0.133 V | 0.100 V |
| NMOS cascode | 0.131 V | 0.418 V |
| PMOS load | 0.054 V | 0.074 V |
| load cascode | 0.489 V | 0.161 V |
| native follower | 0.848 V | 0.467 V |
| follower sink | 0.148 V | 0.502 V |
| replica sink on vgf | 0.130 V | 0.837 V |

Supply current at tt, averaged over the last 5 us of a 20 us transient (scratch deck scratch/csa2/ids.sp, not kept): 648 uA for csa_core and csa, 23.6 uA for the bias network including the 10 uA iref. The sinks deliver 9.95 uA to the shaper and 10.27 uA each to the CFD and the arming comparator (10.52 uA before the mirrors went to L = 8 um).

## Slow tail of the first cut

With the shaper's load replaced by Cpz into a held node, the first cut rose with a time constant near 10 ns at tt and at ss_1v62_85C and showed no 50 ns creep (scratch deck old_tail.sp). In the channel its csa_out stalled between 110 and 120 ns at tt and 100 fC while the shaper's CR virtual ground moved by +47 mV and then -15 mV. The two Cpz then drew several uA from csa_out, whose closed-loop output impedance near 10 MHz is about 1/(beta gm), several kOhm. The creep was therefore the shaper's virtual ground acting on a slow CSA with a heavy load (scratch deck old_chan.sp). The open loop at ss_1v62_85C also showed a loop gain of only 28 to 34 dB between the reset zero and the output pole (100 kHz to 1 MHz), which leaves a few percent of the charge to settle over hundreds of ns, and the level-shift resistor (15.5 kOhm) loaded csa_out with the replica's 264 um2 gate on csa_ls.

The revision drives csa_ls from a follower, halves Cpz, keeps the cascode near 58 uA and moves the replica's capacitance to vgf. What remains is static: at tt the input keeps about 0.06 % of csa_out, so about 2 % of the charge stays on the input capacitance, and this share falls to 1.0 to 2.7 % by 300 ns as the open-loop gain rises at low frequency. No component slower than the 6 ns pole is seen in the input node beyond that.

## Design failures and fixes

**M1 replica offset from drain-induced barrier lowering.** The diode-connected replica in bias ran at Vsd = Vsg (0.76 V at tt) while M1 sees about 1.16 V, so vcr sat 16 mV below the input at tt and only 0.5 mV at ss_1v62_m20C. Referred to vcr, this changed Mf's rest conductance by a factor of about 1.5 in weak inversion. The replica now sits in a small folded cascode built like the CSA's, which holds its drain near the fold level. The offset is now -9 to +4 mV (step.sp). The remaining offset at ss_1v62_85C comes from the different corner drift of the CSA's sink and the bias's simple mirror.

**Copy of vcr offset by drain-induced barrier lowering.** With the two lvt devices of the copy at L = 2 um, one at Vsd = 1.4 V and the other diode-connected, the copy sat 12 mV below vcr at tt. Both are now at L = 8 um.

**Narrow pfet current copies.** A W = 2 um copy and a W = 1 um copy at L = 8 um gave 138 and 110 nA instead of a 2 to 1 ratio. Copies that must keep a ratio are now units of one W = 1 um device with m.

**Start-up held by vgf.** With vgf on a 3.2 pF MIM and 62 nA of replica current, vgf needed 40 to 60 us to settle after the supply ramp, and csa_out settled only at 54 to 67 us (startup.sp). The MIM was removed (the gates of the replica, Mf and Mpz give vgf about 5 pF), the copy's source current was raised to eight times the replica's, the replica current to about 98 nA, and the filters on the load and sink gates were shortened to about 0.9 and 1.5 us. csa_out now settles 27 to 32 us after the start of the ramp.

**Follower gain.** The native follower's body effect gives it a gain near 0.83, so csa_ls moves by 83 % of csa_out. Mf and Mpz see the same csa_ls, so the zero still tracks, but Mf's reset is slower than its rest conductance suggests. The replica current was set with this included (1.04 us at tt).

**Undershoot after 1 pC.** After a 1 pC hit csa_out ended 4 to 9 mV below its rest 5 us later, because the large swing of csa_ls couples into vgf through the gates of Mf and Mpz and vgf recovers with the replica's time constant. The shaper sees the same offset through Mpz. Since vcr was isolated from the copy (below) it is 1.2 to 2.3 mV (overload.sp).

**Noise of the vcr copy on vcr.** The copy's source node (rsrc) carries the noise of its current source and of the follower. It reached vcr through the 224 um2 gate of the follower, against 3.4 pF on vcr, and vcr sees the CR stage's noise gain. The two devices gave 242 and 239 uV at shaper_out at tt (runs/noise_shares.sp, tt_1v80_27C, extracted csa_core). With the follower's gate driven from an ideal copy of vcr in a scratch netlist both disappeared, while an extra 200 pF on vgf changed nothing, so the path was vcr and not vgf. The follower's gate is now fed through 0.93 MOhm with 0.85 pF to vdd.

**vcr filter resistor.** The replica's filter (204 kOhm into 3.4 pF) gave 322 uV at shaper_out at tt, the largest single device of the pair. It is now 51 kOhm into 27 pF, which keeps the time constant near 1.4 us and gives 103 uV.

**Flicker noise of the bias mirrors.** The reference diode and the replica's sink (L = 2 um) gave 147 and 151 uV at shaper_out at tt, mostly flicker noise. At L = 8 um with four times the width they give 60 and 63 uV. The currents moved with the longer channel (the CFD and arming sinks from 10.52 to 10.27 uA at tt), which took the CSA to 653.8 uA at tt, so the sink resistors were lengthened by 1.2 % (648 uA).

**Load headroom after the sink's degeneration was raised.** Raising the sink's degeneration from 0.27 to 0.37 V moved vbn by 0.1 V, and the load cascode's bias current with it, so the PMOS load kept only 47.6 mV at ss, 1.62 V, -20 C (runs/headroom.sp, schematic). The load cascode's bias resistor was lengthened from 90 to 97 um (54 mV).

**Load degeneration does not fit.** A load over three 5.4 kOhm units (0.1 V), with the reference and every other copy of vbp on one unit below vdd, would cut the load's noise power by about 40 %. With the cascode's bias resistor lengthened to keep the load saturated, the load kept -18 mV at ss, 1.62 V, -20 C and its cascode only 100 mV at ff, 1.62 V, 85 C, and moving the cascode's level further takes the cascode below 50 mV at ff, 1.62 V, 85 C (runs/headroom.sp, schematic, scratch netlist not kept). The load stays undegenerated.

**Start-up bench gives no hit.** benches/startup.sp sets tedge to 100 us but leaves tedge2 at its 5.1 us default, so the injection source's PWL has falling time points, ngspice warns, and no charge reaches the input at 100 us. With tedge2 set to 200 us in a scratch copy (scratch/csa2/startup_fix.sp, not kept) the bench passes at all four corners (run build/csa2/suf4), and csa_out, csa_ls, vgf and vcr settle 27 to 32 us after the start of the ramp (startup_in.sp, the same bench with these nodes saved).

## Open items

The pair and the bias give 679 e at tt and 752 e at ss_1v62_85C against about 550 e (noise_shares runs of this pass, extracted core). The PMOS load and the fold sink are most of it, and both are held by headroom. Mismatch of Mf against Mpz is sampled only through the inl_mismatch row of the signoff run (0.29 to 0.62 % over 16 samples). The crossings were run with `make crossings` on the final channel, and the CSA loop keeps 85.8 deg or more at every crossing (design notes).
