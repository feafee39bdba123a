# PFD reset pulse too long

The first PFD gave a 206 ps pulse of simultaneous up and dn at tt, which left no margin for the 250 ps limit at ss. Most of it came from a narrow series PMOS pair in the reset gate and a slow pull-up of the heavily loaded qb nodes, which also carried a keeper. Widening the reset gate's PMOS pair, the reset inverter and the qb pull-ups, and dropping the keeper, brought the pulse to 112 ps at tt and 136 ps at ss.
