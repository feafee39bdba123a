* pipe-mode session stand-in, an RC of 1 ns driven by a level the test sets
vlevel in 0 dc 1
rrc in out 1k
crc out 0 1p
.control
set wr_singlescale
set wr_vecnames
.endc
.end
