# Charge amplifier design notes

The charge amplifier is split in two cells. csa_core holds the input device M1 (pfet_01v8, 200 fingers of 10 um at L = 0.18 um), the feedback capacitor Cf (four MIM units of 8.66 um by 8.66 um, top plate on the input side) and the feedback MOS Mf. csa holds the folded cascode around it, the level shift to csa_ls and the gate replica of Mf. The bias network supplies vcr, a copy of the input's rest level, and one 10 uA sink to each block.

## Ports

| Cell | Ports, in order |
|---|---|
| csa_core | in fb fold csa_out csa_ls vgf vdd vss |
| csa | fold csa_out csa_ls vgf vcr ib vdd vss |
| bias | iref vcr ib_csa ib_sh ib_cfd ib_arm vdd vss |

## Operation

M1 carries the difference between the fold sink (655 uA at tt) and the PMOS load (53 uA), 602 uA at tt and 575 uA at ss_1v62_85C (operating point of a scratch deck on the circuits of commit 876ec6e, schematic core, not kept). The sink is 555 um over four 2.96 um resistors, 4 % wider than the first noise revision's, for the ENC rows at ff, 85 C (shaper notes, "Output mirror in triode when hot"). The NMOS cascode passes the load current into csa_out. A native follower (nfet_03v3_nvt) drives csa_ls below csa_out, so the wells and gate capacitance of Mf and of the shaper's Mpz stay off csa_out. Mf carries no DC current, so csa_ls rests at the input level. The follower runs at low density (W = 16 um, 1.1 uA), so csa_out rests only 77 mV above the input at tt, 101 mV at ss, 1.62 V, -20 C and 0 mV at ff, 1.62 V, 85 C. The low rest level gives the load and its cascode the room they need at the fast, hot, low-supply crossing.

Mf (pfet_01v8_lvt, W = 20 um, L = 5 um, own well at csa_ls) has its gate at vgf. vgf is set by a replica of four Mf units whose source sits at a copy of vcr, not at csa_ls. Charge stored on Cf raises csa_ls and with it the source of Mf, while vgf stays put, so Mf's conductance grows with the stored charge instead of saturating. The copy of vcr is made by two lvt devices at equal current density, one with its gate at vcr and one diode-connected, so that vcr itself carries no DC current. The gate of the first is fed from vcr through 0.93 MOhm of poly with 0.85 pF to vdd, so that the copy's own noise stays off vcr. The shaper's Mpz is an exact copy of Mf on the same vgf and csa_ls.

vcr comes from a replica of M1 at its current density (20 um, 5.99 uA) in a small folded cascode whose output drives its own gate. The replica's output reaches vcr through 51 kOhm into 27 pF of pfet capacitance (eight 20 um by 20 um units), a pole near 110 kHz.

## Bias generators

Each level in the stack is set by a copy of the device whose headroom it guards, so the margins follow the corner instead of a resistor.

| Line | Generator | What it holds |
|---|---|---|
| vbn (sink gate) | 5 uA from vbp into a 4.5 um by 2 um nfet diode over a copy of the sink's degeneration, filtered by 80 um of poly into a 240 um by 10 um nfet | sink current at 134 times the reference, 0.47 V across the degeneration at tt |
| vcn (NMOS cascode gate) | 2.8 uA from vbp into a dense nfet_01v8_lvt diode (0.56 um by 2 um) over a second copy of the degeneration | fold 60 to 75 mV above the sink's Vdsat at both crossings |
| nbd | 2.4 uA from vbp into a 2 um by 4 um nfet diode, no degeneration | follower sink (1.1 uA) and the current of the vcp generator |
| vcp (PMOS cascode gate) | 2.4 uA through a 49 um poly resistor and a 10 um by 2 um pfet diode below vdd, filtered by 200 um of poly into a 20 um by 20 um pfet | load 65 to 75 mV above its Vdsat at both crossings |
| vbp (load gate) | the 10 uA of ib into a 20 um by 2 um pfet diode, filtered as before | load current at 5.3 times ib, 0.14 V of overdrive |

The cascode is an nfet_01v8_lvt, so that vcn stays low enough for the generator's pfet source (xmpc) to stay saturated at ss, 1.62 V, -20 C. Every copy of vbp is at L = 2 um, the load included. The load then runs at 0.14 V of overdrive (gm/Id of 10.4 at tt and 9.3 at ss_1v62_85C), where it ran at 0.08 V (13.1 and 11.5) with L = 1 um. The replica current for vgf comes from two L = 18.5 um copies of vbp, which keep it at 90 to 102 nA over the corners (91 to 101 nA before, 98 nA at tt in both).

In bias the replica of M1 sits in a folded cascode built like the CSA's (an lvt diode over a copy of the degeneration, an lvt cascode at the CSA cascode's density). Its diode is wider than the CSA's, so the replica's drain sits 40 to 60 mV below the fold, as it did with the earlier generator. M1's drain-induced barrier lowering then offsets vcr from the input as before (vcr minus in: -1.0 mV at tt, -7.1 mV at ss_1v62_85C, -3.3 mV at ss, 1.62 V, -20 C, runs/headroom.sp, schematic), and Mf's reset keeps its corner spread.

## Noise

Every bias line that reaches the signal path is filtered far below the shaper band, with a large capacitor behind a short resistor. At a fixed time constant the resistor's noise voltage in band falls as the square root of its value, so the short resistor keeps the start-up time and lowers the noise. The load's gate (vbp) sits behind 70 kOhm and 13 pF of pfet capacitance, the sink's gate behind the 240 um by 10 um nfet capacitor, the cascode gates behind about 300 and 190 kOhm. vcp needs its filter because the load sits close to the edge of saturation, where its drain conductance turns noise on its source into output current (see the design failures).

Every source in the pair reaches the input as its noise current over gm1. The fold sink's noise is about 4kT I/V, V being its degeneration, so it falls with V and with the sink's share of the transistor noise, which the wider sink (555 um) cuts. The load's is 4kT gamma gm, so it falls with its current and with its gm/Id. Cutting the load current from 58 to 53 uA also moves 5 uA into M1 at the same sink current.

Shares of the output noise at ss_1v62_85C by group, csa_core extracted, from the noise bench with its noise solve checked as the next section describes (runs build/csa_ncp_origb and build/csa_ncp_v2b of a scratch copy of benches/noise.sp with `.options pivrel=1e-2`, not kept):

| Source | As built (e) | This revision (e) |
|---|---|---|
| csa_core (M1 and Mf) | 967 | 953 |
| fold sink, its resistors, gate filter and reference | 527 | 477 |
| PMOS load, its cascode and both gate generators | 452 | 391 |
| cascode, bias network and the rest of the pair | 280 | 276 |
| shaper | 1013 | 1013 |
| channel ENC | 1588 | 1546 |

The largest single sources of the pair at ss_1v62_85C are now the load (381 e), the fold sink (244 e), each of the four sink resistors (197 e) and the cascode (189 e).

## Noise solve of the noise bench

The noise bench runs .noise over one sweep with ngspice's sparse solver, because KLU does not support .noise. For some netlists of this channel the solve depends on the solver's pivot choices and loses accuracy between 0.3 and 15 MHz, the shaper's band. ENC then reads low by about 3 %, and the error comes and goes with changes that do not touch the signal path (a wider follower, a wider sink, a different load current or pivot threshold).

The solve is checked against an independent one. The noise of one sink resistor at shaper_out, as .noise gives it (`noise ... 1`, its onoise_total), is compared with 4kT/R times the squared transfer from a current into the same node to shaper_out, taken from an ac sweep with KLU and the resistor's head in series. A good solve gives 0.9825 of that figure at ss_1v62_85C (the difference is the integration rule and the head estimate), a bad one 0.925 to 0.935. A bad solve is repeated with `.options pivrel=1e-2` and `pivrel=0.3`, and the figure is taken from a setting that passes the check.

| Netlist | Noise bench as it stands | Check | Checked ENC at ss_1v62_85C |
|---|---|---|---|
| as built | 1536.1 e | 0.925, bad | 1588.1 e (pivrel 1e-2 and 0.3) |
| this revision | 1505.3 e | 0.933, bad | 1546.3 e (pivrel 1e-2 and 0.1) |

With that mirror and the rest as built, the noise bench as it stands gives 1588.1 e and passes this check, and the settings that fail it give 1536.1 e, with the same 1 fC gain (4.7601 mV/fC), so the 52 e that the earlier arming mirror (6 um by 1.5 um, commit f9e1283) seemed to add at ss_1v62_85C came from the solve and not from the mirror.

This check took the wrong solution as the good one. The KLU sweep is linearised at its own operating point, in which Mf sits at zero Vds with a residue of either sign, and the two solutions come from the two orientations of Mf's small-signal stamp (channel notes, "The noise analysis had two solutions"). A transient sine and a sweep over strip leakage from 10 pA to 10 nA both agree with the lower solution, so the as-built 1536 e stands, and the figures marked checked below are the upper solution, 40 to 50 e above the consistent figure at ss_1v62_85C. Their order between attempts stands. The bench fixture now draws 100 pA of strip leakage, which leaves one solution.

## Figures

Figures of this revision, csa_core extracted, from `signoff sim signoff/baofe.toml BENCH --corner CORNER --samples 0` (runs build/csa_rows_v2/, commit of this revision), and the mismatch rows from the same benches at tt_1v80_27C with 16 samples (run build/csa_mm).

| Row | tt_1v80_27C | ss_1v62_85C | ss_1v62_m20C | ff_1v98_m20C |
|---|---|---|---|---|
| ENC, noise bench (e) | 1328.1 | 1505.3 (checked 1546.3) | 1136.6 | 1249.4 |
| gain (mV/fC) | 5.028 | 4.813 | 4.917 | 5.050 |
| INL (%) | 0.42 | 0.12 | 0.19 | 0.61 |
| peaking, 10 to 100 fC (ns) | 48.20 to 49.31 | 58.72 to 59.95 | 52.47 to 53.08 | 40.33 to 41.14 |
| undershoot (%) | 0.83 | 0.78 | 0.95 | 0.66 |
| CSA phase margin (deg) | 88.3 | 90.0 | 91.7 | 88.5 |
| CSA unity-gain frequency (MHz) | 18.5 | 16.3 | 21.4 | 19.5 |
| shaper phase margin (deg) | 67.1 | 70.1 | 69.2 | 64.0 |
| function, 0 / 1.5 / 10 / 100 fC pulses | 0 / 0 / 1 / 1 | 0 / 0 / 1 / 1 | 0 / 0 / 1 / 1 | 0 / 0 / 1 / 1 |
| leakage: pulses, gain change (%) | 1, 0.55 | 1, 2.22 | 1, 3.66 | 1, -0.83 |
| overload: pulses after the 1 pC hit, delay (ns) | 1, 62.0 | 1, 75.0 | 1, 67.6 | 1, 51.0 |
| polarity: pulses for +100 fC | 0 | 0 | 0 | 0 |
| startup: quiet edges, pulses | 0, 1 | 0, 1 | 0, 1 | 0, 1 |
| walk (ns), arm lead at 10 fC (ns) | 0.97, 13.6 | 0.52, 16.0 | 0.54, 14.2 | 0.78, 11.1 |
| power (mW) | 2.377 | | | |
| model agreement (%) | 0.77 | 0.98 | 1.52 | 2.61 |
| pole capacitance spread (%) | 1.37 | 2.01 | 1.77 | 1.04 |

Over 16 mismatch samples at tt_1v80_27C: walk 0.04 to 2.54 ns, arm lead 10.6 to 18.3 ns, one pulse at 10 and 100 fC and none at 0 and 1.5 fC in every sample, INL 0.30 to 0.51 %. The overload bench still prints overload_first_pulses = 2 at every corner, as the channel did before this revision.

As built, the same benches gave a CSA unity-gain frequency of 19.4, 17.2, 23.3 and 20.4 MHz (phase margin 91.2, 92.5, 93.8 and 90.7 deg), 2.363 mW, and model agreement of 1.37 % at ff_1v98_m20C (runs build/csa_origrows). The model bench's fitted CSA rise at ff_1v98_m20C went from 8.39 to 8.59 ns and its reset from 1.08 to 1.03 us. The peaking at 100 fC and ss_1v62_85C went from 59.77 to 59.95 ns, most of it from the lower load current (attempt 5 at 58 uA gave 59.80 ns).

csa_out at 10 and 100 fC in the channel, from a scratch deck (scratch/p10w.sp, not kept, the pulse bench with csa_out saved):

| Figure | ss_1v62_85C as built | ss_1v62_85C | ff_1v98_m20C as built | ff_1v98_m20C |
|---|---|---|---|---|
| csa_out peak, 10 fC (mV) | 11.81 | 11.71 | 15.45 | 15.21 |
| 10-90 % rise, 10 fC (ns) | 18.75 | 17.92 | 15.18 | 14.86 |
| csa_out peak, 100 fC (mV) | 124.6 | 123.2 | 159.5 | 156.7 |
| 10-90 % rise, 100 fC (ns) | 20.95 | 20.21 | 16.37 | 16.09 |

## Headroom

Vds minus Vdsat at rest and its least value over a 100 fC pulse, from runs/headroom.sp (schematic csa_core, because the run names M1's device; `--corner ss_1v62_m20C` and `--corner ff_1v98_m20C --at vdd=1.62 --at temp=85`, runs build/csa_hr_fin_s and build/csa_hr_fin_f). The deck prints -1 V for a device that it cannot find.

| Device | ss, 1.62 V, -20 C rest | pulse | ff, 1.62 V, 85 C rest | pulse |
|---|---|---|---|---|
| M1 | 0.872 V | 0.850 V | 0.897 V | 0.880 V |
| fold sink | 0.075 V | 0.075 V | 0.061 V | 0.061 V |
| NMOS cascode | 0.070 V | 0.065 V | 0.348 V | 0.343 V |
| PMOS load | 0.074 V | 0.073 V | 0.065 V | 0.062 V |
| load cascode | 0.516 V | 0.385 V | 0.227 V | 0.066 V |
| native follower | 0.860 V | 0.749 V | 0.488 V | 0.353 V |
| follower sink | 0.556 V | 0.555 V | 0.859 V | 0.857 V |
| CR amplifier sink (xa0s) | 0.461 V | 0.070 V | 0.741 V | 0.382 V |
| CR amplifier source (xps0) | 0.719 V | 0.716 V | 0.324 V | 0.321 V |
| arming pair on shaper_out (xin_s) | 0.646 V | 0.631 V | 0.366 V | 0.362 V |
| arming pair on avg (xin_avg) | 0.698 V | 0.245 V | 0.399 V | 0.066 V |
| arming pair on thr (xin_thr) | 0.740 V | 0.235 V | 0.573 V | 0.175 V |
| arming pair on vss (xin_vss) | 0.681 V | 0.667 V | 0.534 V | 0.530 V |

csa_out rises 132 mV at 100 fC at the slow, cold crossing and 163 mV at the fast, hot one. As built, the same run gave the load cascode 2 mV at the 100 fC peak at ff, 1.62 V, 85 C and the load 48 mV at the peak at ss, 1.62 V, -20 C.

## Attempts at the ENC row

ENC from the noise bench as it stands (`signoff sim signoff/baofe.toml noise --corner CORNER --samples 0`, csa_core extracted, runs build/csa_nb_* and build/csa_att_*), and at ss_1v62_85C also the checked figure where it was taken. The figures at the other three corners are unchecked. The other blocks are as built in every attempt.

| # | Change | tt_1v80_27C | ss_1v62_85C | ss_1v62_m20C | ff_1v98_m20C | Outcome |
|---|---|---|---|---|---|---|
| 0 | as built | 1358.9 | 1536.1 (checked 1588.1) | 1133.5 | 1282.3 | |
| 1 | degeneration 0.37 to 0.5 V, sink 534 um, tracking vcn and vcp generators, lvt cascode, follower 8 um, vcp unfiltered | 1395.5 | 1601.2 (unchecked) | 1152.2 | 1257.4 | not adopted, vcp noise (design failures) |
| 2 | as 1, vcp filtered, sink current restored | 1375.4 | 1576.0 (unchecked) | 1152.3 | 1238.5 | not adopted, no room for the load at ff, 1.62 V, 85 C |
| 3 | as 2, load at L = 2 um, follower 16 um at 1.1 uA, degeneration 0.47 V | 1339.7 | 1557.9 (checked) | 1143.0 | 1262.4 | not adopted, vcr offset at ff_1v98_m20C |
| 4 | as 3, load 48 uA | 1355.6 | 1540.2 (checked) | 1122.7 | 1253.7 | not adopted, peaking 60.11 ns at ss_1v62_85C |
| 5 | as 3, replica cascode in bias rebuilt | 1335.1 | 1556.4 (checked) | 1129.3 | 1234.7 | not adopted, load current kept |
| 6 | as 5, load 53 uA | 1328.1 | 1505.3 (checked 1546.3) | 1136.6 | 1249.4 | adopted |
| 7 | as 6, second 240 um by 10 um capacitor on vbn | 1351.9 | 1500.0 (checked 1541.2) | 1132.9 | 1245.0 | not adopted, 10 fC peaking 39.64 ns at ff_1v98_m20C |
| 8 | as 7, load 56 uA | 1326.8 | 1545.7 (unchecked) | 1135.5 | 1247.6 | not adopted, 10 fC peaking 39.66 ns at ff_1v98_m20C |

Two single changes to the as-built netlist, the sink alone at 534 um and the follower alone at 8 um, each read 1592 e at ss_1v62_85C (unchecked). An ac sweep with KLU gives the same transfer from the fold to shaper_out for the as-built netlist and the 8 um follower within 0.5 %, so both readings are the as-built 1588 e read by a good solve. Attempt 7 with the degeneration at 0.53 V read 1542.6 e (checked), no better, because xmpn then loses headroom at 1.62 V and the sink current falls. A sink at L = 1 um (267 um, with its reference at L = 1 um) took the sink out of saturation at ff, 1.62 V, 85 C and read 1562 e (checked).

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

**Noise of the vcp generator.** The first tracking vcp generator ran an undegenerated nfet (2.5 uA, gm/Id of 10) into the pfet diode with nothing on vcp. The load sits 65 to 75 mV above its Vdsat, where its drain conductance is several times its saturated value, so noise on vcp moved the load current. xmncp, the nbd diode and its source gave 137, 121 and 87 e at ss_1v62_85C, more than the sink gained (attempt 1, noise_shares run, unchecked). vcp now sits behind 200 um of poly and a 20 um by 20 um pfet, a pole near 200 kHz, and those three sources fell below 25 e each.

**Load and follower fought the sink for the rest level.** With the degeneration at 0.5 V and the load at L = 1 um, the load cascode kept 46 mV at the 100 fC peak at ff, 1.62 V, 85 C (attempt 1), and a load at higher overdrive did not fit at all. csa_out was lowered by running the follower at a quarter of its density (W = 16 um at 1.1 uA). That took about 60 mV from the cascode at ss, 1.62 V, -20 C, so the degeneration came down to 0.47 V. In the noise bench a volt of room is worth more to the load than to the sink, because the load's noise falls with its overdrive while the sink's falls only as one over the degeneration.

**vcr offset moved with the fold.** The tracking vcn generator placed the fold 63 to 70 mV lower than before at tt and ff_1v98_m20C. M1's drain-induced barrier lowering raised the input by 2.4 and 4.9 mV there, while the replica in bias kept its drain, so vcr minus in went from +5.0 to +0.2 mV at ff_1v98_m20C. Mf's conductance rose by 17 %, csa_out peaked 2 % lower and the 10 fC peaking at ff_1v98_m20C fell to 39.6 ns (attempt 3, scratch/p10w.sp and the pulse bench). The replica's cascode in bias is now built like the CSA's, with a wider diode, so the replica's drain keeps its old distance below the fold.

**Peak output current with less load current.** At 48 uA the load leaves the NMOS cascode about 5 uA at the 100 fC peak at ff_1v98_m20C. csa_out then rises slower at large charge, and the peaking at 100 fC reached 60.11 ns at ss_1v62_85C (attempt 4, pulse bench). 53 uA keeps it at 59.95 ns.

**10 fC peaking decided by the arm kick.** At ff_1v98_m20C the 10 fC pulse arms at its top (arm rises at 140.75 ns, 0.5 ns after the peak), and the avg switch that arm opens kicks shaper_out down by 0.3 mV. The top then has two maxima 1.5 ns apart that differ by 0.1 %, and the pulse bench takes whichever is higher, 39.64 or 41.14 ns. Changes of 0.1 % in the shape flip it (attempts 6 to 8, scratch/kick.sp). The adopted netlist gives 41.14 ns.

**Noise bench solve.** Comparisons between attempts were first made with `pivrel=1e-2`, which passed the check for the as-built netlist and failed it for attempt 3 (1516 against 1558 e). No single solver setting passes for every netlist, so every ENC at ss_1v62_85C quoted above is checked or marked unchecked. The cause was found afterwards, and the checked figures are the upper of the two solutions (see the section on the noise solve).

## Open items

The pair and the bias give 676 e of the 1546 e at ss_1v62_85C (upper solution), against the 587 e that the revision's budget allots them (sink 400, load 350, rest 250 e). The sink and the load are held by the two crossings: the sink by its 0.47 V of degeneration and xmpn's headroom at 1.62 V, the load by the 0.39 V left above csa_out's 100 fC peak at ff, 1.62 V, 85 C. Even at the budget the channel would read about 1509 e checked, so the ENC row needs the shaper's part of the revision as well. The noise bench's two solutions are removed by the fixture's 100 pA of strip leakage (channel notes). Mismatch of Mf against Mpz is sampled only through the inl_mismatch row (0.30 to 0.51 % over 16 samples).
