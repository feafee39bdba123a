# charge pump: a hold cut at the sink's drain moved the null skew by 14 ps

The second attempt cut every current at its drain, the sink too (an nfet of W = 32, L = 0.25 um between ns and the sink's drain). The pump bench then gave a null skew of -12.6 ps at tt and -15.8 ps at ss against the row's 3 ps (runs of the pump bench on that pump, not kept). A null design deck with the cuts removed one at a time (run pump3-null) put all of it on the sink's cut: 1.57 ps without it, -12.1 ps without the replica's cuts instead, -12.7 ps without the up cut. The cut puts about 50 ohm between ns and the sink's drain capacitance, so ns swings further during each switch-over, and the down switch passes about 3 fC less a cycle.

Fix: both sinks now sit on one shared foot at their sources (W = 64, L = 0.25 um), which leaves ns as it was. The null deck then gives 1.41 ps and the bench 1.50 ps at tt.
