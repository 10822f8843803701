* ==============================================================================
* mssda_divider.spice    Cascode-base divider that tracks Vbe
* ==============================================================================

.subckt mssda_divider VCAS1 VCAS2 VCC VSS

* ------------------------------------------------------------------------------
* String, 0.87 mA
* ------------------------------------------------------------------------------
* The diode puts each tap at Vbe + k (VCC - Vbe), with k = 0.720 for VCAS1 and
* 0.735 for VCAS2 (mssda.sizing). A tap has about 0.4 kohm behind it, so the
* 40 uA base current of Q2 at slow_hot moves VCAS1 by about 17 mV.

XRA    VCC    VCAS2  VSS    rppd w=2u l=3.557u b=0
XRB    VCAS2  VCAS1  VSS    rppd w=10u l=0.808u b=0
XRC    VCAS1  VD     VSS    rppd w=2u l=10.138u b=0
XQD    VD     VD     VSS    VSS  npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Tap bypass, 1.9 pF each
* ------------------------------------------------------------------------------

XC1    VCAS1  VSS           cap_cmim w=36u l=36u
XC2    VCAS2  VSS           cap_cmim w=36u l=36u

* ------------------------------------------------------------------------------
* Operating-point start
* ------------------------------------------------------------------------------
.nodeset v(xqd.t)=0

.ends mssda_divider
