# lock_sampler: supply current three times its budget

The sampler draws 135 uA at tt and 622 MHz against 50 uA. Its data inputs fb_c and tap2_c are clocks themselves, so every node of the five static flops and of the chains toggles each cycle. Sharing the clock inverters of the three flops on ref_c, dropping the equal-load gates and using TSPC stages for the sampling flops are the candidates; none is done yet.
