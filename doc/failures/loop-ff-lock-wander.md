# loop bench: ff reads unlocked once the run is cut to 100 cycles

The ff run of 100 cycles, with pfd_en rising after 16, settled within about 45 cycles (vctl within 0.5 mV over the last 30, the error's mean steady at about 32 ps), yet read locked = 0. Its error wandered by 11 to 12.6 ps from cycle to cycle over every 20-cycle window from cycle 70 on, and the lock flag allows 10 ps. A run with pfd_en rising after 8 cycles read 7.6 to 10 ps and locked = 1, so ff sits on the flag's edge. The wander comes from tap 4's small swing at the fb_c converter, the fault the regenerating line stage addresses. The flag was not widened, and a longer ff run was not made because ff is already past its CPU budget.

That run stepped up to 32 ps, the step later found to make the line's duty wander by itself (loop bench, tt reads unlocked). At 10 ps steps the ff loop locked with a phase error of 0.88 ps (design run line-loop-dcc-ff). The 100-cycle case was not run again.
