# charge pump: short standard PMOS pairs moved the null and the standby current

The amplifiers' PMOS pairs were pfet_01v8_lvt, which the kit's device list for the circuits does not include. At ss, 1.71 V and -40 C the standard pfet at L = 0.5 um needs about 1.1 V of Vsg, which leaves no headroom at V_LO, but at L = 0.15 um it needs about 0.8 V (5 uA in W = 64 um), so the first replacement drew both pairs at the shortest length: W = 64 um in the matching OTA and W = 480 um in the follower, on the same mirrors. The currents held (0.33 % mismatch at ss -40 C), but the null design deck (schematic, run pump4-design, variant A) gave 2.57 ps at tt and 3.46 ps at ff, which misses the 3 ps row, against 1.50 and 1.77 ps for the pump with low-threshold pairs. The short pair's channel-length modulation gave the follower an offset: its diode side (fdb, about 0.55 V) sat far below its output side (dum, at vctl), and the idle dummy node settled about 4 mV further below vctl (operating point at 0.8 V). ps and ns carry that offset into vctl on every switch-over.

Narrowing the follower's NMOS mirror from W = 60 to 15 um lifts fdb towards dum and gave back the offset at 0.82 V at all four corners and a null of 1.39 ps at tt and 1.91 ps at ff (variant B). That pump drew about 3.3 nA more in hold at 105 C (operating point of pump and bias core, typical resistors), which was the junction leakage of the wide pair's drains and sources to its well. Putting each pair's well on its source removed the leakage but let the floating well pull the held dummy node down to 0.17 V over a long standby (variant E). Raising the follower's NMOS tail to W = 160 um (variant D) brought the static offset at the top of the window at ss -40 C back to the earlier pump's, but raised the bench mismatch to 1.0 % at ss.

Fix: the follower's pair is W = 240 um, L = 0.15 um, and both pairs are drawn as fingers with shared drains and sources, so their junctions are no larger than those of the low-threshold pairs. The standby current in hold is then slightly below the earlier pump's at tt, ss and ff, and the null, mismatch and return from hold stay within about 0.4 ps, 0.1 % and a few percent of the earlier pump's (variant F).

At the ff_rc_high crossing the short pairs raised the null from 3.87 to 5.03 ps (run cross-pump-ff_rc_high, schematic), so pfd_null_skew misses there by 2.03 ps. The on-edge and off-edge parts did not move (-0.21 and 0.78 ps), and the pump's own part rose from 4.86 to 6.02 ps, 0.59 fC a cycle at 83 uA. At the other five crossings the null moved by -0.44 to +0.10 ps. The pump's own part at ff_rc_high has not been split into injection, feedthrough and inner-node charge, so no fix is chosen yet.
