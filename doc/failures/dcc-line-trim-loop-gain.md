# dcc: the integrator rang on the line trim

The line trim moves tap 0 by 6 to 11 ps per mV and holds it, so with the previous sizes (output mirrors at full size, 1.5 pF) the loop crossed over far above the 8 ns lag of the dummy stage's bias network. Design runs of the dcc testbench on a line copy with that trim (50/50 reference, 80 cycles) gave:

| dcc | ss | ff |
|---|---|---|
| mirrors at an eighth, 2 pF, 100 kohm first filter resistor | +87, then -21 ps, not settled | +106, -48, +32 ps, period about 55 cycles |
| mirrors at a quarter, 2 pF, 50 kohm | rang through the run | rang through the run, about plus and minus 100 ps |
| mirrors at an eighth, 2 pF, 50 kohm | +83, then -13 ps, slow | +94, -32, +13.5 ps, period about 45 cycles |
| the same with 4.5 kohm in series with the 2 pF | settled by about cycle 60 | settled by cycle 42 |

The resistor puts a zero on the bias network's lag. It is kept in the dcc.
