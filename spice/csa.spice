.subckt csa fold csa_out csa_ls vgf vcr ib vdd vss

* pmos reference, filtered for the load
xmpb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* a large gate capacitor behind a short resistor keeps the 1 us settling with half the
* resistor's noise voltage in band
xrpf ib vbp vss sky130_fd_pr__res_high_po_0p35 l=75
xcpf1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcpf2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcpf3 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcpf4 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58

* nmos reference, 5 uA over 0.37 V
xmpn nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=1 nf=1 ad=2.78 as=2.78 pd=20.18 ps=20.18
xmnr nref nref nrs vss sky130_fd_pr__nfet_01v8 w=2.25 l=2 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xrnr nrs vss vss sky130_fd_pr__res_high_po_0p35 l=80.5

* the sink copies the reference 125 times, so its gate is filtered far below the shaper
* band. the gate capacitor must be large against the sink's cgs, or the gate follows the
* source at signal frequencies and the degeneration no longer cuts noise.
xrnf nref vbn vss sky130_fd_pr__res_high_po_0p35 l=80
xmcap vss vbn vss vss sky130_fd_pr__nfet_01v8 w=240 l=10 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06

* fold sink, long channel over 0.37 V of degeneration
xmsk fold vbn nsk vss sky130_fd_pr__nfet_01v8 w=267 l=2 nf=15 ad=41.3 as=41.3 pd=290.6 ps=290.6
xrsk1 nsk vss vss sky130_fd_pr__res_high_po w=2.85 l=21.25
xrsk2 nsk vss vss sky130_fd_pr__res_high_po w=2.85 l=21.25
xrsk3 nsk vss vss sky130_fd_pr__res_high_po w=2.85 l=21.25
xrsk4 nsk vss vss sky130_fd_pr__res_high_po w=2.85 l=21.25

* cascode bias
xmpc ncg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmncd ncg ncg ncr vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnc ncr vss vss sky130_fd_pr__res_high_po_0p35 l=252
xrcf ncg vcn vss sky130_fd_pr__res_high_po_0p35 l=330
xmccf vss vcn vss vss sky130_fd_pr__nfet_01v8 w=60 l=10 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* fold cascode
xmcas csa_out vcn fold vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9

* load cascode bias, load held 0.21 V below vdd
xrp vdd npr vss sky130_fd_pr__res_high_po_0p35 l=97
xmpcd vcp vcp npr vdd sky130_fd_pr__pfet_01v8 w=7.4 l=0.5 nf=1 ad=2.146 as=2.146 pd=15.38 ps=15.38
xmncp vcp vbn ncp vss sky130_fd_pr__nfet_01v8 w=1.1 l=2 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xrncp ncp vss vss sky130_fd_pr__res_high_po_0p35 l=161

* pmos load
xmld pl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9
xmlc csa_out vcp pl vdd sky130_fd_pr__pfet_01v8 w=230 l=0.5 nf=10 ad=33.35 as=40.02 pd=232.9 ps=279.48

* level shift, a native follower that keeps mf, mpz and their wells off csa_out
xmls vdd csa_out csa_ls vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlk csa_ls vbn nls vss sky130_fd_pr__nfet_01v8 w=0.9 l=2 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xrnls nls vss vss sky130_fd_pr__res_high_po_0p35 l=202

* copy of vcr that sources the replica current, with the gate-source drops of two lvt
* devices at equal density cancelled, so that vcr itself carries no current. the source
* current is eight times the replica's, so that vgf charges within a few us at power-up.
* the gate of xmra is fed from vcr through about 1 MOhm, because the source noise of the copy
* otherwise reaches vcr through its 224 um2 gate and the cr stage amplifies it.
xrq vcr vcrq vss sky130_fd_pr__res_high_po_0p35 l=1000
xcq vdd vcrq vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmry rsrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=9 nf=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmra vss vcrq rsrc rsrc sky130_fd_pr__pfet_01v8_lvt w=28 l=8 nf=2 ad=4.06 as=8.12 pd=30.58 ps=61.16
xmrc rcopy rcopy rsrc rsrc sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feedback gate replica, four times mf, referred to the copy of the rest level
xmgr vgf vgf rcopy rcopy sky130_fd_pr__pfet_01v8_lvt w=20 l=5 nf=1 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmgp ngd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgd ngd ngd vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgs vgf ngd vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cwfold fold vss 20f
cwout csa_out vss 30f
cwls csa_ls vss 20f
cwgf vgf vss 20f

.ends csa
