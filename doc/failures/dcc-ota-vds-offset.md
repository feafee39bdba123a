# dcc: integrator offset from mirror drain voltages

With nfet mirrors of L=2 the OTA's diodes sit at 0.67 V while the sinking output device sees trim at about 0.9 V, and the sourcing mirror's nfet copy sits at 0.53 V. The difference in drain voltage gave 0.54 uA of output current at zero input against a gm of 224 uS, an input offset of 2.4 mV (operating-point design deck at tt with the taps held equal). With the 0.4 V last-stage swing, 0.5 mV per ps, that left about 5 ps on tap 0, and the dcc bench settled at 4.4 ps. The nfet mirrors are now L=4, which halves the offset to 1.25 mV, and the last stage swings 0.8 V, so the offset costs about 1 ps. A cascode on the sinking device would remove most of the rest.
