# line testbench: delays read at the wrong period

The sweep ran each point at twice the previous point's delay and interpolated linearly over 56 mV steps. At the 622 MHz point the line then read 804 ps where a run at the true 1.608 ns period gave 887 ps, because the AC-coupled stages and the settling of the tap common mode depend on the period.

Each sweep point now runs twice, the second time at twice the delay of the first, and the 622 MHz point is found by a secant search at the 1.608 ns period itself.
