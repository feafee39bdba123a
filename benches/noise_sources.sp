* kaytap noise bench, sources: .noise of the phase-setting path at its crossing bias
* The reference is held at mid-supply and vctl at the lock pass's value. Every line stage,
* interpolator, buffer pair and converter input is AC coupled or balanced, so at this operating
* point each sits at the balance where its edges cross. kaytap.noisebench adds, for each noisy
* node, a noise analysis over a wide band for its thermal total and one over 10 kHz to 1 MHz
* for its flicker part, each printing every device's part to a file of its own. With the
* kicks it also adds their input sources and the narrow-band analyses of their densities.
.include noise_point.sp
.include drivers.sp

vref ref_source 0 dc {vdd/2} ac 1

.include noise_path.sp
@INPUTS@

.control
set num_threads=1
* Sparse: KLU breaks .noise
option method=trap
@ANALYSES@
.endc
