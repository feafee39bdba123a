# Model bench's slow-side level fell short of the loop's start at ss

In the CI run before the present commit the loop bench printed no model_error_pct at ss, and the row model_agreement failed there. The closed run started 61.4 ps slow of lock, inside the start window of 50 ± 15 ps, but the model's band 0 curve reached only 61.2 ps slow, so the model had no vctl to start its decay from. The model bench had placed its slow-side level 65 ps slow along the band's slope at the lock point (0.665 V, run ss-loop-fix, schematic). Band 0 at ss flattens towards its slow end (858 ps/V between the pair levels, 620 ps/V below them), so the level read 865.1 ps against the 868.9 ps it was meant for. The band 0 level at 0.36 vdd, which would have covered the start, had not settled (13.7 ps of drift over its read cycles) and was left out.

The slow-side level is now placed along the slope of the curve's slowest segment, and where the band still falls short another level goes beyond it along the new slowest segment. A level that has not settled is held again. The bench takes at most three slow-side levels while its run has room.
