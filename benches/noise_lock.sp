* kaytap noise bench, lock pass: the phase-setting path in one band with the bench's lock loop
* kaytap.noisebench runs this deck band by band, as the pi testbench does, until the loop holds
* half a period inside its clamp. The pass that holds gives vctl and every noisy node's slope
* at its crossing over the last periods.
.include noise_point.sp
.include drivers.sp

* The reference starts from mid-supply with a quarter-period first phase, so the operating
* point has the line at its trip points and no coupling capacitor takes a net charge from the
* first half cycle (as in the taps testbench).
vref ref_source 0 pwl(0 {vdd/2} 20p {vdd} {per/4-20p} {vdd} {per/4+20p} 0 {3*per/4-20p} 0 {3*per/4+20p} {vdd} {5*per/4-20p} {vdd}) r={per/4-20p}

.include noise_path.sp

* the nodes that the bench reads
.save @SAVES@

.control
set num_threads=1
option method=trap
option klu
let tstop = periods*per
let tstep = per/80
tran $&tstep $&tstop 0 20p
set wr_singlescale
set wr_vecnames
@WRITE@
echo period_s = $&per
.endc
