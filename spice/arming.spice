.subckt arming shaper_out avg thr fire arm out ib vdd vss

* bias mirror
xbias ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xtail_s tail_s ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xtail_t tail_t ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xtail_l tail_l ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

* signal pair, lvt for headroom at the 0.5 V baseline
xin_s sum_p shaper_out tail_s tail_s sky130_fd_pr__pfet_01v8_lvt w=100 l=2.4 as=29 ad=29 ps=200.58 pd=200.58 $ 240 um2, pair sigma 1 mV
xin_avg sum_n avg tail_s tail_s sky130_fd_pr__pfet_01v8_lvt w=100 l=2.4 as=29 ad=29 ps=200.58 pd=200.58

* threshold pair
* standard pfets sit about 1 V above thr and vss, so their drains stay saturated over the load resistors
xin_thr sum_n thr tail_t tail_t sky130_fd_pr__pfet_01v8 w=70 l=2.5 as=20.3 ad=20.3 ps=140.58 pd=140.58 $ gm near the signal pair's
xin_vss sum_p vss tail_t tail_t sky130_fd_pr__pfet_01v8 w=70 l=2.5 as=20.3 ad=20.3 ps=140.58 pd=140.58

xload_p sum_p vss vss sky130_fd_pr__res_high_po w=1 l=77
xload_n sum_n vss vss sky130_fd_pr__res_high_po w=1 l=77

* hysteretic stage
xdec_p lat_x sum_p tail_l tail_l sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xdec_n lat_y sum_n tail_l tail_l sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xdiode_x lat_x lat_x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode_y lat_y lat_y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcross_x lat_x lat_y vss vss sky130_fd_pr__nfet_01v8 w=1.07 l=0.5 as=0.31 ad=0.31 ps=2.72 pd=2.72
xcross_y lat_y lat_x vss vss sky130_fd_pr__nfet_01v8 w=1.07 l=0.5 as=0.31 ad=0.31 ps=2.72 pd=2.72

* differential to single ended
xmir_x fold lat_x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmir_y decide lat_y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfold_d fold fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xfold_o decide fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* output buffer
xbuf1_n decide_b decide vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbuf1_p decide_b decide vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbuf2_n arm decide_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbuf2_p arm decide_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* out = arm and fire
xnand_n1 out_b arm stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnand_n2 stack fire vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnand_p1 out_b arm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnand_p2 out_b fire vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrive_n out out_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrive_p out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* estimated wire loads
cw_thr thr vss 10f
cw_arm arm vss 10f
cw_out out vss 10f
cw_fire fire vss 10f
.ends arming
