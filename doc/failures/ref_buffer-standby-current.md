# ref_buffer: trimmed path kept switching in standby

Gating only the output NAND and NOR left the trim stage, edge restore and pass gate toggling at the reference rate, 71 uA in standby at tt. The rise current source of the trim stage now takes its gate from the inverted line_en, so node a stays low in standby and the standby current fell to 20 uA (input inverter and refd only).
