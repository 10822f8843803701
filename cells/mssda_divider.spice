* ==============================================================================
* mssda_divider.spice    Cascode-base bias that tracks Vbe
* ==============================================================================

.subckt mssda_divider VCAS1 VCAS2 VCC VSS

* ------------------------------------------------------------------------------
* VCAS1, Vbe multiplier
* ------------------------------------------------------------------------------
* VX = (1 + R1/R2) Vbe = 2.09 Vbe, and RS adds the multiplier's current, which
* rises as VX falls and as VCC rises. VCAS1 then falls about 1.2 mV/K and
* rises about 0.29 V/V, so the collector-base voltage of Q1 and of Q2 stays
* 0.1 V or more at 2.375 V from -20 to 85 C with mismatch, and Q2's Vce stays
* under 1.5 V at 2.625 V (mssda.sizing, design notes 1.13 and 1.14). R1 and
* R2 are the same rppd, so their ratio holds over the resistor corners.

* 0.8 mA at 2.5 V, QM takes what R1 and R2 leave
XRT    VCC    VCAS1  VSS    rppd w=2u l=5.406u b=0
XRS    VCAS1  VX     VSS    rppd w=2u l=0.8873u b=0
XR1    VX     VM     VSS    rppd w=1u l=25.39u b=0
XR2    VM     VSS    VSS    rppd w=1u l=23.29u b=0
XQM    VQ     VM     VSS    VSS  npn13G2 Nx=1

* A diode drops the collector of QM, so that its Vce stays near 1.1 V while
* the supply ramps and QM carries almost no current (design notes 1.17).
XQC    VX     VX     VQ     VSS  npn13G2 Nx=1

* ------------------------------------------------------------------------------
* VCAS2, string of 0.87 mA
* ------------------------------------------------------------------------------
* The diode puts the tap at Vbe + 0.735 (VCC - Vbe) (mssda.sizing)

XRA    VCC    VCAS2  VSS    rppd w=2u l=3.557u b=0
XRBC   VCAS2  VD     VSS    rppd w=2u l=10.37u b=0
XQD    VD     VD     VSS    VSS  npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Bypass, 1.9 pF each
* ------------------------------------------------------------------------------

XC1    VCAS1  VSS           cap_cmim w=36u l=36u
XC2    VCAS2  VSS           cap_cmim w=36u l=36u

* ------------------------------------------------------------------------------
* Operating-point start
* ------------------------------------------------------------------------------
.nodeset v(xqd.t)=0 v(xqm.t)=0 v(xqc.t)=0

.ends mssda_divider
