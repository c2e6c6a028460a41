# Charge amplifier design notes

The charge amplifier is split in two cells. csa_core holds the input device M1 (pfet_01v8, 200 fingers of 10 um at L = 0.18 um), the feedback capacitor Cf (four MIM units of 8.66 um by 8.66 um, top plate on the input side) and the feedback MOS Mf. csa holds the folded cascode around it, the level shift to csa_ls and the gate replica of Mf. The bias network supplies vcr, a copy of the input's rest level, and one 10 uA sink to each block.

## Ports

| Cell | Ports, in order |
|---|---|
| csa_core | in fb fold csa_out csa_ls vgf vdd vss |
| csa | fold csa_out csa_ls vgf vcr ib vdd vss |
| bias | iref vcr ib_csa ib_sh ib_cfd ib_arm vdd vss |

## Operation

M1 carries the difference between the fold sink (626 uA at tt) and the PMOS load (58 uA), about 568 uA. The NMOS cascode passes the load current into csa_out. A native follower (nfet_03v3_nvt) drives csa_ls about 0.16 V below csa_out at tt (0.18 V at ss_1v62_m20C, 0.10 V at ff, 1.62 V, 85 C), so the wells and gate capacitance of Mf and of the shaper's Mpz stay off csa_out. Mf carries no DC current, so csa_ls rests at the input level.

Mf (pfet_01v8_lvt, W = 20 um, L = 5 um, own well at csa_ls) has its gate at vgf. vgf is set by a replica of four Mf units whose source sits at a copy of vcr, not at csa_ls. Charge stored on Cf raises csa_ls and with it the source of Mf, while vgf stays put, so Mf's conductance grows with the stored charge instead of saturating. The copy of vcr is made by two lvt devices at equal current density, one with its gate at vcr and one diode-connected, so that vcr itself carries no current. The shaper's Mpz is an exact copy of Mf on the same vgf and csa_ls.

vcr comes from a replica of M1 at its current density (20 um, 5.99 uA) in a small folded cascode whose output drives its own gate. Its drain then sits near the fold level, as M1's does.

## Figures

Scratch decks under scratch/csa/ (not kept in the repository) drive the pair as the channel fixture does: 20 pF strip, a step with a 50 Ohm source and 1 ns edges into a 16 um by 16 um MIM, charge from the integral of the injection current. The shaper's load is drawn with kit devices (four Cpz units, a copy of Mf, 20 fF of wire) into a virtual ground that an ideal voltage source holds at vcr. Every figure is from the schematic.

| Figure | tt_1v80_27C | ss_1v62_85C | ss_1v62_m20C | ff_1v98_m20C | Deck |
|---|---|---|---|---|---|
| injected charge in the "10 fC" case (fC) | 10.0 | 11.3 | 11.3 | 8.8 | step.sp |
| peak of csa_out per fC, 10 fC (mV/fC) | 1.45 | 1.25 | 1.31 | 1.65 | step.sp |
| 10-90 % rise, 10 fC (ns) | 13.5 | 14.5 | 11.5 | 12.5 | step.sp |
| time constant from the rise, 10 fC (ns) | 6.1 | 6.6 | 5.2 | 5.7 | step.sp |
| 10-90 % rise, 100 fC (ns) | 15.0 | 16.5 | 12.5 | 14.5 | step.sp |
| time constant from the rise, 100 fC (ns) | 6.8 | 7.5 | 5.7 | 6.6 | step.sp |
| reset time constant, 10 fC (us) | 1.04 | 1.08 | 1.17 | 0.94 | step.sp |
| reset time constant, 100 fC, 0.5 to 1.2 us (us) | 0.78 | 0.83 | 0.89 | 0.70 | step.sp |
| csa_out shift with 100 nA drawn from in (mV) | 102 | 97 | 101 | 102 | cases.sp |
| 10 fC step under 100 nA, against no leakage | 1.047 | 1.064 | 1.028 | 1.036 | cases.sp |
| 1 pC: back within 200 mV of rest (us after the hit) | 1.40 | 1.59 | 1.23 | 1.25 | overload.sp |
| 1 pC: csa_out against rest 5 us after the hit (mV) | -7.2 | -8.6 | -5.1 | -4.1 | overload.sp |
| 10 fC step 5 us after 1 pC (mV) | 15.0 | 14.8 | 15.0 | 15.0 | overload.sp |
| start-up: csa_out within 2 mV of its rest (us from the start of a 5 us ramp) | 26 | 29 | 30 | 22 | startup.sp |
| phase margin (deg) | 84.3 | 82.8 | 84.2 | 86.9 | benches/csa_loop.sp |
| unity-gain frequency (MHz) | 20.9 | 18.5 | 24.2 | 22.1 | benches/csa_loop.sp |
| rest level of in (V) | 1.061 | 0.955 | 0.718 | 1.221 | step.sp |
| vcr minus in (mV) | -2.3 | -8.4 | -3.7 | +3.2 | step.sp |

The injected charge follows the MIM corner, and so does Cf, which is why the gain per fC moves with the corner. The positive 100 fC hit (csa_out falls) rises in 11 to 15 ns and decays with Mf's rest conductance, 2.2 to 2.8 us, without ringing.

Headroom at rest, Vds minus Vdsat, from runs/headroom.sp:

| Device | ss, 1.62 V, -20 C | ff, 1.62 V, 85 C |
|---|---|---|
| M1 | 0.909 V | 0.964 V |
| fold sink | 0.189 V | 0.106 V |
| NMOS cascode | 0.190 V | 0.516 V |
| PMOS load | 0.071 V | 0.068 V |
| load cascode | 0.471 V | 0.159 V |
| native follower | 0.847 V | 0.460 V |
| follower sink | 0.263 V | 0.604 V |
| replica sink on vgf | 0.135 V | 0.841 V |

Supply current at tt, from an operating point of the scratch deck ids.sp: M1 568 uA, PMOS load and cascode 58 uA, PMOS reference 10.0 uA, NMOS reference 4.9 uA, cascode bias 2.9 uA, load cascode bias 2.4 uA, follower 1.9 uA, replica chain 0.9 uA, so 649 uA for the CSA. The bias network takes 22.9 uA including the 10 uA iref. The whole pair's idle current was also taken from a transient (step.sp) and agrees.

## Slow tail of the first cut

With the shaper's load replaced by Cpz into a held node, the first cut rose with a time constant near 10 ns at tt and at ss_1v62_85C and showed no 50 ns creep (scratch deck old_tail.sp). In the channel its csa_out stalled between 110 and 120 ns at tt and 100 fC while the shaper's CR virtual ground moved by +47 mV and then -15 mV. The two Cpz then drew several uA from csa_out, whose closed-loop output impedance near 10 MHz is about 1/(beta gm), several kOhm. The creep was therefore the shaper's virtual ground acting on a slow CSA with a heavy load (scratch deck old_chan.sp). The open loop at ss_1v62_85C also showed a loop gain of only 28 to 34 dB between the reset zero and the output pole (100 kHz to 1 MHz), which leaves a few percent of the charge to settle over hundreds of ns, and the level-shift resistor (15.5 kOhm) loaded csa_out with the replica's 264 um2 gate on csa_ls.

The revision drives csa_ls from a follower, halves Cpz, keeps the cascode near 58 uA and moves the replica's capacitance to vgf. What remains is static: at tt the input keeps about 0.06 % of csa_out, so about 2 % of the charge stays on the input capacitance, and this share falls to 1.6 % by 300 ns as the open-loop gain rises at low frequency. No component slower than the 6 ns pole is seen in the input node beyond that.

## Design failures and fixes

**M1 replica offset from drain-induced barrier lowering.** The diode-connected replica in bias ran at Vsd = Vsg (0.76 V at tt) while M1 sees about 1.16 V, so vcr sat 16 mV below the input at tt and only 0.5 mV at ss_1v62_m20C. Referred to vcr, this changed Mf's rest conductance by a factor of about 1.5 in weak inversion. The replica now sits in a small folded cascode built like the CSA's, which holds its drain near the fold level. The offset is now -8 to +3 mV (step.sp). The remaining offset at ss_1v62_85C comes from the different corner drift of the CSA's sink and the bias's simple mirror.

**Copy of vcr offset by drain-induced barrier lowering.** With the two lvt devices of the copy at L = 2 um, one at Vsd = 1.4 V and the other diode-connected, the copy sat 12 mV below vcr at tt. Both are now at L = 8 um.

**Narrow pfet current copies.** A W = 2 um copy and a W = 1 um copy at L = 8 um gave 138 and 110 nA instead of a 2 to 1 ratio. Copies that must keep a ratio are now units of one W = 1 um device with m.

**Start-up held by vgf.** With vgf on a 3.2 pF MIM and 62 nA of replica current, vgf needed 40 to 60 us to settle after the supply ramp, and csa_out settled only at 54 to 67 us (startup.sp). The MIM was removed (the gates of the replica, Mf and Mpz give vgf about 5 pF), the copy's source current was raised to eight times the replica's, the replica current to about 98 nA, and the filters on the load and sink gates were shortened to about 0.9 and 1.5 us. csa_out now settles 22 to 30 us after the start of the ramp.

**Follower gain.** The native follower's body effect gives it a gain near 0.83, so csa_ls moves by 83 % of csa_out. Mf and Mpz see the same csa_ls, so the zero still tracks, but Mf's reset is slower than its rest conductance suggests. The replica current was set with this included (1.04 us at tt).

**Undershoot after 1 pC.** After a 1 pC hit csa_out ends 4 to 9 mV below its rest 5 us later, because the large swing of csa_ls couples into vgf through the gates of Mf and Mpz and vgf recovers with the replica's time constant. The shaper sees the same offset through Mpz.

## Not yet done

The noise bench and the ENC budget of the new CSA (M1, the fold sink and cascode, Mf, Mpz, the follower and the replica) have not been run. The channel with the new ports waits for channel.spice to be rewired. Mismatch of Mf against Mpz has not been sampled.
