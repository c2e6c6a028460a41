.subckt csa_core in fb fold csa_out csa_ls vgf vdd vss

* input device, 200 fingers of 10 um
xm1 fold in vdd vdd sky130_fd_pr__pfet_01v8 w=2000 l=0.18 nf=200 ad=290 as=292.9 pd=2058 ps=2078.58

* feedback capacitor, top plate on the input side
xcf fb csa_out sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2

* feedback mos in its own well at csa_ls.
* it is an lvt device because a pfet_01v8 of this size needs more vsg than csa_ls
* has above vss at ss, 1.62 V, -20 C (0.72 V).
xmf fb vgf csa_ls csa_ls sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends csa_core
