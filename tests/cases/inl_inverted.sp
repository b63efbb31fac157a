inl of a known set: a falling output with the middle point 6 below its line
* expect: inl_pct 4.2553 0.01
v1 1 0 1
r1 1 0 1k
.control
op
compose q values 0 10 20 30 40 50 60
compose a values 0 (-20) (-40) (-66) (-80) (-100) (-120)
.include ../../benches/inl.control
echo "inl_pct = $&inl_pct"
.endc
.end
