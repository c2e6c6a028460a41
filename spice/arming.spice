.subckt arming csa_out shaper_out avg thr fire arm out ib vdd vss

* bias mirror
* the first-stage tails run 20 uA each, so that 20 kOhm loads keep the stage's gain with a short time constant
xbias ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xtail_s tail_s ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 as=11.6 ad=11.6 ps=80.58 pd=80.58
xtail_t tail_t ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 as=11.6 ad=11.6 ps=80.58 pd=80.58
xtail_c tail_c ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 as=4.35 ad=4.35 ps=30.58 pd=30.58
xtail_h hyst_src ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.7 l=6 as=0.49 ad=0.49 ps=3.98 pd=3.98
xtail_o armed ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* signal pair, 250 um2 a device for the trip spread
* wide and short, so that the pair stays near weak inversion at 10 uA a side and the swing at 100 fC stays small
xin_s sum_p shaper_out tail_s tail_s sky130_fd_pr__pfet_01v8_lvt w=200 l=1.25 nf=4 as=43.5 ad=29 ps=301.7 pd=201.2
xin_avg sum_n avg tail_s tail_s sky130_fd_pr__pfet_01v8_lvt w=200 l=1.25 nf=4 as=43.5 ad=29 ps=301.7 pd=201.2

* threshold pair, 600 um2 a device for the trip spread, at the signal pair's gm
xin_thr sum_n thr tail_t tail_t sky130_fd_pr__pfet_01v8 w=240 l=2.5 nf=4 as=52.2 ad=34.8 ps=361.7 pd=241.2
xin_vss sum_p vss tail_t tail_t sky130_fd_pr__pfet_01v8 w=240 l=2.5 nf=4 as=52.2 ad=34.8 ps=361.7 pd=241.2

* loads
* the drop of about 0.45 V is what the second stage needs at ff, 1.62 V, 85 C and what xin_avg can take at the
* peak of 100 fC there
xload_p sum_p vss vss sky130_fd_pr__res_high_po w=1 l=60
xload_n sum_n vss vss sky130_fd_pr__res_high_po w=1 l=60

* hysteresis, extra current into sum_n while armed
xhyst_sw sum_n armed_b hyst_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* second stage
* its gates are most of the capacitance on sum_p and sum_n, which sets the pair at 36 um2. Its body is at vdd, so
* that it keeps room over its mirror at ff, 1.62 V, 85 C.
xcmp_p cmp_x sum_p tail_c vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1.2 as=8.7 ad=8.7 ps=60.58 pd=60.58
xcmp_n cmp_y sum_n tail_c vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1.2 as=8.7 ad=8.7 ps=60.58 pd=60.58
xmir_x cmp_x cmp_x vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmir_y cmp_y cmp_x vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 as=1.74 ad=1.74 ps=12.58 pd=12.58

* output stage
* xcs is small because its gate is on cmp_y, and strong enough against xtail_o to trip only once cmp_y has
* fallen below cmp_x, after the pair has balanced
xcs armed cmp_y vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 as=0.23 ad=0.23 ps=2.18 pd=2.18
xinv_n armed_b armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xinv_p armed_b armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* stuck timer
* armed for longer than about 3 us means the average is far off (after power-up, or a baseline step), so arm
* is held low and the discriminator's average tracks again until the comparator drops
xstk_src stk_src ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 as=0.15 ad=0.15 ps=1.58 pd=1.58
xstk_sw stk armed_b stk_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xstk_rst stk armed_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xstk_c stk vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xstk1_n stk_b stk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xstk1_p stk_b stk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xstk2_n stuck stk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xstk2_p stuck stk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* arm = armed and not stuck
xnor_p1 nor_mid armed_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnor_p2 arm stuck nor_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnor_n1 arm armed_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnor_n2 arm stuck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* overload flag
* csa_out within about 0.2 V of vdd means the csa has left its loop, and the shaper then rises in a slow
* hump that crosses the cfd again. the flag holds out low from 0.1 to 0.2 us after csa_out reaches the rail
* until 0.5 to 0.7 us after it leaves, so the first pulse of the hit passes and the hump's crossing does not.
xovl_np ovl_nref ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xovl_nd ovl_nref ovl_nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* rail detector
* xovl_sense is a copy of the diode at the same source and well, so it carries the diode's current once
* csa_out reaches the diode's source, about 0.12 V below vdd at every corner, and under 0.1 nA at rest.
* against a sink of half that current ovl_det rises with csa_out 0.18 to 0.20 V below vdd.
xovl_r vdd ovl_top vss sky130_fd_pr__res_high_po w=0.35 l=100
xovl_d ovl_vb ovl_vb ovl_top vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xovl_ds ovl_vb ovl_nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xovl_sense ovl_det ovl_vb csa_out vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xovl_sink ovl_det ovl_nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 as=0.15 ad=0.15 ps=1.58 pd=1.58
xovl_b_n ovl_b ovl_det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xovl_b_p ovl_b ovl_det vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* flag timer, charged while csa_out is near the rail and discharged at half that current
xovl_up_src ovl_up ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xovl_up_sw ovl_tmr ovl_b ovl_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xovl_dn_sw ovl_tmr ovl_b ovl_dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xovl_dn_src ovl_dn ovl_nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 as=0.15 ad=0.15 ps=1.58 pd=1.58
xovl_c ovl_tmr vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xblk1_n block_b ovl_tmr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xblk1_p block_b ovl_tmr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xblk2_n block block_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xblk2_p block block_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* enable = arm and not block
xarm_inv_n arm_b arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xarm_inv_p arm_b arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xenable_p1 enable_mid arm_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xenable_p2 enable block enable_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xenable_n1 enable arm_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xenable_n2 enable block vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* out = enable and fire
* enable settles long before fire rises, so the gating adds no delay to out's rising edge
xnand_n1 out_b enable stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnand_n2 stack fire vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnand_p1 out_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnand_p2 out_b fire vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrive_n out out_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrive_p out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* estimated wire loads
cw_csa csa_out vss 5f
cw_thr thr vss 10f
cw_arm arm vss 10f
cw_out out vss 10f
cw_fire fire vss 10f
cw_sum_p sum_p vss 10f
cw_sum_n sum_n vss 10f
.ends arming
