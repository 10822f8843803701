* ==============================================================================
* mssda.spice    Two-tier M-SSDA macro with its three lines
* ==============================================================================

.subckt mssda RFIN RFOUT VCC VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 route=0.1n

* ------------------------------------------------------------------------------
* Supply feed and decoupling
* ------------------------------------------------------------------------------
* The decoupling sits outside the drawn core. The 10 ohm in series with the
* large capacitor damps its resonance with the supply feed. Undamped, the
* least Rollett K falls from about 130 to 30.

* Estimated route inductance of the supply feed
LRVCC   VCC     VCCL    {route}
XCDA    VCCL    DECA                cap_cmim w=60u l=60u
XRDA    DECA    VSS     VSS         rppd w=20u l=0.5u b=0
XCDB    VCCL    VSS                 cap_cmim w=20u l=20u

* ------------------------------------------------------------------------------
* Bias, cascode bases and trim
* ------------------------------------------------------------------------------

XBIAS   IREF    I2      VB1R    VB2R    VGP     VCCL    VSS     mssda_bias
XDIV    VCAS1R  VCAS2R  VCCL    VSS     mssda_divider
XDAC    TRIM4   TRIM3   TRIM2   TRIM1   TRIM0   VGP     I2      VCCL    VSS     mssda_trim_dac

* Estimated route inductance from the bias blocks to the tiers, 0.1 nH each
* unless a bench sweeps route
LRVB1   VB1R    VB1     {route}
LRVB2   VB2R    VB2     {route}
LRVC1   VCAS1R  VCAS1   {route}
LRVC2   VCAS2R  VCAS2   {route}

* ------------------------------------------------------------------------------
* Input line
* ------------------------------------------------------------------------------
* Rtin is 100 ohm, set by S11 at 1 GHz. Lin1 and Lin2 (0.41 nH in all) are
* about 0.4 Rtin^2 C for the 105 fF at IN1, a scaled line as in SSDA and
* matrix SSDA in InP DHBT, section III.A. The larger half sits on the
* termination side, where it also cuts the noise of Rtin above 10 GHz.
* Rtin returns to VB1 without a local capacitor. A 0.6 to 2.4 pF capacitor
* there moved S11, flatness and noise figure by 0.1 dB or less, because the
* bias block's own bypass holds VB1 down through the route.

XLIN1   RFIN    IN1     mssda_ind   ind=0.155n
XLIN2   IN1     TRM1    mssda_ind   ind=0.25n
XRTIN   TRM1    VB1     VSS         rppd w=4u l=1.27u b=0

XTIER1  IN1     OUT1    VCAS1   VSS     mssda_tier_in

* ------------------------------------------------------------------------------
* Intermediate line
* ------------------------------------------------------------------------------
* Each Rint is 120 ohm, for a tier-1 gain Gm1 Rint/2 near 4.4. L is about
* 0.9 Rint^2 C for the 105 fF at OUT1.

XRINTA  VCCL    MIDA    VSS         rppd w=4u l=1.58u b=0
XLMA    MIDA    OUT1    mssda_ind   ind=0.66n
XLMB    OUT1    MIDB    mssda_ind   ind=0.66n
XRINTB  MIDB    VCCL    VSS         rppd w=4u l=1.58u b=0

XTIER2  OUT1    OUT2    VCAS2   VB2     VSS     mssda_tier_out

* ------------------------------------------------------------------------------
* Output line
* ------------------------------------------------------------------------------
* Rout is 75 ohm, above 50 ohm for gain. The gain is taken here rather than
* at Rint, because the intermediate line's RC sets the flatness spread over
* the corners. S22 at low frequency stays near -14 dB, and the output node
* carries only about 20 fF, so both halves are a few tens of pH.

XROUT   VCCL    MIDO    VSS         rppd w=8u l=2.04u b=0
XLO1    MIDO    OUT2    mssda_ind   ind=0.05n
XLO2    OUT2    RFOUT   mssda_ind   ind=0.07n

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------
* Ideal capacitors, estimates of the routes between the core and the lines.
* The decoupling capacitors have their bottom plates on VSS, and the Cc
* bottom plate is estimated in the output tier.

CWIN1   IN1     VSS     8f
CWOUT1  OUT1    VSS     8f
CWOUT2  OUT2    VSS     8f
CWRFI   RFIN    VSS     5f
CWRFO   RFOUT   VSS     5f

.ends mssda
