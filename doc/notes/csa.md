# Charge amplifier design notes

These notes record the failures met while sizing the charge amplifier (csa and csa_core) and what was changed. Every figure is from the schematic, simulated with ngspice through `signoff sim` on a scratch configuration. Those scratch decks were not kept in the repository, so the figures here are a record of the sizing, not of a run that can be repeated from it.

## Feedback MOS could not be biased at the slow, cold corner

With Mf as a pfet_01v8 (W = 1 um, L = 0.5 to 2 um), the replica needed a Vsg of 0.88 to 0.98 V at ss_1v62_m20C to pass the 15 nA that sets Rf near 1.7 MOhm, while csa_ls rests at 0.72 V there. vgf would have had to sit below vss. Mf and its replica are therefore pfet_01v8_lvt devices (Mf W = 8 um, L = 1 um), which need 0.47 V, so vgf rests at 0.24 V at that corner and the replica's sink stays saturated. The shaper's Mpz must be the same lvt device, because it is biased from the same vgf.

## Poly resistor `mult` does not put copies in parallel

The first fold sink carried 95 uA instead of 640 uA. The kit's res_high_po subcircuits take `mult` only to scale the mismatch term, so `mult=8` left a single resistor. The degeneration is now four separate res_high_po instances in parallel.

## Filtered sink gate lost its degeneration at signal frequencies

The sink gate was fed through 500 kOhm to keep the reference's noise (copied about 130 times) out of the fold node, with only the sink's own gate capacitance on the node. Above about 30 kHz the gate then followed the source through cgs, the resistor no longer degenerated the sink, and the sink gave 22 % of the output noise at 10 MHz. A grounded nfet capacitor (W = 240 um, L = 10 um, about 20 pF) now holds the gate, and the sink is narrower (W = 300 um, cgs 2.9 pF). Its share at 10 MHz fell to 8 % plus 12 % for its resistors.

## Cascode bias noise at 1 MHz

The cascode gate network (a 3 uA pfet copy into a diode over 200 kOhm, filtered by 200 kOhm and a 1.8 pF MIM) gave 42 % of the output noise at 1 MHz, through the fold node and the gds of M1. The filter is now 1 MOhm into a 5 pF nfet capacitor, and the input-referred density at 1 MHz fell from 2.9 to 2.0 nV/rtHz.

## M1 output conductance took the signal current

M1 at L = 0.18 um has gds near 0.44 mS, against 0.7 mS for the first cascode at 33 uA. A third of the signal current stayed in M1, so the loop crossed unity at 10 MHz and the open-loop gain was low. The cascode now runs at 66 uA (gm 1.4 mS) with L = 0.5 um. The bias branches were cut to 5 uA and 2.5 uA to stay within 700 uA.

## Narrow pfet mirrors set the M1 current

With the pfet copies at L = 0.5 um and W down to 2.5 um, four mismatch samples at tt spread the supply current by 48 uA, because the copy that feeds the nmos reference sets the sink and so the M1 current. The pfet reference and its copies now use L = 1 um, and the same four samples spread by 24 uA.
