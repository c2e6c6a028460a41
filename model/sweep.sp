charge sweep of the baofe channel model
.control
pre_osdi @osdi@
.endc
.include @card@
.param amp=0
n1 in shaper_out baofe
* a 1 ns triangle of current, whose charge is amp times 0.5 ns
iin in 0 pwl(0 0 100n 0 100.5n {amp} 101n 0)

.control
set num_threads=1
tran 0.1n 100n 0 0.1n
meas tran rest avg v(shaper_out) from=50n to=100n
echo "rest $&rest"

foreach q @charges@
  let a = $q * 1e-15 / 0.5e-9
  alterparam amp = $&a
  reset
  tran 0.1n 1u 0 0.1n
  meas tran top max v(shaper_out) from=100n to=1u
  echo "peak $q $&top"
end
.endc
.end
