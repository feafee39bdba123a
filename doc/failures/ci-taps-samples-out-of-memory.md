# CI: taps samples of the extracted line ran the machine out of memory

The first clean-clone CI run with the taps testbench on the extracted line (commit aee9421) lost the loop bench at ss: the kernel killed its ngspice, then at 2.4 GB, for want of memory, and the loop rows had no figure at ss. signoff/line.toml ran eight taps samples side by side at about 1.5 GB each (the extraction holds a device for every finger of the line; the schematic samples' memory was not measured). With the three loop runs and the model bench beside them, the machine's 23 GB were not enough.

The taps testbench now keeps only the taps and the sampling clocks (about 1.26 GB a sample, most of it the netlist and its models), and .ci/run runs signoff/line.toml with at most six samples at a time.
