# dcc: limiter chain too slow to limit

The first limiter used pfet pairs of W=2 L=0.5 at 10 uA into 40 to 60 kohm. Those pairs sit in strong inversion with a DC gain of about 1.4 a stage, and at 622 MHz the last stage gave a sine of 0.17 V amplitude about 500 ps behind tap 0 instead of a limited square. A stage that does not settle within a half period turns a duty error into an offset of its mean, so the chain amplified tap 0's duty error 2.5 times and its output mean was 0.4 mV per ps instead of the 0.5 mV per ps of a full swing. The pairs are now W=8 L=0.15 at 20 uA into 20 kohm (40 kohm in the last stage), the last stage steers its whole tail, and its duty follows tap 0 within about 1 ps.
