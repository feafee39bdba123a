# PFD unequal output loads

The PFD's four outputs drove the pump's switch gates directly, up and upb a W=16 pfet pair and dn and dnb a W=4 nfet pair. The up side therefore steered its current 22 ps later after ref_c than the down side after fb_c, the reset turned it off 8.6 ps later, and the pump gave zero net charge only with fb_c 14.7 ps after ref_c at tt. The lock sampler adds to it, because it hangs one more input stage on ref_c than on fb_c and a slower edge fires the PFD later. The DC current match of 0.2% did not show any of this.

The pump now has four equal clocked-inverter drivers, and every switch gate carries one W=16 pfet and one W=4 nfet gate (the missing one as a dummy on the dummy node), so the PFD sees four equal loads. The PFD puts copies of the arming clock's input stage and of the sampler's extra stage on fb_c. See the pump note for the split and the figures after the change.
