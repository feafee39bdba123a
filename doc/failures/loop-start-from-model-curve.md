# loop bench: the model's curve put the start 2 to 60 ps off

The loop bench took its start vctl from the model's line curve, 50 ps slow by that curve. In the clean-clone CI run the closed deck read the start 1.7 ps from lock at tt and 76 ps at ss, and at ff its open-loop error swung too widely to compare.

The curve and the closed deck read different things. The model bench reads each level after 18 or more cycles with the dcc held, as the mean of the rising and falling delays, and at ss its band 0 curve had a reading 51.6 ps slow within 3 mV of the chosen start. The closed deck starts from its operating point with the dcc running and reads tap 4 rising over cycles 28 to 31. In the loop runs on the line before the dcc's last change, that error was still falling at ss when pfd_en rose (from 190 ps at cycle 19 to 73 ps at cycle 31), and at tt and ff it rang with a period of about 11 cycles (from -18 to +66 ps at tt and from -30 to +123 ps at ff over cycles 20 to 31). Four cycles of such a swing can read anything from lock to twice the intended offset. A secant over 80 to 120 mV between the fine pair's lower level and the next coarse level added up to about 8 ps at ff.

The start is now checked on the closed deck itself. The deck runs its 32 open-loop cycles alone at the curve's start vctl, the error of cycles 28 to 31 is read, and vctl is moved along the curve's slope so that this reading becomes 50 ps. The closed run then starts from the same operating point at the moved vctl. The model's lock band also gets a reading on the slow side, where the start lies, rather than a secant across it.
