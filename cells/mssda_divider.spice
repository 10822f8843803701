* ==============================================================================
* mssda_divider.spice    Cascode-base divider that tracks Vbe
* ==============================================================================

.subckt mssda_divider VCAS1 VCAS2 VCC VSS

* ------------------------------------------------------------------------------
* String, 0.3 mA
* ------------------------------------------------------------------------------
* The diode puts each tap at Vbe + k (VCC - Vbe), with k = 0.70 for VCAS1 and
* 0.735 for VCAS2, so the taps follow the Vbe of the cascode devices over
* temperature and HBT corner. At 0.3 mA a tap has about 1.2 kohm behind it,
* so 12 uA of cascode base current (slow_hot) moves it by 15 mV.

XRA    VCC    VCAS2  VSS    rppd w=2u l=11.24u b=0
XRB    VCAS2  VCAS1  VSS    rppd w=2u l=1.36u b=0
XRC    VCAS1  VD     VSS    rppd w=2u l=29.95u b=0
XQD    VD     VD     VSS    VSS  npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Tap bypass, 1.9 pF each
* ------------------------------------------------------------------------------

XC1    VCAS1  VSS           cap_cmim w=36u l=36u
XC2    VCAS2  VSS           cap_cmim w=36u l=36u

.ends mssda_divider
