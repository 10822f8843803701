* ==============================================================================
* mssda_tier_out.spice    Output-tier cascode, AC-coupled from the middle line
* ==============================================================================

.subckt mssda_tier_out IN OUT VCAS VB VSS

* ------------------------------------------------------------------------------
* Coupling and base bias
* ------------------------------------------------------------------------------

* Cc 414 fF divides with the Q3 input, so the middle line sees about 77 fF
* of tier 2 (mssda.sizing). Its bottom plate faces IN. Turned the other way,
* the extracted tier loads the middle line with 0.8 fF less, but S11 and mean
* S21 at slow_hot each lose about 0.01 dB.
XCC     B3    IN                cap_cmim w=16.61u l=16.61u

* RB2 5 kohm, coupling corner near 65 MHz
XRB2    VB    B3    VSS         rppd w=0.5u l=9.46u b=0

* ------------------------------------------------------------------------------
* Q3, common emitter
* ------------------------------------------------------------------------------
* 0.33 to 1.37 mA over the trim code (mssda.sizing). Ten separate emitters
* against the ten of Qr2 average the kit's area draw; Qr2's emitters stand
* interleaved in Q3's row, in the same orientation.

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
* Qr2, tier-2 reference
* ------------------------------------------------------------------------------
* Fed with I2 from the bias cell on VB. Ten emitters against the ten of Q3,
* so Ic2 = I2 (mssda.sizing). It sits in this cell so that it shares Q3's row.

* 5 kohm is RB2 x 10/10
XRBR    VB    BR2   VSS         rppd w=1u l=19.08u b=0
XQR2A   VB    BR2   VSS   VSS   npn13G2 Nx=1
XQR2B   VB    BR2   VSS   VSS   npn13G2 Nx=1
XQR2C   VB    BR2   VSS   VSS   npn13G2 Nx=1
XQR2D   VB    BR2   VSS   VSS   npn13G2 Nx=1
XQR2E   VB    BR2   VSS   VSS   npn13G2 Nx=1
XQR2F   VB    BR2   VSS   VSS   npn13G2 Nx=1
XQR2G   VB    BR2   VSS   VSS   npn13G2 Nx=1
XQR2H   VB    BR2   VSS   VSS   npn13G2 Nx=1
XQR2I   VB    BR2   VSS   VSS   npn13G2 Nx=1
XQR2J   VB    BR2   VSS   VSS   npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Q4, common base
* ------------------------------------------------------------------------------

* One emitter keeps the output node small
XQ4     OUT   VCAS  MID   VSS   npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Cascode base bypass
* ------------------------------------------------------------------------------

* 0.6 pF behind 20 ohm of damping (design notes 1.4)
XRBY    VCAS  BYP   VSS         rppd w=10u l=0.5u b=0
XCBY    BYP   VSS               cap_cmim w=20u l=20u

* ------------------------------------------------------------------------------
* Midpoint bleed
* ------------------------------------------------------------------------------

* 9.9 kohm, holds Q3's Vce with the reference off (design notes 1.6)
XRBL    MID   VSS   VSS         rppd w=0.5u l=19u b=0

* ------------------------------------------------------------------------------
* Operating-point start
* ------------------------------------------------------------------------------
.nodeset v(xq3a.t)=0 v(xq3b.t)=0 v(xq3c.t)=0
+        v(xq3d.t)=0 v(xq3e.t)=0 v(xq3f.t)=0
+        v(xq3g.t)=0 v(xq3h.t)=0 v(xq3i.t)=0
+        v(xq3j.t)=0 v(xq4.t)=0 v(xqr2a.t)=0
+        v(xqr2b.t)=0 v(xqr2c.t)=0 v(xqr2d.t)=0
+        v(xqr2e.t)=0 v(xqr2f.t)=0 v(xqr2g.t)=0
+        v(xqr2h.t)=0 v(xqr2i.t)=0 v(xqr2j.t)=0

.ends mssda_tier_out
