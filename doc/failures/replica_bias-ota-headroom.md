# replica_bias: the OTA's inputs had no headroom

The replica and target nodes sit at vdd minus a pfet Vsg, about 0.75 V at ss and -40 C. An NMOS-input OTA there has almost no tail voltage, and a PMOS-input one needs more than the supply.

The replica stage therefore closes its own loop. Its pfet loads mirror the target diode that carries the steered current, and its output node drives its own tail gate, which is vbn. The pair between them keeps the replica tail at the same Vds as a line tail. This is a single high-impedance node with the vbn decoupling as its dominant pole, so it needs no compensation.
