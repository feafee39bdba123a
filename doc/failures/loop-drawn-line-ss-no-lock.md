# Loop: no lock at ss on the extracted line from its own start

The loop bench was run once at each corner on the extracted line, outside CI (runs xloop-tt, xloop-ss and xloop-ff, signoff sim with the line's layout key). It locked at tt and ff, but at ss the model's fit gave no start point: band 0's readings at the top of the vctl window did not fall with vctl (740.3 ps at 1.040 V against 706.0 ps at 1.026 V), which the bench takes as mispaired edges or a failed line. The bench then searched its own start, 139.7 ps from lock, and after 147 cycles the loop had not locked (17.3 ps of phase error, vctl still moving 7.3 mV). The ss and ff benches also took 2036 and 2030 s of CPU, past the 30 minutes that a transistor run may take.

The extracted line is not in signoff/kaytap.toml yet (failure note delay_line-drawn-band0-top-ss), so nothing was changed. Before it goes in, the line's top readings at ss need a look (the stage's tail has 2.6 mV of margin there on the extraction), the loop bench needs its two-run form at ss and ff, and the start must come from a fit that holds on the extracted line.
