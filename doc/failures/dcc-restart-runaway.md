# dcc: trim ran to the rail when the line restarted

The first version of the limiter-based dcc integrated whenever line_en was high. At standby exit the line takes about 10 cycles to restart from its replica bias, and meanwhile tap 0 sat at a fixed differential level, so the limiter gave a full-scale output (0.75 V between the filtered sides) and the OTA drove trim from 0.89 V to 1.71 V within about 30 cycles. Recovering from there took longer than the 60 cycles of the run (tap 0 was still 36 ps short at the end, dcc bench at tt with recovery=1). On entering standby the collapsing line also moved trim by 26 mV. The dcc now takes hold from the sequencer, integrates only while line_en is high and hold is low, and disconnects its OTA from trim while holding.
