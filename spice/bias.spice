.subckt bias iref vcr ib_csa ib_sh ib_cfd ib_arm vdd vss

* reference diode, L = 2 um so that the outputs track over their drain voltage
xnref iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* one 10 uA sink a block
xncsa ib_csa iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnsh ib_sh iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xncfd ib_cfd iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnarm ib_arm iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* replica of the input transistor at its current density (0.3 uA/um, 10 um fingers)
xnrep vrep iref vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 as=0.70 ad=0.70 ps=5.38 pd=5.38
xprep vrep vrep vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16

* the replica's channel noise would reach the cr stage as series noise, so it is
* filtered well below the shaper band (about 200 kHz)
xrf vrep vcr vss sky130_fd_pr__res_high_po w=0.35 l=220 
xcf vdd vcr vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58

* estimated wire loads, each line runs across the channel
cwcsa ib_csa vss 50f
cwsh ib_sh vss 50f
cwcfd ib_cfd vss 50f
cwarm ib_arm vss 50f
cwcr vcr vss 30f

.ends bias
