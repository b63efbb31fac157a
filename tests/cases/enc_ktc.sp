enc of a known noise: kT/C of 1 pF through 1 Mohm from 1 kHz up, 64.24 uV rms at 27 C, at 10 mV/fC
* expect: enc_e 40.10 0.3
.temp 27
vin b 0 dc 0 ac 1
r1 b a 1meg
c1 a 0 1p
.options sparse
.control
set gain_mv_fc = 10
noise v(a) vin dec 20 1k 1g
setplot noise2
.include ../../benches/enc.control
echo "enc_e = $&enc_e"
.endc
.end
