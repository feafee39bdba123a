# model: the decay of the start error did not match the transistor loop

The row model_agreement compares the model's decay of the loop run's start error with the transistors'. After the loop locked at every corner, the clean-clone CI run of commit e278764 read 34.4% at tt and 26.1% at ss against the 20% limit, and at ff printed nothing, because the run started 65.3 ps from lock, past the end of the model's band 1 curve.

The waveforms of those runs gave three causes (Sampled loop model, What the difference was made of).

- The comparison read the rising delay from tap 0 to tap 4, while the model's curves are the mean of the rising and the falling delay. The line's duty ring after the start moves the two against each other by up to 40 ps.
- The model charged the filter with the pump's DC current. Through the PFD, the charge a cycle grows by about 1.4 times that current per ps of skew, because the switching edges move charge of their own.
- The model's line followed vctl at once. The replica's bias settles with a time constant of 3 to 4 reference cycles, so the transistor loop's error stays flat for a few cycles after pfd_en rises and then falls faster.

The fix reads the comparison on the mean delay, measures the pump gain in a short deck of its own (benches/model_gain.sp, steps of 5 ps at most) and the bias lag on vbn in the model's own line run, and starts the model from the run's first error. The runs me-looplag-tt and -ss read 13.2% and 5.9%.

Recorded attempts on this row: the model's start point with the comparison on a line still ringing at pfd_en (loop bench start-point note, run cpu-loop-tt3), the locked loop of e278764 (34.4%, 26.1%, none at ff), and the present form.
