# delay_line: the shared gate-bias divider slowed the fast end

When the stages' own 10 uA dividers were replaced by one 60 uA divider in the line that line_en switches off, the line testbench's ref_max fell from 1064.2 to 1031.0 MHz at tt and from 862.0 to 821.9 MHz at ss and from 1244.1 to 1227.8 MHz at ff, and band_overlap from 17.7 to 12.2 % at ss (`signoff sim signoff/kaytap.toml line --corner X -j 1`, runs duty-line-tt, -ss and -ff). Every row is still met.

The DC level of the shared gbias is 4 mV above the old one, so the loss comes from the stages sharing one node. An ideal 20 pF on gbias gave 1058.8 MHz at tt, 2 pF of MIM gave 1041.1 MHz and twice the divider current gave 1038.7 MHz (copies of the design, runs duty-lineL-tt, duty-lineL2-tt and duty-lineM-tt). The mechanism is not split yet.

Not fixed. The line keeps the shared divider, which saves about 144 uW in standby. Options are a divider per stage switched by line_en (a port on delay_stage), or a gbias stiff enough that the gates' common-mode charge does not move it.
