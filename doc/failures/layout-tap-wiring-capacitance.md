# Layout: tap wiring too heavy for the line's speed

The first drawn line passed DRC and LVS, but its extraction was far too slow. At ss, band 0's shortest line delay read 893 ps against 565 ps on the schematic, so the fastest reference fell from 885 to 560 MHz against the 800 MHz needed. Every tap carried 47.8 fF (p) and 49.6 fF (n) of wiring, against a tap load of only 110 to 150 fF per side on the schematic. Of that, 13.6 fF coupled tap p to tap n, and the stage's gp coupled 3.3 fF to its own outn.

The cause was the floorplan of a column. The four metal 3 spines gn, gp, outn and outp ran side by side at 0.8 um pitch for about 60 um, from the devices up to the bank above the coupling capacitors. gp ran next to outn, the stage's own inverted output. The pair's and loads' outn and outp tracks ran in parallel on metal 2 only 0.16 to 0.2 um apart, and both taps reached the bank's top plates through long metal 5 links and metal 4 straps.

The column was drawn again:
- The p half of each bank moved into the next column, on top of the gp coupling capacitor that the same tap drives, and a metal 4 strap from that capacitor's top plate joins it. outp now stops at its tap wire at 35 um, which enters the capacitor at its lower edge.
- outn leaves metal 3 just above the vdd line and climbs to its own bank half as a 0.6 um metal 4 strap. Both metal 5 links are gone.
- The gate spines moved to 12.0 and 13.4 um, and a vss line on metal 3 stands on each side of outn.
- In the loads, each output strip joins its own gate bar's metal 1, so only vdd keeps a metal 2 track. The limiter's outp drops onto the pair's outp track, and the pair and limiter moved towards the spines.
- The metal 1 strips of the pair and the loads stop 0.06 um past the diffusion instead of 0.25 um, further from the gate bars.

The extraction now gives 31.9 fF (p) and 34.0 fF (n) per tap, of which 17.0 and 19.1 fF are wire once the couplings along the MIM plates are left out. The p to n coupling is 2.8 fF and gp to outn 0.66 fF. That is still above the 15 fF, 1 fF and 0.3 fF aimed at, and the remainder sits mostly inside the stage's devices and in the wires' fringe to the substrate. On the new extraction the line testbench reads band 0's shortest delay at ss as 756.8 ps (660.7 MHz, run x0-line-ss), still short of 800 MHz (failure note delay_line-drawn-band0-top-ss).
