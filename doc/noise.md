# Noise budget

The random_jitter row asks for the jitter that the IP adds at a sampling output, 10 kHz to 311 MHz, at the worst corner, as an estimate from device noise and slopes. ngspice has no periodic noise analysis and its devices are silent in transient, so no run of this project shows jitter, and none of its noiseless runs is read as jitter.

## The arithmetic

`kaytap/noise.py` holds the budget's arithmetic, and `tests/test_noise.py` checks it against known answers.

- A node's impulse sensitivity g_l(t), in s/C, is read from small charge kicks: a kick of charge q at time t moves the l-th output edge after it by g_l(t) q, against a reference run at the same steps without kicks (`reference_shifts`, which fails on a lost or added edge, on kicks closer than the edges read for each, and on a zero charge).
- A white current of one-sided density S (A²/Hz) gives each edge an independent error of variance (S/2) Σ_l ∫ g_l(t)² dt over one period (`white_variance`). The test puts a single-pole node (20 fF on 5 kohm, crossing at 2 V/ns) through it and gets sqrt(kT/C)/slope = 0.2275 ps at 300 K, within 0.2 % with 4000 kick phases and within 3 % with 48 placed over the pole's decay, so a lost factor of 2 or a one-sided density read as two-sided fails it.
- A flicker current moves each edge by Γ i, with Γ = Σ_l ∫ g_l(t) dt in s/A (`flicker_sensitivity`), and K of a K/f density is fitted from .noise readings (`flicker_coefficient`).
- The loop is the model's first-order sampled DLL, H(z) = a z⁻¹ / (1 − (1 − a) z⁻¹). An output at line position k takes w = (3 + k)/4 of the four stages' correction, since the three dummy stages before tap 0 follow vctl as well. A source that moves the output's edge by d_o and the PFD's reading by d_L reaches the output as d_o − w H d_L: all-pass before tap 0, high-pass in the line before the output's taps, low-pass beyond them and in the converters. The white edge density is (2/f_ref)(σ_o² − 2 w Re(H) σ_oL + w² |H|² σ_L²), and the flicker one has the same form over f.
- The fraction a comes from a bandwidth (`loop_fraction`, exact for the sampled loop: a = −c + sqrt(c² + 2c) with c = 1 − cos(2π f_bw / f_ref), 0.04924 at 5 MHz). Each source is taken at 2 or 15 MHz, the specification's limits of the loop bandwidth, whichever passes more of it, so the figure does not rest on the model's fitted bandwidth.
- The output's rms jitter is the integral of the densities over 10 kHz to 311 MHz, with each source's thermal and flicker parts apart (`output_jitter`); `phase_noise_dbc` gives L(f) = 10 log10((2π f_ref)² S(f) / 2) for the plot of phase noise by source.

## The bench

`kaytap/noisebench.py`, the command bench `noise` of signoff/kaytap.toml over every block, runs at tt, ss and ff on the schematic and prints noise.jitter_ps, the worse of the two outputs it reads, with each output's figure, the thermal and flicker parts and each group's share.

1. Lock passes (benches/noise_lock.sp, with the circuit in benches/noise_path.sp): the reference buffer, the line with the dcc closed around tap 0, a converter on every tap, the four interpolators at code 8 and the dummy on tap 4, the four buffers into sampling switches and the top level's wire estimates, as in the taps testbench, with the pi testbench's own loop on vctl. Band by band from band 0, 44 periods each, until one holds the line within 10 ps of half a period inside the loop's clamp. The pass that holds gives vctl and each noisy node's slope at its crossings over the last three periods.
2. Sources (benches/noise_sources.sp, Sparse, as KLU breaks .noise): the same circuit at its crossing bias, the reference at mid-supply and vctl at the pass's value. Every line stage, interpolator, buffer pair and converter input is AC coupled or balanced, so each sits where its edges cross. For each node, one .noise over 1 kHz to 100 GHz gives its thermal total and one over 10 kHz to 1 MHz its flicker part, each keeping only the node's own devices: the stage's pair, loads, limiter and band switches at its taps, its gate resistors at its gate nodes, the dcc at the last dummy stage's gate nodes, and likewise in the interpolator, the buffer's two pairs and mirror amplifier and the converter's first stage. A .noise of a cascade at its trip points carries every earlier stage's noise, raised by the stages' gain, so a node's total would count those stages again. ngspice keeps each device's components only when the analysis has a points-per-summary count: for the kit's MOS devices .id (thermal, with .rd, .rs, .rg and the body resistors) and .1overf, for res_high_po rbody_thermal and rbody_1overf. Each analysis prints to a file of its own, since ngspice's notes on stderr break the printed totals up in the log.
3. The budget: each node's thermal noise voltage over its slope is taken as the white edge error that it adds a cycle, and its flicker density over its slope squared as its flicker edge density. The node table gives how far each moves the output (all of it before the output's taps, half at its later tap, none beyond; half for each of an interpolator's two gate pairs) and the PFD's reading (every stage between tap 0 and tap 4, and each converter).

This reads the stationary noise at the crossing over the slope, not an impulse sensitivity. It counts all of a node's noise bandwidth, while only the noise near the crossing moves an edge, and it counts only the first edge that a node's noise moves. The impulse sensitivities from charge kicks are read by the bench's `--kicks` mode outside CI (Impulse sensitivities, below), because at ss they take about 8000 s of CPU.

Left out, and printed by the bench as left out: the reference buffer, the converters' later inverters and the buffers' CMOS stages, whose operating point in the .noise sits at a rail; the tails' and the shared bias's noise, which moves a stage's delay rather than its crossing voltage; the PFD and pump; the supply.

## Figures

From the schematic, `signoff sim signoff/kaytap.toml noise --corner C -j 1` on the working tree of the commit that brought the bench in (runs noise4-tt, noise4-ss and noise5-ff; the ff run came after the change that lets a device owned by no node give a -nan part). An estimate from device noise and slopes, in ps rms over 10 kHz to 311 MHz:

| Corner | Band, vctl | clk_sample0 | clk_sample1 | Thermal, flicker at the worse | Largest shares | CPU |
|---|---|---|---|---|---|---|
| tt | 1, 0.843 V | 2.02 | 2.25 | 2.03, 0.97 | buffer 28 %, dummy stages 28 %, line stages 24 %, interpolator 16 % | 446 s |
| ss | 0, 0.765 V | 2.37 | 2.58 | 2.41, 0.93 | buffer 36 %, dummy stages 25 %, line stages 18 %, interpolator 16 % | 353 s |
| ff | 1, 0.854 V | 2.24 | 2.57 | 2.25, 1.25 | dummy stages 34 %, line stages 31 %, buffer 14 %, interpolator 11 % | 554 s |

The row asks for 2 ps, so random_jitter is unmet at every corner on this reading (signoff/pending). The split at ss, the worst corner: each line stage and dummy stage adds 0.58 to 0.79 ps of white edge error from 0.88 to 0.96 mV of its own thermal noise at 1.1 to 1.5 V/ns, the interpolator 0.93 ps (0.88 mV at 0.94 V/ns), the buffer's first pair 1.24 ps (2.36 mV at 1.9 V/ns) and its mirror amplifier 0.65 ps, each gate resistor pair about 0.2 ps (run noise4-ss, noise_sources.csv). The output at taps 2 and 3 is the worse because more stages lie before it. The loop removes little of it: the dummy stages before tap 0 are outside its reach, and a stage between tap 0 and the output is only partly corrected there, because the correction moves the dummy stages as well (w = 1.375 at taps 2 and 3), so 37.5 % of a stage's slow error (14 % of its power) is left at the output.

The kicks below show that this reading counts low, not high. It misses the ring with which the line answers a disturbance ahead of tap 0, and that ring makes the dummy stages the largest source.

phase_noise.png in doc/plots shows the ss run by group at clk_sample1, at the loop bandwidth limit that passes more of each source (generated from noise_phase.csv by `make plots NOISE=...`).

## Impulse sensitivities

`python3 -m kaytap.noisebench --kicks` holds the path at the lock pass's vctl, lets it settle and puts small triangular charge kicks into one node of each kind. A second transient at the same time steps without the kicks is the reference, and each kick's sensitivity g_l (s/C) is the shift of the l-th edge after it against that run, at the output and at the PFD's inputs (ref_c and fb_c). A kind's white edge error is (S/2) times the integral of the sum of g_l² over the kick phases, where S is the node's own thermal current density, read by a narrow-band .noise referred to a current source that injects as the kicks do. Where a kick moves many edges, the edges' sequence gives a spectrum G(t, f) = Σ g_l exp(−j2π f l T), and the output density becomes (S/f_ref) ∫ |G_o − w H G_L|² dt, so the loop's high-pass removes what the PFD sees of the slow part (`noise.KickResponse`). With only the first edge this is the white arithmetic above, and tests/test_noise.py checks both reductions and a geometric ring against its closed form. Each kind's ratio of the kick-based to the stationary edge error at one node scales every node of that kind.

Three tries on the schematic, the last two at ss:

1. One kicked run read against neighbouring edges (run noise2-tt) failed as a measurement, because the reference edges scattered by a few ps (failure note noise-kicks-reference-scatter).
2. The same-step reference run (runs kicks-ss and kicks-ss-downstream, 1334 and 588 s of CPU) left 0.02 ps rms at readings that no kick reaches, and the interpolator and buffer kinds read cleanly: 0.98 of the stationary figure for the interpolator, 0.74 for the buffer's first pair, 0.82 for its second pair and 0.91 for its mirror amplifier. With those, clk_sample1 reads 2.41 ps. The kicks into the line rang the held path for 20 periods and more, which slots of one to three periods did not wait out (failure note noise-kicks-line-ring).
3. Slots of 30 periods for the line kinds (runs kicks3-ss and kicks3-ss-fill, ten transients of 538 to 975 s of CPU each, 8060 s in all, each reusing the lock pass, settings and densities of kicks-ss) read every kind. The residual at a reading that no kick reaches was 0.014 ps rms (0.10 ps at most) over 210 edges, the edges moved in proportion to the charge (0.996 for a line stage and 0.997 for a dummy stage at 1 fC against 0.5 fC), and 0.1 to 0.9 % of the peak was left at the end of a slot.

| Kind (node) | Peak g (ps/fC) | Edges moved by more than 5 % of the peak, output and PFD | Kicks against stationary at clk_sample1 |
|---|---|---|---|
| line stage (stage 2) | 10.4 | 8, 5 | 1.44 |
| dummy stage (dummy 2) | 13.8 | 17, 11 | 2.81 |
| gate resistors (stage 2) | 18.1 | 16, 7 | 2.06 |
| interpolator gates | 17.4 | 12, not read | 1.76 |
| converter (window to 520 ps after its crossing) | 12.7 | 0, 1 | 0.89 |

With every kind from kicks, clk_sample1 reads 4.19 ps at ss (clk_sample0 3.93 ps), 4.09 ps thermal and 0.93 ps flicker, against 2.58 ps on the stationary reading. The dummy stages give 67 % of it, the line stages 13 %, the buffer 9 % and the interpolator 6 %. Read on its first edge alone, a dummy stage gives 0.59 ps, close to its stationary 0.67 ps. The difference is the ring: −10.8 ps/fC at the first edge, +4.5 around edges 3 to 5 and −1 around edges 10 to 13. We take it to be the dcc's loop, which reads tap 0's duty while the dummies lie ahead of tap 0, and the loop removes little of it, since it moves tap 0 and tap 4, and so both of the PFD's inputs, nearly alike. The figure is an estimate from device noise and the kicks on the schematic at ss only. Each kind's ratio comes from one node at clk_sample1, the dcc's node takes the ratio of the stage gate node, and the flicker part is still the stationary reading. The runs were driven by short scripts around the `--kicks` functions in the run folders. The mode as committed (eleven phases for the line kinds, settling from period 50 rather than 20, where the held path still moved by 13 ps, and a run at twice the charge for the dummies) has not been run end to end, which would take about 9000 s of CPU at ss.

So random_jitter is out of reach on this line by about a factor of two. Most of the excess comes from the dummy stages and the dcc's answer to them, and the line's second design rebuilds both (the duty servos and the dcc with a chopped sense chain). The bench in CI keeps the stationary reading, and signoff/pending gives both.

