# standby bench: KLU stalls the whole-top-level run

With KLU in place of Sparse, the standby deck (the whole top level at tt in the standby state, the 622 MHz reference running) had used more than 17 minutes of CPU without finishing when it was stopped, against 270 s with Sparse in the CI run of commit f300cda (run klu-standby-tt, whose folder was lost when the machine restarted, so its time step at the stop was not read). The cause was not split. The line, taps, loop, model, pi, dcc and pump decks gave the same figures with KLU, or figures that moved in their last digits, and with the other changes made beside it took 13 to 42 % less CPU, while the lock sampler's deck took 4 % more (README, Time).

The standby deck stays on Sparse, with a comment beside its options that says why. Any deck that moves to KLU is run once beside its Sparse form before it goes into CI.
