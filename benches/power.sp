power bench of the baofe channel: idle supply power
.include fixture.spice
.save i(vdd) v(vdd)

.control
set num_threads=1
* idle current from a transient, since a failed operating point would pass silently
tran 1n 1u 0 5n
meas tran idle_a avg i(vdd) from=0.5u to=1u
meas tran supply_v avg v(vdd) from=0.5u to=1u
let power = -idle_a*supply_v*1e3
echo "power_mw = $&power"
.endc
.end
