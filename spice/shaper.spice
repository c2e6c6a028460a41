.subckt shaper csa_out csa_ls vgf vcr shaper_out ib vdd vss

* bias lines
xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
* the gate line is filtered to about 100 kHz, so that bias noise stays below the shaper band
xrbf ib bp vss sky130_fd_pr__res_high_po w=0.35 l=300
xcbf vdd bp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=10 nf=5 as=8.7 ad=5.8 ps=62.3 pd=41.2
xpn nb bp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
* half the old density, so the sinks keep about 0.13 V of vdsat
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrnf nb bn vss sky130_fd_pr__res_high_po w=0.35 l=300
xcnf vss bn vss vss sky130_fd_pr__nfet_01v8 w=50 l=10 nf=5 as=8.7 ad=5.8 ps=62.3 pd=41.2

* pole and output levels, 0.75 and about 0.62 of vdd
* vvg puts shaper_out's rest near 0.45 V at 1.62 V, which the arming pair on avg needs at the peak
* of 100 fC when hot
xrd1 vdd vhi vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd2 vhi vvg vss sky130_fd_pr__res_high_po w=0.35 l=51.7
xrd3 vvg vss vss sky130_fd_pr__res_high_po w=0.35 l=248.3
xchi vss vhi vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=10 nf=4 as=5.8 ad=5.8 ps=43.16 pd=43.16
xcvg vss vvg vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=10 nf=8 as=11.6 ad=11.6 ps=86.32 pd=86.32

* pole-zero: cpz is eight units, twice cf, and mpz two copies of mf
xcpz1 vg csa_out sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xcpz2 vg csa_out sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xcpz3 vg csa_out sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xcpz4 vg csa_out sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xcpz5 vg csa_out sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xcpz6 vg csa_out sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xcpz7 vg csa_out sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xcpz8 vg csa_out sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xmpz1 vg vgf csa_ls csa_ls sky130_fd_pr__pfet_01v8_lvt w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpz2 vg vgf csa_ls csa_ls sky130_fd_pr__pfet_01v8_lvt w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cr stage
* cpz over c1 is 1.35 times the ratio of the single-unit stage, so that the later stages' noise
* share falls. xa0s's headroom at ss, 1.62 V, -20 C sets that swing (cr_out reaches 0.3 V at 100 fC).
xc1a vg cr_out sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xc1b vg cr_out sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xr1 vg cr_out vss sky130_fd_pr__res_high_po w=0.35 l=54.72

* cr amplifier, lvt pair at vcr
xpt0 t0 bp vdd vdd sky130_fd_pr__pfet_01v8 w=168 l=2 nf=12 as=24.36 ad=24.36 ps=176.06 pd=176.06
xa0m n0d g0 t0 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 as=11.6 ad=11.6 ps=86.32 pd=86.32
xa0p n0o vcr t0 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 as=11.6 ad=11.6 ps=86.32 pd=86.32
* long lvt mirror of low gm against the pair, to keep its noise down
xa0d n0d n0d s0d vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xa0o n0o n0d s0o vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xr0d s0d vss vss sky130_fd_pr__res_high_po w=0.35 l=2
xr0o s0o vss vss sky130_fd_pr__res_high_po w=0.35 l=2
xps0 cr_out bp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=2 nf=12 as=17.4 ad=17.4 ps=126.9 pd=126.9
* thick-oxide second stage, whose high threshold matches the mirror's gate level at a low vdsat,
* so cr_out can fall to about 0.2 V
xa0s cr_out n0o vss vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=2 as=4.35 ad=4.35 ps=32.32 pd=32.32
xa0c n0o nc0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xa0z nc0 cr_out vss sky130_fd_pr__res_high_po w=0.35 l=7

* coupling to the pole level through a triode bias chain
* the chain is long because every pulse leaves x0 off rest by its area over the chain's time
* constant, which the output stage multiplies by 2.6 (a positive hit then rebounds and fires)
xcc x0 cr_out sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xrr1 vhi vgb x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrr2 x1 vgb x2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrr3 x2 vgb x3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrr4 x3 vgb x0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* power-up assist: xsu holds x0 at vhi until por, lifted to vdd by xsuc during the ramp and then
* drained by a weak sink, falls through the inverter's threshold some 30 to 45 us after the ramp
xsu vhi poron x0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsip poron por vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsin poron por vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsuc vdd por sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xsk1 por bn sk1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsk2 sk1 bn sk2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsk3 sk2 bn sk3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsk4 sk3 bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58

* chain gate bias; the sink bottoms the replica, so vgb sits near vss
xrrr vhi vgb vgb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrrs vgb bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58

* first follower, its tail and sink sized for the steep edge at x0 at ff_1v98_m20C
xt1 t1 bn vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 as=3.48 ad=3.48 ps=27.48 pd=27.48
xb1p n1o x0 t1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xb1m n1d g1 t1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xb1d n1d n1d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 as=2.9 ad=2.9 ps=23.16 pd=23.16
xb1o n1o n1d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 as=2.9 ad=2.9 ps=23.16 pd=23.16
xb1s y n1o vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 as=8.7 ad=8.7 ps=67.74 pd=67.74
xb1k y bn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 as=5.8 ad=5.8 ps=46.32 pd=46.32
xb1c n1o nc1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb1z nc1 y vss sky130_fd_pr__res_high_po w=0.35 l=2

* first pole, on a native capacitor that stays in inversion over the whole swing
xra y p1 vss sky130_fd_pr__res_high_po w=0.35 l=11.90
xcp1 vss p1 vss vss sky130_fd_pr__nfet_03v3_nvt w=260 l=0.9 nf=4 as=18.85 ad=18.85 ps=130.58 pd=130.58

* second follower
xt2 t2 bn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xb2p n2o p1 t2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xb2m n2d g2 t2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xb2d n2d n2d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 as=2.9 ad=2.9 ps=23.16 pd=23.16
xb2o n2o n2d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 as=2.9 ad=2.9 ps=23.16 pd=23.16
xb2s z n2o vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 as=8.7 ad=8.7 ps=67.74 pd=67.74
xb2k z bn vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 as=3.48 ad=3.48 ps=27.48 pd=27.48
xb2c n2o nc2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb2z nc2 z vss sky130_fd_pr__res_high_po w=0.35 l=2

* second pole, native as the first
xrb z p2 vss sky130_fd_pr__res_high_po w=0.35 l=11.90
xcp2 vss p2 vss vss sky130_fd_pr__nfet_03v3_nvt w=260 l=0.9 nf=4 as=18.85 ad=18.85 ps=130.58 pd=130.58

* third follower, driving rin into the output stage's virtual ground
* its pair runs at 1.5 times the second follower's current because its noise sees the gain rf/rin
xt3 t3 bn vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 as=3.48 ad=3.48 ps=27.48 pd=27.48
xb3p n3o p2 t3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 as=2.9 ad=2.9 ps=23.16 pd=23.16
xb3m n3d g3 t3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 as=2.9 ad=2.9 ps=23.16 pd=23.16
xb3d n3d n3d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 as=2.9 ad=2.9 ps=23.16 pd=23.16
xb3o n3o n3d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 as=2.9 ad=2.9 ps=23.16 pd=23.16
xb3s p3 n3o vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 as=8.7 ad=8.7 ps=67.74 pd=67.74
xb3k p3 bn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xb3c n3o nc3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xb3z nc3 p3 vss sky130_fd_pr__res_high_po w=0.35 l=2

* third pole, rf of four units with c3
xrin p3 fo vss sky130_fd_pr__res_high_po w=0.69 l=5.880
xrf1 fo f1 vss sky130_fd_pr__res_high_po w=0.69 l=3.581
xrf2 f1 f2 vss sky130_fd_pr__res_high_po w=0.69 l=3.581
xrf3 f2 f3 vss sky130_fd_pr__res_high_po w=0.69 l=3.581
xrf4 f3 shaper_out vss sky130_fd_pr__res_high_po w=0.69 l=3.581
xc3 fo shaper_out sky130_fd_pr__cap_mim_m3_1 w=23.77 l=23.77

* output stage, inverting, baseline set by vvg
xto to bn vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=4 as=6.96 ad=6.96 ps=54.96 pd=54.96
xaop nao vvg to vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 as=5.8 ad=5.8 ps=43.16 pd=43.16
xaom nad go to vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 as=5.8 ad=5.8 ps=43.16 pd=43.16
xaod nad nad vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xaoo nao nad vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
* xaos runs at the mirror's length and within a factor of 2.5 of its current density, so nao rests
* about a mirror's vsg below vdd. a wide short xaos needed only 0.25 V at ff, 85 C and left xaoo
* in triode.
xaos shaper_out nao vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=3 as=4.35 ad=4.35 ps=33.48 pd=33.48
xaok shaper_out bn vss vss sky130_fd_pr__nfet_01v8 w=104 l=2 nf=8 as=15.08 ad=15.08 ps=111.24 pd=111.24
xaoc nao nco sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* zero resistor sized for the lower gm of xaos
xaoz nco shaper_out vss sky130_fd_pr__res_high_po w=0.35 l=5

* gate stoppers, where the stability bench breaks each loop
xsg0 vg g0 vss sky130_fd_pr__res_high_po w=1.41 l=0.5
xsg1 y g1 vss sky130_fd_pr__res_high_po w=1.41 l=0.5
xsg2 z g2 vss sky130_fd_pr__res_high_po w=1.41 l=0.5
xsg3 p3 g3 vss sky130_fd_pr__res_high_po w=1.41 l=0.5
xsgo fo go vss sky130_fd_pr__res_high_po w=1.41 l=0.5

* estimated wire loads
cwvg vg vss 20f
cwcr cr_out vss 20f
cwx0 x0 vss 10f
cwy y vss 10f
cwz z vss 10f
cwp3 p3 vss 10f
cwfo fo vss 10f
cwout shaper_out vss 50f

.ends shaper
