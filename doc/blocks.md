# Block ports and signal levels

Each analog block is one subcircuit in `spice/NAME.sp`. The ports below are the interface that the top level (`spice/kaytap.sp`) and the benches rely on, in this order. Every block takes `vdd` and `vss` first.

## Conventions

| Item | Rule |
|---|---|
| Supply | `vdd` 1.71 to 1.89 V, `vss` 0 V. Benches feed `vdd` from `{vdd}`. |
| Bias | `pb` is the gate of the bias core's PMOS mirror. A `pfet_01v8` of W = 2 um, L = 1 um with its source on `vdd` and its gate on `pb` gives the unit current Iu, 10 uA at tt. Blocks make their own currents from `pb` with such devices (wider W for more current, same L). |
| Logic levels | CMOS, 0 and `vdd`. Active high unless the name ends in `b`. |
| Line taps | Differential pairs `tapKp`, `tapKn` (K = 0..4), common mode about 0.45 to 0.95 V over corners and vctl, differential swing of about 0.3 to 0.75 V pp at the 622 MHz point (line bench). The `p` side rises on the rising edge of tap K. The stages, converters and interpolators couple a tap in through MIM, so its common mode does not set their bias. |
| vctl | Higher vctl gives more tail current and less delay. `preset` pulls vctl to the minimum-delay end. |
| Band | `band1 band0`, 0 is the fastest band. |
| Standby | `line_en` low turns off the line and its gate-bias divider, replica OTA, converters, samplers, interpolators, buffers, the vctl monitor and the buffer trim divider. `clock_stop` and `standby` both high stop the divider's clock. |

## Ports

| Block | Ports |
|---|---|
| bias_core | vdd vss pb |
| ref_buffer | vdd vss pb ref line_en standby clock_stop trim outp outn refd run |
| dcc | vdd vss pb line_en hold tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n trimp trimn |
| delay_stage | vdd vss inp inn outp outn vbn biasp biasn |
| load_bank | vdd vss outp outn seg1 seg2 seg3 |
| delay_line | vdd vss inp inn vbn band1 band0 tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n line_en trimp trimn |
| replica_bias | vdd vss pb vctl line_en vbn |
| converter | vdd vss pb line_en inp inn out |
| pfd | vdd vss ref_c fb_c pfd_en up upb dn dnb |
| charge_pump | vdd vss pb up upb dn dnb hold pump1 pump0 vctl |
| loop_filter | vdd vss vctl preset |
| vctl_monitor | vdd vss pb vctl search enable vctl_high vctl_low |
| lock_sampler | vdd vss ref_c fb_c tap2_c outside_clear early outside harmonic |
| divider | vdd vss clk run clk_div |
| interpolator | vdd vss pb line_en earlyp earlyn latep laten code3 code2 code1 code0 outp outn |
| output_buffer | vdd vss pb line_en inp inn out |
| kaytap | vdd vss ref band1 band0 pump1 pump0 preset hold pfd_en line_en outside_clear search standby clock_stop pi0_c3 pi0_c2 pi0_c1 pi0_c0 pi1_c3 pi1_c2 pi1_c1 pi1_c0 pi2_c3 pi2_c2 pi2_c1 pi2_c0 pi3_c3 pi3_c2 pi3_c1 pi3_c0 clk_sample0 clk_sample1 clk_sample2 clk_sample3 clk_div vctl_high vctl_low early outside harmonic |

## Signal meanings

| Signal | Meaning |
|---|---|
| ref | CMOS reference input, 450 to 800 MHz |
| outp, outn (ref_buffer) | complementary drive of the first of the three dummy stages in front of tap 0 |
| refd | CMOS copy of the reference for the divider, stopped low while run is low |
| standby | the standby pin, as the logic's input sees it |
| clock_stop | the logic's request to stop clk_div, high only in the parked standby of the pin |
| run (ref_buffer, divider) | low while the divider's clock is stopped: clock_stop and standby both high, retimed on the falling edge of ref |
| enable (vctl_monitor) | line_en in the top level; low switches the divider and both comparators off and parks vctl_high and vctl_low low |
| trim (ref_buffer) | duty trim of the reference buffer, tied to half vdd in the top level |
| trimp, trimn | dcc outputs, the gate biases of the last dummy stage in front of tap 0. trimn above trimp shortens tap 0's high time. |
| biasp, biasn (delay_stage) | gate bias of the inp and inn sides, each through 20 kohm. Every stage but the last dummy takes gbias from the line's shared divider. |
| ref_c | CMOS tap 0 from its converter |
| fb_c | CMOS inverted tap 4 from its converter (inputs swapped) |
| tap2_c | CMOS tap 2 from its converter, for the harmonic flop |
| up, upb, dn, dnb | PFD outputs and complements; up raises vctl (less delay) |
| pump1 pump0 | pump current code |
| hold | pump sources off and vctl held; the dcc holds its trim on its capacitor |
| preset | pulls vctl to the minimum-delay end |
| search | high during band search, moves the vctl_monitor's high trip inward by about 38 mV and its low trip by about 88 mV |
| pfd_en | arms the PFD through a flop on the falling edge of ref_c |
