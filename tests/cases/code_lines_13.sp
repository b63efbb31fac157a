code lines for code 13 at 1.8 V, read back with their complements
* expect: code 13 0
* expect: complement 2 0
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbitb0 bitb0 0 0
vbitb1 bitb1 0 0
vbitb2 bitb2 0 0
vbitb3 bitb3 0 0
rload bit0 0 1k
.control
set code = 13
set code_high = 1.8
.include ../../benches/code_lines.control
op
let code = (v(bit0) gt 0.9) + 2 * (v(bit1) gt 0.9) + 4 * (v(bit2) gt 0.9) + 8 * (v(bit3) gt 0.9)
let complement = (v(bitb0) gt 0.9) + 2 * (v(bitb1) gt 0.9) + 4 * (v(bitb2) gt 0.9) + 8 * (v(bitb3) gt 0.9)
echo "code = $&code"
echo "complement = $&complement"
.endc
.end
