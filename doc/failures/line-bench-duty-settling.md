# line testbench: duty of the taps not settled

Every AC-coupled stage turns a duty error into a shift of its input's mean, which its coupling capacitor removes only over a few time constants. After the clock starts, the chain of eight coupling networks rings in duty for about 70 ns. A 12-period run (19 ns) at the 622 MHz point therefore showed tap high times of 783 to 1084 ps and stage delays 120 to 268 ps apart, with nothing wrong in the line. A run started from a sine clock, which gives ngspice no breakpoints, added cycle-to-cycle noise of about 10 ps on top.

The testbench keeps the pulse clock. The sweep and search points read the mean of the rising and falling line delays, which cancels the duty error to first order, and the swings and stage delays at the 622 MHz point come from a 50-period (80 ns) run.
