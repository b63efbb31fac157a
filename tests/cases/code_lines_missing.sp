code lines with the complement lines missing
* expect: error
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
rload bit0 0 1k
.control
set code = 6
set code_high = 1.8
.include ../../benches/code_lines.control
op
.endc
.end
