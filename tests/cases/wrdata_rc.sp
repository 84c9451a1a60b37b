RC pulse for the wrdata reader test
V1 a 0 pulse(0 1 0 100p 100p 400p 1n)
R1 a b 1k
C1 b 0 0.1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p 1n 0 100p
wrdata wrdata_rc.txt v(a) v(b) i(v1)
.endc
.end
