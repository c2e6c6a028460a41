# Design notes

These notes describe the first cut of the channel as built, where it leaves the plan, and the runs that the design review asked for. The failures met while sizing each block, with their causes and fixes, are kept beside this page in notes/csa.md, notes/shaper.md, notes/cfd.md and notes/channel.md. Every figure here is from the schematic. The figures in the departures table come from the block benches used while sizing, which were not kept; those of the later sections name their runs.

## Departures from the plan

| Block | Plan | As built | Reason |
|---|---|---|---|
| csa_core | Mf a pfet_01v8 | Mf a pfet_01v8_lvt (W 8 um, L 1 um) in its own well at csa_ls | a standard pfet needs 0.9 to 1 V of Vsg at ss_1v62_m20C for its 15 nA, which would put vgf below vss |
| csa | rise time inside a 2.5 ns budget | about 20 ns from 10 to 90 %, loop at 14 MHz | the output carries Cf, two Cpz and the load's drains, and M1's gm is fixed by its current |
| shaper | N = 1, three RC poles on grounded thin-oxide capacitors, gain after the last pole | N = 2, C1 = 0.25 pF, poles on thick-oxide native capacitors at the CR level, two-stage followers, an output stage coupled through Cin with a gain near 3 | noise of R1 and of the late stages, inversion of the pole capacitors at ss_1v62_m20C, bandwidth of the output stage |
| shaper | time constants near 16.5 ns | 5.5 ns | the slow charge amplifier takes much of the 50 ns peaking |
| cfd | attenuator toward the slow average, DC-coupled preamp | both comparator inputs coupled by MIM capacitors onto an nfet pair resting near 1 V, attenuation by a capacitive divider | an lvt pair would need 950 um2 a device for 0.5 mV, and an nfet pair has no headroom at a 0.5 V baseline |
| cfd | hysteretic stage held while arm is low | the latch runs freely and its output is gated by arm | releasing a held latch kicked about 1 mV back onto the inputs, worth up to 3 ns |
| bias | plain replica of M1 for vcr | replica filtered by 200 kOhm and a 3 pF pfet capacitor | the replica's noise reaches the CR stage as series noise |

Each block takes one 10 uA current from the bias network on its pin `ib` and derives its own tails from it.

## Runs for the review's findings

The first three are runs of `make records`, which runs `signoff sim` on runs/runs.toml. The C-V sweep is the bench pole_cv, judged in every signoff run by the project's own row pole_cap_flatness.

| Finding | Run | Result |
|---|---|---|
| CPU time of one 2 us charge | runs/charge_time.sp at ss_1v62_m20C | 3.2 s of analysis time (9934 iterations), schematic; to be repeated once the core is extracted |
| headroom at ss, 1.62 V, -20 C | runs/headroom.sp at ss_1v62_m20C | Vds minus Vdsat of M1 0.945 V, fold sink 0.127 V, NMOS cascode 0.155 V, PMOS load 0.028 V, load cascode 0.578 V; input at 0.716 V, csa_out at 0.829 V |
| headroom at ff, 1.62 V, 85 C | runs/headroom.sp at ff_1v98_m20C with vdd 1.62 V and 85 C | M1 1.010 V, fold sink 0.044 V, NMOS cascode 0.563 V, PMOS load 0.0095 V, load cascode 0.210 V; input at 1.073 V |
| C-V of the pole capacitors | benches/pole_cv.sp at ss_1v62_m20C and ff_1v98_m20C, from the rest level down by 0.3 V | 2.5 % at ss_1v62_m20C (rest 0.710 V), 0.6 % at ff_1v98_m20C (rest 1.177 V) |

The PMOS load of the charge amplifier keeps only 10 to 28 mV of saturation margin at the two headroom corners, and the pole capacitors miss the 2 % asked by 0.5 % at the slow, cold corner. Both stand in the pending list.

## Noise of this cut

The ENC row is missed: 1920 e at tt_1v80_27C and 2186 e at ss_1v62_85C in the noise bench of the signoff run. The noise_shares run of `make records` (runs/noise_shares.sp, a `.noise` of the whole channel at tt_1v80_27C with ngspice's integrated totals device by device, 10 Hz to 10 GHz) splits the output noise power as follows.

| Source | Share of output noise power |
|---|---|
| charge amplifier, of which M1 27 %, the PMOS load 5 % and the fold sink 4 % | 39 % |
| shaper, of which the CR amplifier's NMOS mirror 10 % and the followers' mirrors 10 % | 35 % |
| bias network (reference diode and the shaper's sink) | 9 % |
| discriminator and arming | under 0.1 % |
| flicker noise of all devices, within the above | 14 % |

The next steps are the NMOS mirrors of the CR amplifier and the followers (lower gm or degeneration), the bias reference's flicker noise, and a slower shaping once the charge amplifier rises faster.
