corner factors of the shaping passives
* divide each figure by its value at tt_1v80_27C for the peaking budget
vdd vdd 0 {vdd}

* pole and feedback resistors
vr r 0 dc 0.1
xr r 0 0 sky130_fd_pr__res_high_po w=0.35 l=20

* mim unit of cpz and c1, and a large mim
vm m 0 dc 0 ac 1
xm m 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
vm2 m2 0 dc 0 ac 1
xm2 m2 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* native pole capacitor at its rest level
vn n 0 dc 1.2 ac 1
xn 0 n 0 0 sky130_fd_pr__nfet_03v3_nvt w=260 l=0.9 nf=4 as=18.85 ad=18.85 ps=130.58 pd=130.58

.control
set num_threads=1
op
let r_kohm = -0.1/i(vr)/1e3
echo "res_high_po_kohm = $&r_kohm"
ac lin 1 1meg 1meg
let k = 1e15/(2*pi*1e6)
let mim_unit_ff = abs(imag(i(vm)))*k
let mim_large_ff = abs(imag(i(vm2)))*k
let mos_pole_ff = abs(imag(i(vn)))*k
echo "mim_unit_ff = $&mim_unit_ff"
echo "mim_large_ff = $&mim_large_ff"
echo "mos_pole_ff = $&mos_pole_ff"
.endc
.end
