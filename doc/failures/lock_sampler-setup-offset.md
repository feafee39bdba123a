# lock_sampler: thresholds offset by the flop setup time

With both flop inputs buffered by equal chains, every 50% point sat about 38 ps before ref_c (early_50_ps = -38 at tt), so the window was centred 38 ps away from the lock point. The cause is the setup time of the transmission-gate master. Two extra inverters on ref_c overshot to +31 ps, because the parity of the clock chain only allows whole pairs of stages. The fix is a single slow stage on ref_c (L = 0.28 um) with the ref_c flops taking the falling edge of that inverted clock, which leaves early_50_ps at -10 ps at tt.
