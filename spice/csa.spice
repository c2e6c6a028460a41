.subckt csa fold csa_out csa_ls vgf vcr ib vdd vss

* pmos reference, filtered for the load
* every copy of vbp is at L = 2 um, so that the load runs at about 0.14 V of overdrive
xmpb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* a large gate capacitor behind a short resistor keeps the 1 us settling with half the
* resistor's noise voltage in band
xrpf ib vbp vss sky130_fd_pr__res_high_po_0p35 l=75
xcpf1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcpf2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcpf3 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcpf4 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58

* nmos reference, 5 uA over 0.47 V
xmpn nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 nf=1 ad=2.78 as=2.78 pd=20.18 ps=20.18
xmnr nref nref nrs vss sky130_fd_pr__nfet_01v8 w=4.5 l=2 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xrnr nrs vss vss sky130_fd_pr__res_high_po_0p35 l=96.8

* the sink copies the reference 134 times, so its gate is filtered far below the shaper
* band. the gate capacitor must be large against the sink's cgs, or the gate follows the
* source at signal frequencies and the degeneration no longer cuts noise.
xrnf nref vbn vss sky130_fd_pr__res_high_po_0p35 l=80
xmcap vss vbn vss vss sky130_fd_pr__nfet_01v8 w=240 l=10 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06

* fold sink, long channel over 0.47 V of degeneration
xmsk fold vbn nsk vss sky130_fd_pr__nfet_01v8 w=555 l=2 nf=30 ad=80.48 as=83.03 pd=587.4 ps=606.2
xrsk1 nsk vss vss sky130_fd_pr__res_high_po w=2.96 l=25
xrsk2 nsk vss vss sky130_fd_pr__res_high_po w=2.96 l=25
xrsk3 nsk vss vss sky130_fd_pr__res_high_po w=2.96 l=25
xrsk4 nsk vss vss sky130_fd_pr__res_high_po w=2.96 l=25

* cascode bias, a dense lvt diode over a copy of the sink's degeneration. the fold then
* sits a fixed margin above the sink's vdsat at every corner, and the lvt cascode keeps vcn
* low enough for xmpc at ss, 1.62 V, -20 C.
xmpc ncg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmncd ncg ncg ncr vss sky130_fd_pr__nfet_01v8_lvt w=0.56 l=2 nf=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
xrnc ncr vss vss sky130_fd_pr__res_high_po_0p35 l=164.6
xrcf ncg vcn vss sky130_fd_pr__res_high_po_0p35 l=330
xmccf vss vcn vss vss sky130_fd_pr__nfet_01v8 w=60 l=10 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* fold cascode
xmcas csa_out vcn fold vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9

* nmos reference without degeneration, for the follower sink and the load cascode bias
xmpd nbd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd nbd nbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load cascode bias, a denser copy of the load below a resistor, so that the load keeps
* 65 to 75 mV over its vdsat at both crossings and its cascode takes the rest
xrp vdd npr vss sky130_fd_pr__res_high_po_0p35 l=49
xmpcd ncp ncp npr vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmncp ncp nbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the load sits near the edge of saturation, where its drain conductance turns noise on vcp
* into output current, so vcp is filtered to about 200 kHz
xrcpf ncp vcp vss sky130_fd_pr__res_high_po_0p35 l=200
xccpf vdd vcp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58

* pmos load
xmld pl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=108 l=2 nf=8 ad=15.66 as=19.58 pd=111.92 ps=139.9
xmlc csa_out vcp pl vdd sky130_fd_pr__pfet_01v8 w=230 l=0.5 nf=10 ad=33.35 as=40.02 pd=232.9 ps=279.48

* level shift, a native follower that keeps mf, mpz and their wells off csa_out. it runs at
* low density so that csa_out rests 50 to 70 mV lower, which the load and its cascode need
* at ff, 1.62 V, 85 C.
xmls vdd csa_out csa_ls vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16
xmlk csa_ls nbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* copy of vcr that sources the replica current, with the gate-source drops of two lvt
* devices at equal density cancelled, so that vcr itself carries no current. the source
* current is eight times the replica's, so that vgf charges within a few us at power-up.
* the gate of xmra is fed from vcr through about 1 MOhm, because the source noise of the copy
* otherwise reaches vcr through its 224 um2 gate and the cr stage amplifies it.
xrq vcr vcrq vss sky130_fd_pr__res_high_po_0p35 l=1000
xcq vdd vcrq vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.58 pd=20.58
* xmry and xmgp are at L = 18.5 um to keep the replica current near 95 nA with vbp at L = 2 um
xmry rsrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18.5 nf=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmra vss vcrq rsrc rsrc sky130_fd_pr__pfet_01v8_lvt w=28 l=8 nf=2 ad=4.06 as=8.12 pd=30.58 ps=61.16
xmrc rcopy rcopy rsrc rsrc sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feedback gate replica, four times mf, referred to the copy of the rest level
xmgr vgf vgf rcopy rcopy sky130_fd_pr__pfet_01v8_lvt w=20 l=5 nf=1 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmgp ngd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgd ngd ngd vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgs vgf ngd vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cwfold fold vss 20f
cwout csa_out vss 30f
cwls csa_ls vss 20f
cwgf vgf vss 20f

.ends csa
