residual of each point for the linearity plot: a line with one point 7 units high in the middle
* the middle point leaves the slope alone and lifts the offset by 1, so the full scale is 122,
* the middle residual 6 and every other residual -1
* expect: middle_pct 4.918 0.01
* expect: first_pct -0.8197 0.01
* expect: last_pct -0.8197 0.01
* expect: inl_pct 4.918 0.01
v1 1 0 1
r1 1 0 1k
.control
op
compose q values 0 10 20 30 40 50 60
compose a values 1 21 41 68 81 101 121
.include ../../benches/inl.control
.include ../../doc/plots/inl_points.control
let middle_pct = inl_points[3]
let first_pct = inl_points[0]
let last_pct = inl_points[6]
echo "middle_pct = $&middle_pct"
echo "first_pct = $&first_pct"
echo "last_pct = $&last_pct"
echo "inl_pct = $&inl_pct"
.endc
.end
