.subckt bias iref vcr ib_csa ib_sh ib_cfd ib_arm vdd vss

* reference diode, L = 8 um so that the outputs track over their drain voltage and the
* mirrors' flicker noise stays out of vcr and the tails
xnref iref iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58

* one 10 uA sink a block
xncsa ib_csa iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
xnsh ib_sh iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
xncfd ib_cfd iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
xnarm ib_arm iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58

* pmos reference, 2.9 uA
xnp pref iref vss vss sky130_fd_pr__nfet_01v8 w=4.64 l=8 as=1.346 ad=1.346 ps=9.86 pd=9.86
xpp pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58

* cascode gate, built as the csa's. xncd is wider than the csa's diode, so that the
* replica's drain sits 40 to 60 mV below the fold, as it did with the earlier generator, and
* vcr keeps the offset from the input that sets mf's reset at each corner.
xpcb ncb pref vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xncd ncb ncb ncr vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=2 as=0.261 ad=0.261 ps=2.38 pd=2.38
xrnc ncr vss vss sky130_fd_pr__res_high_po_0p35 l=157.2

* replica of the input transistor at its current density (0.2825 uA/um, 10 um fingers) in
* a small folded cascode whose output drives its own gate. its drain then sits at the fold
* level as m1's does, so drain-induced barrier lowering no longer offsets vcr from the input.
xprep rd vrep vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16
xnrs rd iref vss vss sky130_fd_pr__nfet_01v8 w=13.2 l=8 as=3.828 ad=3.828 ps=26.98 pd=26.98
xnrc vrep ncb rd vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 as=1.74 ad=3.48 ps=13.74 pd=27.48
xprl vrep pref vdd vdd sky130_fd_pr__pfet_01v8 w=3.45 l=1 as=1 ad=1 ps=7.48 pd=7.48
xccr vrep vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vcr is the cr stage's reference and sees its noise gain, so the replica is filtered far
* below the shaper band (about 110 kHz). the capacitor is large and the resistor short,
* because the resistor's noise in band falls with its value times the square of the capacitor.
* the capacitor is eight instances: folding it (and the load gate capacitor of csa) into m copies gave 2.5 % more ENC at tt in .noise.
xrf vrep vcr vss sky130_fd_pr__res_high_po w=0.35 l=55
xcf1 vdd vcr vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcf2 vdd vcr vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcf3 vdd vcr vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcf4 vdd vcr vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcf5 vdd vcr vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcf6 vdd vcr vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcf7 vdd vcr vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcf8 vdd vcr vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58

* estimated wire loads, each line runs across the channel
cwcsa ib_csa vss 50f
cwsh ib_sh vss 50f
cwcfd ib_cfd vss 50f
cwarm ib_arm vss 50f
cwcr vcr vss 30f

.ends bias
