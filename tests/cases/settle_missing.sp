settling with no reference given
* expect: error
vsignal signal 0 pwl(0 1.1 2m 0.6 5m 0.6)
rload signal 0 1k
.control
tran 1u 5m 0 1u
let settle_signal = v(signal)
let settle_until = 4m
.include ../../benches/settle.control
echo "settle_ms = $&settle_ms"
.endc
.end
