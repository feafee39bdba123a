# standby-exit deck: clock_stop cut a clk_div low phase short

The first form of the deck with the standby pin and clock_stop raised clock_stop at 8.25 reference periods, one clk_div cycle after line_en fell. At tt clk_div had fallen at 5.37 periods and would have risen at 9.34, so the stop, retimed on the next falling edge of ref, parked the divider at 8.81 periods in the middle of its low phase (run relock-timecheck-tt, 56 cycles). The logic raises clock_stop from a flop on clk_div's rising edge, so its stop always falls in the high phase. The park forces every divider node, so the restart was not affected (clk_div rose 5.07 periods after the pin fell, and line_en rose after the two synchroniser edges as intended), but the deck did not do what the logic does.

Fix: clock_stop now rises at 10.25 periods, within a period of clk_div's rising edge at 9.34 periods, inside the high phase. The exit runs check the restart from clk_div in standby.dat.
