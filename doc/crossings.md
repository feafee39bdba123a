# Crossings

The specification's corners pair slow transistors with hot and low supply, and fast transistors with cold and high supply, and they move the resistors and capacitors with the transistors. The crossings below take the combinations that those corners leave out: slow transistors cold, fast transistors hot at the low supply, and the passives against the transistors. They are defined in `benches/crossings/crossings.toml`, which includes the project's configuration and adds six corners, so any bench runs at them with

    signoff sim benches/crossings/crossings.toml BENCH --corner NAME -j 1

The crossings are not in CI. Every figure here is from the schematic.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_low_hot | ff | 1.71 V | 105 C | low |
| tt_rc_high | tt | 1.8 V | 27 C | high |
| tt_rc_low | tt | 1.8 V | 27 C | low |
| ss_rc_low | ss | 1.71 V | 105 C | low |
| ff_rc_high | ff | 1.89 V | -40 C | high |

## PFD, pump and lock sampler

Benches `pump` and `sampler`. The rows are pfd_reset (250 ps), pump_match (2%), pfd_null_skew (3 ps) and lock_window (25 ps or more). The pump columns are from the present pump, which stops its currents by cuts in hold and keeps its biases (doc/pump.md), run as `signoff sim benches/crossings/crossings.toml pump --corner NAME -j 1 --out /work/runs/pump3-pump-NAME`. The next column is the null of the pump before the hold cuts, with nfet pull-ups on its up drivers and low-Vt input pairs in its amplifiers, then the null and up current of the pump before that change, and t_w from the sampler, which did not change.

| Crossing | reset_ps | pump_mismatch_pct | null_skew_ps | null_skew_ps before the hold cuts | null_skew_ps with the first drivers | pump up current at V_LO with the first drivers (uA) | t_w_ps |
|---|---|---|---|---|---|---|---|
| ss_cold | 162.7 | 0.36 | -1.17 | -1.86 | -18.8 (missed) | 92.1 | 110.0 |
| ff_low_hot | 111.4 | 0.27 | 1.32 | 1.64 | 2.73 | 209.1 | 78.5 |
| tt_rc_high | 119.5 | 0.45 | 2.00 | 1.74 | 1.01 | 122.9 | 84.0 |
| tt_rc_low | 119.5 | 0.11 | 0.85 | 0.43 | 0.66 | 207.8 | 84.0 |
| ss_rc_low | 145.3 | 0.29 | -0.71 | -0.49 | 0.26 | 230.5 | 112.0 |
| ff_rc_high | 95.6 | 0.46 | 3.87 (missed) | 4.27 (missed) | 2.58 | 83.5 | 65.6 |

With the first drivers, at ss_cold the pump's current fell to 92 uA and its up switches turned off through a slow pfet pull-up, so the pump itself gave 18.8 ps of offset. The new drivers fixed that, but they leave 3.87 ps at ff_rc_high (4.27 ps before the hold cuts), where the pump runs at its lowest current (83 uA), so the row pfd_null_skew misses at that crossing. All of it is the pump's own part (4.86 ps, against an off-edge part of 0.78 ps), and it has not been split further. The pump current follows the bias core's resistor corner, from 83 to 230 uA over the crossings against about 156 uA at the three corners, and the loop bandwidth follows it.

## Output buffer

Bench `buffer`, driven alone from an interpolator-like source of 367 mV pp.

| Crossing | delay (ps) | delay change for 24% less swing (ps) | duty error (%) |
|---|---|---|---|
| ss_cold | 640.0 | 2.25 | -1.64 |
| ff_low_hot | 396.0 | 6.73 | 1.19 |
| tt_rc_high | 509.3 | 3.99 | -1.48 |
| tt_rc_low | 403.2 | 4.80 | 1.31 |
| ss_rc_low | 456.2 | 7.60 | 3.44 |
| ff_rc_high | 515.3 | 1.00 | -4.88 |

The buffer's duty error reaches -4.9% at ff_rc_high and 3.4% at ss_rc_low, against -0.7 to 1.5% at the three corners. The specification sets no limit on the sampling clocks' duty, so it is recorded here and not listed.

## Line

`signoff sim signoff/kaytap.toml line --corner ss --at temp=-40` (ss, 1.71 V, -40 C) on the line with the 2 Iu replica floor, from doc/line.md:

| Figure | ss at -40 C | ss (105 C) |
|---|---|---|
| ref_min / ref_max (MHz) | 199.4 / 891.4 | 193.9 / 862.0 |
| band_overlap (%) | 23.6 | 17.7 |
| band and vctl at 804 ps | 0, 0.810 V | 0, 0.781 V |
| tap_swing spread (%) | 10.66 (missed) | 2.46 |
| stage_delay spread (ps) | 4.31 (missed) | 1.69 |

With half of the second dummy's 25 fF removed and the line testbench stepping at most 10 ps (run line-half-ssm40, same command), tap_swing reads 8.20% and stage_delay 4.17 ps there, both still missed. Slow-cold puts the 622 MHz point in band 0 at 0.80 mA of line current, and the dummy stages' loads (a triode nfet in series with MIM) are heaviest when cold, so tap 0 swings 15% below tap 3 there.

## Held filter

Bench `hold`, which runs at 105 C whatever the crossing's temperature, because the row is taken there. Each figure is the droop of vctl over 1 ms of standby from 0.8 V (`signoff sim benches/crossings/crossings.toml hold --corner NAME -j 1`, about 5 s of CPU each).

| Crossing | droop_mv | leak_na |
|---|---|---|
| ss_cold (run at 105 C) | 2.96 | -0.0147 |
| ff_low_hot | 3.71 | -0.0147 |
| tt_rc_high | 2.93 | -0.0146 |
| tt_rc_low | 3.66 | -0.0146 |
| ss_rc_low | 3.70 | -0.0147 |
| ff_rc_high (run at 105 C) | 2.90 | -0.0144 |

Every crossing holds the row (125 mV) by a wide margin. The droop moves with the resistor corner rather than the transistors', by less than 1 mV.

## Not run yet

The dcc, pi and loop benches have not been run at the crossings, nor the line at the other five.
