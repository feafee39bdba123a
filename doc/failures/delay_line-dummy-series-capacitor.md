# delay_line: smaller series capacitor in the dummy loads

To sharpen tap 0's edges at ff, the series capacitor of the dummy loads was cut from 130 fF to 100 fF, on the second dummy only and on both. On the line testbench's netlist at ff, band 1 and vctl 0.876 V (60 cycles, 10 ps steps), the stage delay spread went from 2.71 ps to 2.62 and 2.53 ps, and with the second dummy's 25 fF removed as well to 2.24 ps. Stage 1 came down, but stage 2 stayed fast, because the series branch changes tap 0's swing and edge less than the plain capacitor does.

Removing the second dummy's 25 fF did better (2.05 ps), and half of it was kept (Delay line, Stage delays at ff).
