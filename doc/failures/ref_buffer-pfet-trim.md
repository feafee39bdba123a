# ref_buffer: trim on both edges left the pull-up nearly off

The first trim stage starved both edges from the one trim voltage, an nfet for the fall and a pfet for the rise. At a mid-range trim of 0.9 V node a never rose above 0.73 V, because pfet_01v8 needs a source-gate voltage of about 1 V before it carries useful current (0.2 uA at 0.9 V against 17 uA for the nfet). We now trim only the falling edge and give the rising edge a fixed starved current from a pfet with its gate low, sized so that the no-correction point sits near 0.9 V.
