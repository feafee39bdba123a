* kaytap noise bench, charge kicks: the phase-setting path held at the lock pass's vctl
* kaytap.noisebench writes noise_kick_pulses.sp with a triangular pulse train for each kicked
* node, a shape voltage that a transconductance turns into the kick current. Every run of the
* path has every pulse train in it and sets the transconductances of its own kicks alone, so
* that the pulses' breakpoints, and the steps up to the first kick, are the same in the
* reference run, whose transconductances are all zero, and in each kicked run.
.include noise_point.sp
.include drivers.sp

* the lock pass's reference start, so the operating point has the line at its trip points
vref ref_source 0 pwl(0 {vdd/2} 20p {vdd} {per/4-20p} {vdd} {per/4+20p} 0 {3*per/4-20p} 0 {3*per/4+20p} {vdd} {5*per/4-20p} {vdd}) r={per/4-20p}

.include noise_path.sp
.include noise_kick_pulses.sp

.save @SAVES@

.control
set num_threads=1
option method=trap
option klu
set wr_singlescale
set wr_vecnames
let tstop = periods*per
@RUNS@
echo @MARK@ end
.endc
