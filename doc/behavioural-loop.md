# Behavioural loop

Before the transistor loop closes we want to know that its polarity, the PFD arming and the loop gain are right. The deck `benches/behavioural/loop.sp` closes the DLL at 622 MHz with behavioural parts only, so a run takes seconds. It sits apart from the product, and nothing in `spice/` or in signoff includes it.

## Design

The reference is a 622 MHz clock with 40 ps edges and 50% duty, and tap 0 is the reference through a buffer. The line has four stages. In each stage a capacitor is charged or discharged by a current set from vctl, clamped at the rails, and a comparator gives the output where the ramp crosses mid-rail. Both edges therefore see the same delay. The current is chosen so that the whole line follows

D(vctl) = 452 ps / sqrt(vctl - 0.414 V),

which gives 455 ps at 1.4 V, 804 ps (T/2) at 0.730 V and 1540 ps at 0.5 V. The slope at lock is K_DL = 1.27 ns/V. Note that K_DL grows as D cubed, so it is only 0.23 ns/V at the minimum-delay end. fb is the inverted tap 4.

The PFD is built from XSPICE flip-flops. up is set on the rising edge of tap 0 and dn on the rising edge of fb, and both are reset 100 ps after both are high, which gives a 116 ps dn pulse in lock. An arming flop, clocked on the falling edge of the reference, samples pfd_en and holds both PFD flops in reset until it is high. For the contrast run a gate bypasses it, and pfd_en then releases the flops directly. Every XSPICE delay is set in the deck (1 to 10 ps, and 100 ps in the reset path), because the defaults are 1 ns.

The pump puts 150 uA into a 4 pF capacitor on vctl. up raises vctl, which shortens the line. The sources lose their current within 0.1 V of either rail. A preset switch holds vctl at its start value for three reference cycles and is then opened, and pfd_en follows at a chosen point of the reference period.

With a = Icp K_DL / C = 150 uA x 1.27 ns/V / 4 pF = 0.048 at lock, each reference cycle removes about 5% of the error. The loop locks where fb rises with the next reference edge, that is D = T/2 = 804 ps.

Two errors are printed for every reference cycle k:

| Figure | Meaning |
|---|---|
| derr_k | tap 4 rising minus tap 0 rising minus T/2 (ps) |
| perr_k | fb rising minus the next tap 0 rising (ps), the error the PFD sees |
| settle_cycle | first cycle after which abs(derr) stays below 1 ps (the number of cycles plus 1 if never) |
| locked | 1 when the last derr is below 1 ps |
| decay_ratio, a_measured | per-cycle ratio of perr from a log fit where 2 ps < abs(perr) < 40 ps, and 1 minus it |
| a_expected | 150 uA x K_DL(T/2) / 4 pF from the line law |

## Results

Every run is `ngspice -b -D run=NAME benches/behavioural/loop.sp`, run from the repository root with `set num_threads=1`. The time step is at most 1 ps.

| Run | Command | Start | Result |
|---|---|---|---|
| Settling | `-D run=settle` | D = T/2 + 50 ps, released at 0.45 T | derr_start = 50.4 ps, settle_cycle = 82, derr_final = 0.43 ps, a_measured = 0.0500, a_expected = 0.0477 |
| Arming | `-D run=arming` | D = 455 ps, released at 0.1 T, 0.45 T and 0.8 T | all three lock, settle_cycle = 177, 177 and 178, derr_final = -0.57 ps, vctl = 0.731 V |
| No arming flop | `-D run=bypass` | D = 455 ps, released at 0.9 T | wrong pairing, vctl goes to the rail (1.789 V), derr_final = -418 ps, locked = 0 |
| Phase step | `-D run=step` | D = T/2, reference 50 ps later from cycle 60 | perr_60 = -49.6 ps for one cycle, then derr jumps from 0.37 to 2.76 ps and decays by about 0.95 a cycle |

The settling run decays with a ratio of 0.950 a cycle, close to 1 - a. The fit window lies 2 to 40 ps above lock, where K_DL is a little larger than at T/2, so a_measured sits about 5% above a_expected. derr falls from 50 ps to 20.8 ps in 20 cycles and to 4.5 ps in 50.

From the minimum-delay end the loop first slews slowly, because K_DL is small there (derr is -330 ps at cycle 10 and -179 ps at cycle 50), and then settles at a = 0.05. The release at 0.8 T falls just after the first fb edge (fb rises at about 0.78 T), so it lies in the window where a bare PFD pairs wrongly. The arming flop waits for the next falling edge of the reference, and this run locks one cycle behind the other two.

With the arming flop bypassed and pfd_en released at 0.9 T, between the fb edge and the next reference edge, the first edge the PFD sees is the reference. up stays high until the following fb edge, about 1260 ps later, so every cycle pumps up and the line shortens. Once fb has moved earlier it still trails each reference edge, so the wrong pairing keeps itself. vctl reaches the rail within about 20 cycles and stays there with D = 386 ps. In the real design this is the false fail at the minimum end of the band search.

## The phase step

At the step the reference edge arrives 50 ps late while fb was launched before the step, so the PFD sees fb 50 ps early for exactly one cycle and pumps down for 50 ps. From the next cycle on both edges have moved together, and what remains is the pump's own correction, a x 50 ps = 2.4 ps of extra line delay, which then decays at 1 - a. The line error itself (derr) never shows the 50 ps. It only shows the 2.4 ps bump.

Note that the one-cycle 50 ps sample appears for any loop gain. The gain is carried only by the 2.4 ps tail, which is a few times the settled offset, so a model agreement test built on this step alone would hardly see the loop gain. The settling from 50 ps measures a directly and should be compared as well.

## Limits of the deck

The PFD sees its inputs through adc_bridge, which puts each event on an analog time point. The pump pulses are therefore quantized to the time step, which leaves a dead zone of about half a step. The loop stops between -0.6 and +0.4 ps instead of at zero. A smaller step shrinks it, and a 0.25 ps step took four times as long.

The line law is a single curve from 455 to 1540 ps, while the real line spreads that range over four bands. Its gain at the minimum-delay end (a = 0.009) is therefore lower than any band of the real line, and the slew from preset is slower than the sequencer will see.

| Run | CPU time |
|---|---|
| settle | 10 s |
| arming (three releases) | 52 s |
| bypass | 18 s |
| step | 7 s |
