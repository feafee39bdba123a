# dcc: slow pfet mirror rang with a 1 pF trim capacitor

Lengthening the sourcing pfet mirror to W=32 L=4 together with the nfet mirrors put about 1.4 pF on its gate node, a pole near 9 ns, and with 1 pF on trim the loop rang: in the dcc bench at tt tap 0's duty error went from -6.6 ps to +13.2 ps, back to -1.7 ps and up again over about 40 cycles a swing. The sourcing mirror only carries the fn side, and its Vds difference adds little offset, so it is back to W=8 L=1 and its pole is well above the crossover.
