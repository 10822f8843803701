* ==============================================================================
* mssda_tier_in.spice    Input-tier cascode with shunt peaking
* ==============================================================================

.subckt mssda_tier_in IN OUT VCAS VSS

* ------------------------------------------------------------------------------
* Q1, common emitter
* ------------------------------------------------------------------------------
* 3.0 mA from Qr1 (8 to 4), 0.375 mA an emitter: fT 215 GHz, Cin 6.7 fF an
* emitter (npn13g2 table). Eight emitters set Gm1 near 73 mS with rb + re
* near 17 ohm, the noise budget of the input tier. Each emitter is its own
* instance so that the kit's area draw averages against Qr1.

XQ1A    MID   IN    VSS   VSS   npn13G2 Nx=1
XQ1B    MID   IN    VSS   VSS   npn13G2 Nx=1
XQ1C    MID   IN    VSS   VSS   npn13G2 Nx=1
XQ1D    MID   IN    VSS   VSS   npn13G2 Nx=1
XQ1E    MID   IN    VSS   VSS   npn13G2 Nx=1
XQ1F    MID   IN    VSS   VSS   npn13G2 Nx=1
XQ1G    MID   IN    VSS   VSS   npn13G2 Nx=1
XQ1H    MID   IN    VSS   VSS   npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Q2, common base
* ------------------------------------------------------------------------------
* 1.55 mA an emitter, fT 335 GHz (npn13g2 table). Nx=2 keeps the self-heating
* rise near 20 K, where Nx=1 would add about 40 K.

XQ2     OUT   VCAS  MID   VSS   npn13G2 Nx=2

* ------------------------------------------------------------------------------
* Shunt peaking
* ------------------------------------------------------------------------------
* 10 fF, well below Cpi/2 (27 fF). Q1 already loads the input node near the
* S11 limit, and 27 fF puts S11 at 32 GHz at -6.6 dB at slow_hot.

XCPK    IN    VSS               cap_cmim w=2.5u l=2.5u

* ------------------------------------------------------------------------------
* Cascode base bypass
* ------------------------------------------------------------------------------
* 0.6 pF holds the Q2 base low up to 100 GHz behind 0.1 nH of route. Without
* it Rollett K falls below zero near 90 GHz. 20 ohm damps the resonance of
* this capacitor with the route and the divider's own bypass.

XRBY    VCAS  BYP   VSS         rppd w=10u l=0.5u b=0
XCBY    BYP   VSS               cap_cmim w=20u l=20u

* ------------------------------------------------------------------------------
* Midpoint bleed
* ------------------------------------------------------------------------------
* 9.9 kohm to VSS. With IREF absent at 2.625 V and 85 C, Q1 is off and the
* midpoint would float to VCAS less a weak Vbe, 1.47 V across Q1. The bleed
* draws 0.15 mA through Q2 and holds it at 1.35 V (fast corner). Biased, it
* takes 0.11 mA and moves the noise figure by less than 0.01 dB.

XRBL    MID   VSS   VSS         rppd w=0.5u l=19u b=0

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------
* Ideal capacitors, estimates of the in-cell buses until the cell is drawn

CWIN    IN    VSS   3f
CWMID   MID   VSS   3f
CWOUT   OUT   VSS   2f

.ends mssda_tier_in
