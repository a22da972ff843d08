wrdata cases for the measurement tests
va a 0 sin(0 1 1g)
vb b 0 pwl(0 0 1n 2)
ra a 0 1k
rb b 0 1k
.control
tran 0.1n 1n
set wr_vecnames
wrdata wrdata_two_scales.txt v(a) v(b)
set wr_singlescale
wrdata wrdata_sine.txt v(a) v(b)
unset wr_vecnames
wrdata wrdata_no_header.txt v(a) v(b)
.endc
.end
