# ref_buffer: output skew followed the trim

With the slow trimmed node feeding a pass gate on one side and an inverter on the other, the two paths switched at different points of the slow ramp, so the outp/outn skew moved with trim (from about 3 to 16 ps). An inverter now restores the edge before the split, and the skew no longer depends on trim.
