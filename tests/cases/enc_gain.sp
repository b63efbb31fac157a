enc of a known noise at twice the gain: kT/C of 1 pF through 1 Mohm, 64.24 uV rms at 27 C, at 20 mV/fC
* expect: enc_e 20.05 0.15
.temp 27
vin b 0 dc 0 ac 1
r1 b a 1meg
c1 a 0 1p
.options sparse
.control
set gain_mv_fc = 20
noise v(a) vin dec 20 1k 1g
setplot noise2
.include ../../benches/enc.control
echo "enc_e = $&enc_e"
.endc
.end
