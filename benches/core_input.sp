input capacitance of csa_core at its operating point, with the fold node held by the cascode
.include ../spice/csa_core.spice

vdd vdd 0 {vdd}
vss vss 0 0

* m1 as a diode at 600 uA through a large resistor, so the gate sits at its working level
ibias fold vss 600u
rdc fold in 10meg
* the cascode's source is a low impedance at signal frequencies
cfold fold vss 1u

* the feedback side held at its rest levels
vfb fb vss dc 0.9
vout csa_out vss dc 1.0
vls csa_ls vss dc 0.9
vgf vgf vss dc 0.4

iac vss in dc 0 ac 1

xdut in fb fold csa_out csa_ls vgf vdd vss csa_core

.control
set num_threads=1
ac lin 1 1meg 1meg
let cin = abs(imag(1/v(in)))/(2*pi*1e6)
let cin_pf = real(cin)*1e12
echo "cin_pf = $&cin_pf"
.endc
.end
