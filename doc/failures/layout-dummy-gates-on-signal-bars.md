# Layout: dummy fingers counted as devices

The first LVS run of the drawn line found 17 nfets and 16 pfets more than the schematic, and ports vdd, vss and the taps carried extra gates and bodies. The end dummies of the input pairs and of the diode loads had their gates on the signal bars (gp on one side, gn on the other, and likewise outn and outp), so each was a transistor with its drain and source shorted but its gate on another net. The sign-off match drops a shorted dummy only when all of its terminals sit on one net, so every such finger stayed in as a device. The tail dummies, whose gates were on vbn, merged into one more parallel device on vss. Every dummy gate now has its own poly head below its row, tied in li to the outer strip beside it, so it is shorted to that strip (tail for the pair, vdd for the loads, vss for the tails). The signal bars keep only the real fingers, and the match is clean.
