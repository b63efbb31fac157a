inl of a known set: the second point 2 high and the fifth 5 low
* expect: inl_pct 3.5833 0.01
v1 1 0 1
r1 1 0 1k
.control
op
compose q values 0 10 20 30 40 50 60
compose a values 0 22 40 60 75 100 120
.include ../../benches/inl.control
echo "inl_pct = $&inl_pct"
.endc
.end
