settling of a known ramp: 0.5 V above the reference at 0, on it at 2 ms, so 15 mV off at 1.94 ms
* expect: settle_ms 1.94 0.002
vref reference 0 0.6
vsignal signal 0 pwl(0 1.1 2m 0.6 5m 0.6)
rload signal 0 1k
.control
tran 1u 5m 0 1u
let settle_signal = v(signal)
let settle_reference = v(reference)
let settle_until = 4m
.include ../../benches/settle.control
echo "settle_ms = $&settle_ms"
.endc
.end
