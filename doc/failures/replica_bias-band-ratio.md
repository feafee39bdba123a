# replica_bias: 2.3 to 1 current share gave too narrow a band

With a fixed share of 2.5 Iu and a steered share of 3.4 Iu (2.36 to 1), each band spanned only 1.2 to 1.25 in delay over the usable vctl window. The swing-limited cell's delay goes as about I to the power -0.38, not -0.5, because its swing grows with current, and the first steering pair (W=1.5 L=0.5) did not finish steering inside the window.

The fixed share is now 1 Iu and the steered share 4.5 Iu, and the steering pair is W=6 L=0.5. A band then spans about 1.45 to 1.5 in delay at tt.
