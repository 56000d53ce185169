* wrdata layouts for the measurement tests
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
r2 b 0 1k
.control
tran 0.1n 1n 0 0.1n
wrdata wrdata_plain.txt v(a) v(b) i(v1)
set wr_vecnames
wrdata wrdata_plain_names.txt v(a) v(b) i(v1)
set wr_singlescale
wrdata wrdata_single_names.txt v(a) v(b) i(v1)
unset wr_vecnames
wrdata wrdata_single.txt v(a) v(b) i(v1)
.endc
.end
