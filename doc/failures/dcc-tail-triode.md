# dcc: OTA tail in triode at the real tap common mode

The real dummy stage puts tap 0 at a common mode of about 0.72 V, below the 0.8 to 1.2 V first assumed. With a W=8 L=1 input pair the tail node sat at 0.09 V, the tail device left saturation and the loop barely moved. The pair is now W=20 L=1 in weak inversion and the tail device W=8 L=1, which puts the tail node at about 0.12 V.
