mssda noise contributors at 10 GHz
* ==============================================================================
* noise_listing.sp    Noise factor shares of each device at 10 GHz
* ==============================================================================

.param code = 12
.param tone = 0
.param ramp = 0
.param reference = 1
.include netlist/mssda.spice
.include benches/testbench.spice

.control
noise v(port2) Vport1 lin 1 10e9 10e9 1
setplot noise1
print all > noise_listing.txt
.endc
.end
