* Two cells in the forms that signoff gives: one extracted, with its parallel
* units renamed and its wiring capacitors, and one from its schematic
.subckt mssda_tier_in IN OUT VCAS VB VSS
X0 VB br1 VSS rppd l=1.465u w=2u b=0
X5 VB br1 VSS VSS npn13g2 nx=1
X6 VB br1 VSS VSS npn13g2 nx=1
X9 mid IN VSS VSS npn13g2 nx=1
X10 mid IN VSS VSS npn13g2 nx=1
X11 mid IN VSS VSS npn13g2 nx=1
XQ2 OUT VCAS mid VSS npn13g2 nx=10
X19 VB VSS VSS VSS npn13g2 nx=1
X20 VSS VSS VSS VSS npn13g2 nx=1
Cw0 IN VSS 1.0e-14
.ends

.subckt mssda_tier_out IN OUT VCAS VB VSS
XQ3A    MID   B3    VSS   VSS   npn13G2 Nx=1
XQ3B    MID   B3    VSS   VSS   npn13G2
+ Nx=1
XQR2A   VB    BR2   VSS   VSS   npn13G2 Nx=1
CWB3    B3    VSS   3f
.ends mssda_tier_out
