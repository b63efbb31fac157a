settling counts the last time outside: settled at 1.94 ms, then 30 mV off from 3 ms to 3.2 ms, and a later step after the limit
* expect: settle_ms 3.2 0.002
vref reference 0 0.6
vsignal signal 0 pwl(0 1.1 2m 0.6 3m 0.6 3.001m 0.63 3.2m 0.63 3.201m 0.6 4.5m 0.6 4.501m 0.7)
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
