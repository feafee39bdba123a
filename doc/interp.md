# Phase interpolator and output buffer

Each sampling clock passes through an interpolator, which places its edge between two adjacent taps, and an output buffer, which turns the interpolator's differential output into a CMOS clock for the sampling switch of one sub-converter.

## Interpolator

The interpolator is a Gilbert-weighted cell that forms Vout = x Vlate + (1 - x) Vearly with x = code/16. It has one NMOS pair on the early tap and one on the late tap, each with a constant 100 uA tail mirrored from pb. The code never touches the tails. Instead the drain current of every pair device is split by 16 unit cascodes (W=1 L=0.15) with their gates at the code levels, so the current goes either to the output load or to a dump node.

| Pair | Always on | Bit k (2^k units) |
|---|---|---|
| early | 1 unit to the output | to the dump when code bit k is high, else to the output |
| late | 1 unit to the dump | to the output when code bit k is high, else to the dump |

Exactly 16 units conduct from every pair device at any code, so the split follows the unit count and the gate load on a tap stays the same at every code. Units are repeated rather than widened so that the weights do not depend on the width bins of the models. The two dumps together always carry one tail current, so the dump sits on two load resistors in parallel and stays near the output common mode.

The outputs are 4 kohm of res_high_po to vdd with 50 fF of MIM to vdd. Interpolation is only linear when each pair's contribution still moves for most of the 201 ps between the taps, so the outputs are deliberately slow (about 0.4 ns).

The taps sit at a common mode near 0.8 V, which leaves a DC-coupled pair no room for its tail. Every input is therefore coupled through 72 fF of MIM onto a gate bias of about 0.65 vdd, set by a res_high_po divider, with 45 kohm to each gate. The divider is cut by line_en. With line_en low the tails are off and both outputs rest at vdd.

## Output buffer

The buffer runs from the high common mode of the interpolator (about 1.5 V) in three steps:

1. A pair with diode loads (60 uA) shifts the signal down to about 1 V.
2. Two mirror amplifiers of opposite sense (30 uA each) give complementary full-swing signals.
3. An inverter on each side and a weak cross-coupled pair between them make both sides cross together, then two inverters drive the switch.

The second inverter and the final driver are ratioed for 50% duty at tt, and a matching dummy keeps the load on both sides equal. With line_en low the tails are off and the outputs of the mirror amplifiers are pulled to opposite rails, which parks `out` low.

## Results

The pi testbench runs the real line in band 1 at the typical 622 MHz value of vctl, with a converter on every tap and two interpolator pairs on each of taps 1 to 3. Interpolator A sweeps its code on taps 1 and 2 through its buffer into a bench_sampler load. Interpolator B sits on taps 2 and 3 at code 0 and gives the 16th step. The code steps every four periods in one transient, and every edge of A is timed against the edge of B in the same period, which cancels the slow settling of the line. DNL and INL are in units of the mean step over the 16 steps.

| Figure | tt |
|---|---|
| dnl_lsb | 0.42 |
| inl_lsb | 1.09 |
| lsb_ps | 12.56 |
| interpolator current (uA) | 220 |
| buffer current (uA) | 210 |
| buffer delay, interpolator crossing to out at vdd/2 (ps) | 493 |
| buffer duty error at code 0 (%) | -0.11 |
| tap charge per volt into one input, all codes (fF) | 5.67 to 5.71 |

The tap figure is the charge drawn by one interpolator input over a rising tap edge divided by the swing. It includes the current through the 45 kohm bias resistor during the edge, so it reads above the 3 fF of the series MIM and gate, and it moves by less than 1% over the 16 codes.

The figures above come from:

    signoff sim signoff/kaytap.toml pi --corner tt

The ss and ff corners have not been run yet.

## Shortfalls

The delay against code bends upward on the real line. At tt the steps grow steadily from 7.3 ps (code 0 to 1) to 15.4 ps (code 15 to the wrap), which is why INL is near 1 LSB while the DNL row of 0.5 LSB is met with little margin. The same cell gave 0.05 LSB on bench taps with sharp edges, so the slow real taps are the cause, and a longer output time constant or a limiting input is the next thing to try. Tap 0 swings about twice as far as the other taps because the dummy stage takes a full CMOS input, so the interpolators of 0 and 180 degrees, which use taps 0 and 1, will be worse than the bench shows. The buffer's duty trim is a ratio at tt and has not been checked at the corners.
