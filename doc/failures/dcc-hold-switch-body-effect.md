# dcc: minimum nfet output switch hardly conducted near 1 V

The output switch between the OTA and trim was first a single nfet of W=0.42 L=0.15 with its gate at vdd. With trim near 1 V its source sits 1 V above the body, and the body effect leaves it barely above threshold, so the OTA could not push its current through. With a 52/48 reference at tt the loop crawled and the dcc bench read 5.2 ps instead of 2.9 ps. The switch is now a transmission gate of W=4 nfet and pfet, and the figure is back to 2.9 ps.
