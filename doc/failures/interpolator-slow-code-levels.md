# Code levels too slow after adding their MIM

With 200 fF of MIM on each code level and the minimum level inverters kept (W=0.42 and W=0.84), the pi testbench at tt read 6.25 LSB. The codes came out of order (code 1 before code 0, code 12 after code 13), because a minimum pfet charges 200 fF through 1.8 V in several ns and the second inverter of each level follows the first, so the levels had not settled when each code was read, one period after the change. The level inverters are now W=2 and W=4, which settle the levels within about 1 ns.
