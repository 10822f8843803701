* ==============================================================================
* mssda_tier_in.spice    Input-tier cascode with shunt peaking
* ==============================================================================

.subckt mssda_tier_in IN OUT VCAS VB VSS

* ------------------------------------------------------------------------------
* Q1, common emitter
* ------------------------------------------------------------------------------
* Ic1 comes from Qr1 at 9 to 4 (mssda.sizing). Nine emitters
* hold the noise figure with one fewer than Q3. Each emitter is its own
* instance so that the kit's area draw averages against Qr1, whose four
* emitters stand interleaved in Q1's row, in the same orientation.

XQ1A    MID   IN    VSS   VSS   npn13G2 Nx=1
XQ1B    MID   IN    VSS   VSS   npn13G2 Nx=1
XQ1C    MID   IN    VSS   VSS   npn13G2 Nx=1
XQ1D    MID   IN    VSS   VSS   npn13G2 Nx=1
XQ1E    MID   IN    VSS   VSS   npn13G2 Nx=1
XQ1F    MID   IN    VSS   VSS   npn13G2 Nx=1
XQ1G    MID   IN    VSS   VSS   npn13G2 Nx=1
XQ1H    MID   IN    VSS   VSS   npn13G2 Nx=1
XQ1I    MID   IN    VSS   VSS   npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Qr1, tier-1 reference
* ------------------------------------------------------------------------------
* Fed with I1 from the bias cell on VB, which is also the AC return of the
* input termination. It sits in this cell so that it shares Q1's row.

* 225 ohm is Rtin x 9/4, so the base currents of Q1 and Qr1 drop equal voltages.
* The length is taken to the 5 nm drawing grid, 1 nm under the sized 1.466 um,
* because the kit draws an off-grid body from the exact value.
XRBR    VB    BR1   VSS         rppd w=2u l=1.465u b=0
XQR1A   VB    BR1   VSS   VSS   npn13G2 Nx=1
XQR1B   VB    BR1   VSS   VSS   npn13G2 Nx=1
XQR1C   VB    BR1   VSS   VSS   npn13G2 Nx=1
XQR1D   VB    BR1   VSS   VSS   npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Q2, common base
* ------------------------------------------------------------------------------

* Nx=10 lowers Vbe2 for the collector-base headroom of Q1 (design notes 1.13)
XQ2     OUT   VCAS  MID   VSS   npn13G2 Nx=10

* ------------------------------------------------------------------------------
* Shunt peaking
* ------------------------------------------------------------------------------

* Smallest MIM, 2.3 fF, because S11 at 32 GHz binds (design notes 1.3)
XCPK    IN    VSS               cap_cmim w=1.2u l=1.2u

* ------------------------------------------------------------------------------
* Cascode base bypass
* ------------------------------------------------------------------------------

* 0.6 pF behind 20 ohm of damping (design notes 1.4)
XRBY    VCAS  BYP   VSS         rppd w=10u l=0.5u b=0
XCBY    BYP   VSS               cap_cmim w=20u l=20u

* ------------------------------------------------------------------------------
* Midpoint bleed
* ------------------------------------------------------------------------------

* 9.9 kohm, holds Q1's Vce with the reference off (design notes 1.6)
XRBL    MID   VSS   VSS         rppd w=0.5u l=19u b=0

* ------------------------------------------------------------------------------
* Operating-point start
* ------------------------------------------------------------------------------
.nodeset v(xq1a.t)=0 v(xq1b.t)=0 v(xq1c.t)=0
+        v(xq1d.t)=0 v(xq1e.t)=0 v(xq1f.t)=0
+        v(xq1g.t)=0 v(xq1h.t)=0 v(xq1i.t)=0
+        v(xq2.t)=0 v(xqr1a.t)=0 v(xqr1b.t)=0
+        v(xqr1c.t)=0 v(xqr1d.t)=0

.ends mssda_tier_in
