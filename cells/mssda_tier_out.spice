* ==============================================================================
* mssda_tier_out.spice    Output-tier cascode, AC-coupled from the middle line
* ==============================================================================

.subckt mssda_tier_out IN OUT VCAS VB VSS

* ------------------------------------------------------------------------------
* Coupling and base bias
* ------------------------------------------------------------------------------
* Cc is 1.0 pF, against about 84 fF at the Q3 base, so the divider costs
* 0.7 dB. Its bottom plate faces IN, where the intermediate line absorbs it.
* RB2 is 2 kohm, and the Qr2 base resistor in the bias block is RB2 x 10/4.

XCC     B3    IN                cap_cmim w=26u l=26u
XRB2    VB    B3    VSS         rppd w=0.5u l=3.62u b=0

* ------------------------------------------------------------------------------
* Q3, common emitter
* ------------------------------------------------------------------------------
* 0.51 to 1.17 mA over the trim code, 0.077 mA an emitter at code 12: fT
* 75 GHz, Cin 5.2 fF an emitter (npn13g2 table). Ten separate emitters
* against the four of Qr2 average the kit's area draw.

XQ3A    MID   B3    VSS   VSS   npn13G2 Nx=1
XQ3B    MID   B3    VSS   VSS   npn13G2 Nx=1
XQ3C    MID   B3    VSS   VSS   npn13G2 Nx=1
XQ3D    MID   B3    VSS   VSS   npn13G2 Nx=1
XQ3E    MID   B3    VSS   VSS   npn13G2 Nx=1
XQ3F    MID   B3    VSS   VSS   npn13G2 Nx=1
XQ3G    MID   B3    VSS   VSS   npn13G2 Nx=1
XQ3H    MID   B3    VSS   VSS   npn13G2 Nx=1
XQ3I    MID   B3    VSS   VSS   npn13G2 Nx=1
XQ3J    MID   B3    VSS   VSS   npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Q4, common base
* ------------------------------------------------------------------------------
* 0.9 mA at code 12 with the bleed, fT 300 GHz (npn13g2 table). One emitter
* keeps the output node near 25 fF.

XQ4     OUT   VCAS  MID   VSS   npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Cascode base bypass
* ------------------------------------------------------------------------------
* As in the input tier: 0.6 pF against the route inductance, 20 ohm of damping

XRBY    VCAS  BYP   VSS         rppd w=10u l=0.5u b=0
XCBY    BYP   VSS               cap_cmim w=20u l=20u

* ------------------------------------------------------------------------------
* Midpoint bleed
* ------------------------------------------------------------------------------
* 9.9 kohm to VSS. With IREF absent at 2.625 V and 85 C the DAC is off, and
* the midpoint would float to VCAS less a weak Vbe, 1.52 V across Q3. The
* bleed holds it at 1.39 V (fast corner).

XRBL    MID   VSS   VSS         rppd w=0.5u l=19u b=0

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------
* Ideal capacitors, estimates until the cell is drawn. CWCC is the Cc bottom
* plate over the substrate, Metal5 area and fringe of a 27.2 um square.

CWCC    IN    VSS   8.3f
CWB3    B3    VSS   3f
CWMID   MID   VSS   3f
CWOUT   OUT   VSS   2f

.ends mssda_tier_out
