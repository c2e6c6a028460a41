.subckt shaper csa_out csa_ls vgf vcr shaper_out ib vdd vss

* bias, 10 uA units from the pin
xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
* the gate line is filtered to about 20 kHz, so that bias noise stays below the shaper band
xrbf ib ibf vss sky130_fd_pr__res_high_po w=0.35 l=200
xcbf vdd ibf vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=20 nf=5 as=17.4 ad=11.6 ps=122.3 pd=81.2
xpt0 t0 ibf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
xps0 cr_out ibf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=12 as=5.8 ad=5.8 ps=40.58 pd=40.58
xpt1 t1 ibf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xps1 a1 ibf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xpt2 t2 ibf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xps2 a2 ibf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xpto to ibf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
xpso shaper_out ibf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=10 as=5.8 ad=5.8 ps=40.58 pd=40.58
xptr vref ibf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
* about 10 nA for the replica of the output stage's feedback device
xptg vgr ibf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42

* pole-zero, two copies of cf and mf, so r1 carries twice the signal current
xcpz1 vg csa_out sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
xcpz2 vg csa_out sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
xmpz1 vg vgf csa_ls csa_ls sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmpz2 vg vgf csa_ls csa_ls sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* cr stage, about 0.35 V at 100 fC after the csa's slow rise, tau 5.5 ns
xc1 vg cr_out sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
xr1 vg cr_out vss sky130_fd_pr__res_high_po w=0.35 l=22.71

* cr amplifier: lvt pair, since vcr is 0.72 V at ss and 1.62 V
xa0m n0d g0 t0 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=5 as=17.4 ad=11.6 ps=182.3 pd=121.16
xa0p n0o vcr t0 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=5 as=17.4 ad=11.6 ps=182.3 pd=121.16
xa0d n0d n0d vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xa0o n0o n0d vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
* second stage at the mirror's density, so no systematic offset
xa0s cr_out n0o vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=2 as=10.44 ad=6.96 ps=73.74 pd=49.16
xa0c n0o nc0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xa0z nc0 cr_out vss sky130_fd_pr__res_high_po w=0.35 l=2.25

* first pole: thick-oxide native capacitors stay inverted down to 0.35 V at every corner
xra cr_out p1 vss sky130_fd_pr__res_high_po w=0.35 l=2.04
xcp1 vss p1 vss vss sky130_fd_pr__nfet_03v3_nvt w=700 l=0.9 nf=70 as=104.4 ad=101.5 ps=741 pd=720.3

* second pole behind a two-stage follower, which drives the pole resistor without losing gain
xa1m n1d g1 t1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
xa1p n1o p1 t1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
xa1d n1d n1d vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xa1o n1o n1d vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xa1s a1 n1o vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xa1c n1o nc1 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xa1z nc1 a1 vss sky130_fd_pr__res_high_po w=0.35 l=2.25
xrb a1 p2 vss sky130_fd_pr__res_high_po w=0.35 l=2.04
xcp2 vss p2 vss vss sky130_fd_pr__nfet_03v3_nvt w=700 l=0.9 nf=70 as=104.4 ad=101.5 ps=741 pd=720.3

* third pole is the output stage's input, behind a second follower
xa2m n2d g2 t2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
xa2p n2o p2 t2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
xa2d n2d n2d vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xa2o n2o n2d vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xa2s a2 n2o vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xa2c n2o nc2 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xa2z nc2 a2 vss sky130_fd_pr__res_high_po w=0.35 l=2.25
xrs a2 fi vss sky130_fd_pr__res_high_po w=0.35 l=0.5

* output stage: gain cin/cf, coupled by cin so that the baseline is vref at every corner
xcin fo fi sky130_fd_pr__cap_mim_m3_1 w=44.4 l=44.4
xcf fo shaper_out sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
* weak-inversion feedback device of about 10 MOhm sets the dc level and a 6 us high pass
xmrf shaper_out vgr fo vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmrr vgr vgr vref vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

xaom n3d go to vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=5 as=17.4 ad=11.6 ps=182.3 pd=121.16
xaop n3o vref to vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=5 as=17.4 ad=11.6 ps=182.3 pd=121.16
xaod n3d n3d vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xaoo n3o n3d vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xaos shaper_out n3o vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=2 as=8.7 ad=5.8 ps=61.74 pd=41.16
xaoc n3o nco sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xaoz nco shaper_out vss sky130_fd_pr__res_high_po w=0.35 l=2.25

* baseline reference, 10 uA into 50 kOhm, filtered to 160 kHz since it sees the stage's noise gain
xrref vref vss vss sky130_fd_pr__res_high_po w=0.35 l=52.9
xcref vdd vref vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=20 nf=5 as=21.75 ad=14.5 ps=152.9 pd=101.2

* gate stoppers, where the stability bench breaks each loop
xsg0 vg g0 vss sky130_fd_pr__res_high_po w=1.41 l=0.5
xsg1 a1 g1 vss sky130_fd_pr__res_high_po w=1.41 l=0.5
xsg2 a2 g2 vss sky130_fd_pr__res_high_po w=1.41 l=0.5
xsgo fo go vss sky130_fd_pr__res_high_po w=1.41 l=0.5

* estimated wire loads
cwvg vg vss 20f
cwcr cr_out vss 20f
cwp1 p1 vss 10f
cwp2 p2 vss 10f
cwfi fi vss 20f
cwfo fo vss 10f
cwout shaper_out vss 50f

.ends shaper
