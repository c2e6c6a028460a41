# Input core layout notes

layout/csa_core.py draws csa_core with klayout.db and writes build/gds/csa_core.gds (`make gds`). The picture doc/csa_core_layout.png is made from the same script by `make plots`.

M1 is one row of 200 fingers of 10 um (L 0.18 um) with a dummy finger at each end, whose gate is tied to the outer source strip so it stays off. Sources and drains alternate on li and met1 strips, and two met2 buses collect them (vdd below, fold above). Every gate has its own contact pad, and a met1 bar over the pads is the `in` port. An n-tap guard ring on vdd surrounds M1 inside its well.

Cf is a 4 by 4 array of MIM units (8.66 um) on one met3 plate (csa_out). The inner 2 by 2 units are Cf, joined on met4 into fb. The outer ring of twelve units are dummies whose top plates are tied to the plate beside them, so they are shorted and LVS drops them. The fb strip leaves the array through the gap between the active rows.

Mf (pfet_01v8_lvt, W 20 um, L 5 um) sits beside the array in its own well on csa_ls, ringed by an n-tap on csa_ls, with its drain taken up to the fb strip on met4. A p-tap ring on vss surrounds the whole core.

signoff/csa_core.toml judges DRC (the kit's KLayout deck and Magic), LVS against spice/csa_core.spice, the capacitance-only extraction, and one own row, the input capacitance from benches/core_input.sp. The planted fault tests/faults/fb_strip_off_the_tops.patch starts the fb strip in the gap, where it touches no top plate, and LVS must catch it.

## Extracted figures

From `signoff run signoff/csa_core.toml` (area 6737 um2): input capacitance 1.98 to 2.16 pF over the four corners. The extraction adds 38 fF between fb and csa_out (the MIM units' edges and the met4 strips over the plate), which the kit's MIM model, with its area term only, does not carry, so the extracted Cf is about 6 % above the schematic's 0.6 pF.

## Failures met

**fb strip off the tops.** The first strip to Mf started at the right edge of the active tops, which lies in the gap between the units, so fb reached none of them. LVS reported four nets in place of one (`signoff run --only lvs`). The strip now starts at the array's centre line. The same slip is kept as the planted fault.

**Outer ring through M1.** When Mf moved beside the array, the substrate ring was sized from Mf and Cf only and ran through the M1 fingers, which DRC reported as broken licon and mcon shapes. The ring now encloses M1's guard ring as well.

**Met3 area at the via stack.** The met3 landing pad of Mf's via stack was under the 0.24 um2 minimum area; it is now 0.52 um by 0.52 um.
