# loop bench: the closed run does not start 50 ps from lock

The loop bench takes its start vctl from the model's line curve, 50 ps slow by that curve. In the clean-clone CI run the closed deck read the start 1.7 ps from lock at tt and 76 ps at ss, and at ff its open-loop error swung too widely to compare.

The curve is not where the error comes from. At ss the model's band 0 curve had a reading 51.6 ps slow within 3 mV of the chosen start, and the curves now carry a measured level on the slow side of the lock point. The closed deck starts from its operating point with the dcc running and reads tap 4 rising over cycles 28 to 31, and there the line has not settled. In the loop runs on the line before the dcc's last change, the error was still falling at ss when pfd_en rose (from 190 ps at cycle 19 to 73 ps at cycle 31), and at tt and ff it rang with a period of about 11 cycles (from -18 to +66 ps at tt and from -30 to +123 ps at ff over cycles 20 to 31).

A start check was tried at tt (run cpu-loop-tt3). The closed deck ran its open-loop cycles alone at the curve's start, and vctl was moved along the curve to put the mean error of cycles 28 to 31 at 50 ps. The check read 26.5 ps at 0.805 V, the run started at 0.777 V, and there it read 11.3 ps, because the error swung from 57 to -30 ps over those four cycles. No vctl sets a reading that the ringing decides, so the check was removed again, as it also cost 145 s of CPU at tt.

The start stays open until the line and the dcc have settled by the time pfd_en rises, either through a dcc that no longer rings with the line (failure note on tt reading unlocked with the line's duty oscillating) or through more open-loop cycles.
