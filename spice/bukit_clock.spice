* bukit-clock macro

.include ring_reg.spice
.include vco_core.spice
.include cmos_conv.spice
.include tspc_div8.spice

.subckt bukit_clock vdd vss en vctrl clk clk_div8
Xreg vdd vss en ngate vring ring_reg
Xcore vdd vring vss en vctrl ngate ringp ringn vco_core
Xconv vdd vring vss en ringp ringn clk cmos_conv
Xdivider vdd vss clk clk_div8 tspc_div8

* estimated wire loads
* The core's outputs run to the converter beside it, and the divided clock runs
* to the test logic.
Cwire_ringp ringp vss 5f
Cwire_ringn ringn vss 5f
Cwire_div8 clk_div8 vss 20f
.ends bukit_clock
