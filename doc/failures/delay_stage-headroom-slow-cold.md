# delay_stage: no headroom at slow, cold and low supply

A DC-coupled stage (pfet diode loads W=8, pair W=6, tail W=12 L=0.5) was probed with its inputs tied to its outputs. At ss, -40 C and 1.71 V the tail's Vds minus Vdsat was already negative above about 12 uA a stage, against about 100 uA needed. The load's Vsg and the pair's Vgs together nearly fill the supply there, because both thresholds of the 0.15 um devices are high in that corner.

The fix is the fallback of the plan: every pair's gates are AC coupled through 84 fF of MIM and biased at about 0.64 vdd from a res_high_po divider in the stage. The tap common mode no longer sets the pair's source, so the tail keeps about 0.3 V.
