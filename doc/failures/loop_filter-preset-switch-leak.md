# Loop filter preset switch leak

The first preset switched the divider at its foot. Outside preset the divider floated, vpre rose to vdd, and the W=20 pfet switch sat at a Vsg of zero with about 1 V across it. At 105 C and vctl = 0.8 V it leaked 32 nA into vctl at tt, 3.1 nA at ss and 255 nA at ff (an operating point of the filter alone at each corner). On 4 pF that is 8 mV/us at tt, so a held vctl reached the rail well within the 1 ms of standby. No bench saw it, because the pump bench holds vctl for 460 ns and ff runs at -40 C.

The divider is now switched at its top, so vpre sits at vss outside preset and the pfet sees a Vsg of about vctl minus vdd. The nfet became a T whose middle node a small pfet holds at vdd, so its inner half sees a Vgs of minus vctl. What is left is junction leakage, -0.015 nA at 105 C on every corner in the hold bench.
