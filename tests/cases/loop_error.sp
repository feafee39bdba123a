* deliberate test case: an instance of an undefined subcircuit, so ngspice must report an error
.include ref.pwl.sp

vsupply vdd 0 {vdd}
xmissing ref_source vdd no_such_cell

.control
set num_threads=1
tran $&loop_tstep $&loop_tstop
.endc
.end
