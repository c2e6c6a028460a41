.subckt csa_core in fb fold csa_out csa_ls vgf vdd vss

* input device, 200 fingers of 10 um
xm1 fold in vdd vdd sky130_fd_pr__pfet_01v8 w=2000 l=0.18 nf=200 ad=290 as=292.9 pd=2058 ps=2078.58

* feedback capacitor, four units with the top plate on the input side
xcf1 fb csa_out sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xcf2 fb csa_out sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xcf3 fb csa_out sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
xcf4 fb csa_out sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66

* feedback mos in its own well at csa_ls, matched to the shaper's mpz
xmf fb vgf csa_ls csa_ls sky130_fd_pr__pfet_01v8_lvt w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends csa_core
