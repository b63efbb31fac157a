enc without a noise analysis
* expect: error
.temp 27
vin b 0 dc 0 ac 1
r1 b a 1meg
c1 a 0 1p
.control
set gain_mv_fc = 10
op
.include ../../benches/enc.control
echo "enc_e = $&enc_e"
.endc
.end
