* loop bench stand-in, ideal line of fixed delay
* The header sets vdd and line_offset, the line delay less half a reference period.

.include ref.pwl.sp

vsupply vdd 0 {vdd}
rload vdd 0 180

* tap 0 from the reference through a real edge
rref ref_source ref 50
cref ref 0 200f
etap0 tap0p 0 ref 0 1
vmid tap0n 0 {vdd/2}

* ideal line of matched delay
tline tap0p 0 line_out 0 z0=50 td={loop_period/2 + line_offset}
rterm line_out 0 50
etap4 tap4p 0 line_out 0 1
etap4n tap4n 0 tap0n 0 1

.control
set num_threads=1
tran $&loop_tstep $&loop_tstop
let idd = -i(vsupply)
let vctl = 0.5 * v(vdd)
set wr_singlescale
set wr_vecnames
wrdata loop.dat tap0p tap0n tap4p tap4n vdd idd vctl
.endc
.end
