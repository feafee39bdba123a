# Noise budget

The random_jitter row asks for the jitter that the IP adds at a sampling output, 10 kHz to 311 MHz, at the worst corner, as an estimate from device noise and slopes. ngspice has no periodic noise analysis and its devices are silent in transient, so no run of this project shows jitter, and none of its noiseless runs is read as jitter.

## What is built

`kaytap/noise.py` holds the budget's arithmetic, and `tests/test_noise.py` checks it against known answers. No bench feeds it yet, so the row has no figure (signoff/pending, random_jitter and noise_budget).

- A node's impulse sensitivity g_l(t), in s/C, is read from small charge kicks: a kick of charge q at time t moves the l-th output edge after it by g_l(t) q, against a reference run without kicks (`kick_shifts`, which fails on a lost or added edge, on kicks closer than the edges read for each, and on a zero charge).
- A white current of one-sided density S (A²/Hz) gives each edge an independent error of variance (S/2) Σ_l ∫ g_l(t)² dt over one period (`white_variance`). The test puts a single-pole node (20 fF on 5 kohm, crossing at 2 V/ns) through it and gets sqrt(kT/C)/slope = 0.2275 ps at 300 K, within 0.2 % with 4000 kick phases and within 3 % with 48 placed over the pole's decay, so a lost factor of 2 or a one-sided density read as two-sided fails it.
- A flicker current moves each edge by Γ i, with Γ = Σ_l ∫ g_l(t) dt in s/A (`flicker_sensitivity`), and K of a K/f density is fitted from .noise readings (`flicker_coefficient`).
- The loop is the model's first-order sampled DLL, H(z) = a z⁻¹ / (1 − (1 − a) z⁻¹). An output at line position k takes w = (3 + k)/4 of the four stages' correction, since the three dummy stages before tap 0 follow vctl as well. A source that moves the output's edge by d_o and the PFD's reading by d_L reaches the output as d_o − w H d_L: all-pass before tap 0, high-pass in the line before the output's taps, low-pass beyond them and in the converters. The white edge density is (2/f_ref)(σ_o² − 2 w Re(H) σ_oL + w² |H|² σ_L²), and the flicker one has the same form over f.
- The fraction a comes from a bandwidth (`loop_fraction`, exact for the sampled loop: a = −c + sqrt(c² + 2c) with c = 1 − cos(2π f_bw / f_ref), 0.04924 at 5 MHz). Each source is taken at 2 or 15 MHz, the specification's limits of the loop bandwidth, whichever passes more of it, so the figure does not rest on the model's fitted bandwidth.
- The output's rms jitter is the integral of the densities over 10 kHz to 311 MHz, with each source's thermal and flicker parts apart (`output_jitter`); `phase_noise_dbc` gives L(f) = 10 log10((2π f_ref)² S(f) / 2) for the plot of phase noise by source.

## What is not built

The bench that feeds it: a command bench `noise` over every block, printing noise.jitter_ps and each source's share at tt, ss and ff within 30 CPU minutes a corner. Its plan:

1. A lock pass of the phase-setting path (reference buffer, line with the dcc closed, every tap loaded as in the top level, the four interpolators and buffers into sampling switches) with the bench's own loop on vctl, band by band as the pi testbench finds its 622 MHz point. It gives vctl, the band and each node's slope at its crossing.
2. .noise (Sparse, as KLU breaks it) of the same circuit at the crossing bias, the reference held at mid-supply so that every stage sits at its trip point, once for each noisy node, with the contributions of the node's own devices only (the stage's pair, loads and limiter at its taps, its gate resistors at its gate nodes, and likewise in the interpolator, buffer, reference buffer and converters). A .noise of a cascade at its trip points amplifies every earlier stage by the stages' DC gain, so a node's total noise would count the earlier stages again. ngspice keeps each device's components in the noise plots only when the analysis is given a points-per-summary count: for the kit's MOS devices they are named onoise.m.INSTANCE.msky130_fd_pr__nfet_01v8.id (thermal, with .rd, .rs, .rg and the body resistors) and .1overf (flicker), for res_high_po onoise_r.INSTANCE.rbody_thermal and rbody_1overf.
3. Kicks at one node of each kind (a stage output, a stage's gate node, the interpolator's output and gate node, a buffer node, the reference buffer's drive and a converter node), read at every output and at tap 4, spaced by the memory of the node (about two periods for the outputs, five for the 3.2 ns gate nodes).
4. The tails' and the shared bias's noise moves a stage's delay rather than its crossing voltage, so it needs kicks of its own, at a stage's tail node and at vbn. Any source still left out (the PFD and pump, the dcc's trims, the supply) is named in the bench's output with the reason.
