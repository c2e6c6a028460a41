.subckt cfd shaper_out avg arm fire ib vdd vss

* bias mirror
xbias ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xturn_p turn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 as=0.73 ad=0.73 ps=5.58 pd=5.58
xturn_n turn turn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xturn_c turn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xref_p vref ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* gate bias of the input pair, near 1 V at every corner
xref_n vref vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xref_c vref vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* baseline average, 1.3 Mohm and 3.9 pF
* the switch opens while arm is high, so a pulse above the threshold (a 1 pC overload too) never reaches the average
xavg_inv_n arm_b arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xavg_inv_p arm_b arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
* the switch sits behind the first segment, because its channel charge at arm's edge put a
* 0.5 mV step on shaper_out near the top of a 10 fc pulse at ff_1v98_m20c
xavg_r1 shaper_out avg_in vss sky130_fd_pr__res_high_po w=0.35 l=360
xavg_sw avg_in arm_b avg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xavg_r2 avg1 avg2 vss sky130_fd_pr__res_high_po w=0.35 l=360
xavg_r3 avg2 avg3 vss sky130_fd_pr__res_high_po w=0.35 l=360
xavg_r4 avg3 avg vss sky130_fd_pr__res_high_po w=0.35 l=360
xavg_c1 avg vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xavg_c2 avg vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xavg_c3 avg vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xavg_c4 avg vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* delay line, three sections
xdly_r1 shaper_out dly1 vss sky130_fd_pr__res_high_po w=0.35 l=10
xdly_c1 dly1 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdly_r2 dly1 dly2 vss sky130_fd_pr__res_high_po w=0.35 l=10
xdly_c2 dly2 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdly_r3 dly2 dly3 vss sky130_fd_pr__res_high_po w=0.35 l=10
xdly_c3 dly3 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* input coupling
* both comparator inputs are ac coupled and rest at vref through equal time constants, so the nfet pair
* keeps its tail headroom at every baseline and the divider ratio sets f with no dc path to avg
* the gates settle in about 0.3 us, short enough that a 1 pC pulse leaves no differential step 4 us later
xcpl_d dly3 gate_d sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xbias_d gate_d vref vss sky130_fd_pr__res_high_po w=0.35 l=120
xcpl_a shaper_out gate_a sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xatt_a gate_a vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xbias_a gate_a vref vss sky130_fd_pr__res_high_po w=0.35 l=120

* preamp first stage
xin_d out1_d gate_d tail1 vss sky130_fd_pr__nfet_01v8 w=40 l=3 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ 120 um2, pair sigma 0.43 mV
xin_a out1_a gate_a tail1 vss sky130_fd_pr__nfet_01v8 w=40 l=3 as=11.6 ad=11.6 ps=80.58 pd=80.58
xtail1 tail1 turn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xload1_d vdd out1_d vss sky130_fd_pr__res_high_po w=1 l=220
xload1_a vdd out1_a vss sky130_fd_pr__res_high_po w=1 l=220

* preamp second stage
xamp_d out2_d out1_d tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xamp_a out2_a out1_a tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail2 tail2 turn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3 as=0.29 ad=0.29 ps=2.58 pd=2.58
xload2_d vdd out2_d vss sky130_fd_pr__res_high_po w=0.35 l=60
xload2_a vdd out2_a vss sky130_fd_pr__res_high_po w=0.35 l=60

* preamp third stage
xgain_d out3_d out2_d tail4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgain_a out3_a out2_a tail4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail4 tail4 turn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3 as=0.29 ad=0.29 ps=2.58 pd=2.58
xload3_d vdd out3_d vss sky130_fd_pr__res_high_po w=0.35 l=60
xload3_a vdd out3_a vss sky130_fd_pr__res_high_po w=0.35 l=60

* hysteretic stage
xdec_d latch_d out3_d tail3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdec_a latch_a out3_a tail3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail3 tail3 turn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode_d latch_d latch_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdiode_a latch_a latch_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcross_d latch_d latch_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
xcross_a latch_a latch_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58

* differential to single ended
xmir_d decide latch_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmir_a sink latch_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink_d sink sink vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsink_o decide sink vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* output held unfired while arm is low, and until the latch has been seen unfired
* the hold acts after the latch because switching the latch itself at arm kicked about 1 mV back onto
* the coupled inputs and moved the crossing by up to 3 ns
* the latch rests in either state, and arm can rise before the lobe sets it unfired, so fire follows decide
* only once decide has been low while arm is high. ready is cleared by a low arm as a level.
xdec_inv_n decide_b decide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdec_inv_p decide_b decide vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xrdy_set1 ready_b arm rdy_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xrdy_set2 rdy_stack decide_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xrdy_clr ready_b arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xrdy_n ready ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrdy_p ready ready_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
* weak keeper, so that the set and clear paths win
xrdy_keep_n ready_b ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrdy_keep_p ready_b ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xhold_n1 fire_b decide stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhold_n2 stack ready vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhold_p1 fire_b decide vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhold_p2 fire_b ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbuf_n fire fire_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbuf_p fire fire_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* estimated wire loads
cw_sig shaper_out vss 20f
cw_avg avg vss 10f
cw_arm arm vss 10f
cw_fire fire vss 10f
cw_dly dly3 vss 10f
cw_gate_d gate_d vss 5f
cw_gate_a gate_a vss 5f
.ends cfd
