* ==============================================================================
* mssda.spice    Two-tier M-SSDA macro with its three lines
* ==============================================================================

.subckt mssda RFIN RFOUT VCC VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 route=0.1n

* ------------------------------------------------------------------------------
* Supply feed and decoupling
* ------------------------------------------------------------------------------
* The decoupling sits outside the drawn core. The 10 ohm in series with the
* large capacitor damps its resonance with the supply feed (design notes 1.5).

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
* Rtin 100 ohm, set by S11 at 1 GHz. Lin1 and Lin2 hold S11 at 32 GHz with
* about 110 fF at IN1 (mssda.sizing, design notes 1.3).

XLIN1   RFIN    IN1     mssda_ind   ind=0.21n
XLIN2   IN1     TRM1    mssda_ind   ind=0.23n
XRTIN   TRM1    VB1     VSS         rppd w=4u l=1.27u b=0

XTIER1  IN1     OUT1    VCAS1   VSS     mssda_tier_in

* ------------------------------------------------------------------------------
* Intermediate line
* ------------------------------------------------------------------------------
* Rint 82 ohm and 0.27 nH a half put the node near 44 GHz with a Q near 0.9,
* for a tier-1 gain Gm1 Rint/2 of 4.9 (mssda.sizing).

XRINTA  VCCL    MIDA    VSS         rppd w=4u l=0.994u b=0
XLMA    MIDA    OUT1    mssda_ind   ind=0.27n
XLMB    OUT1    MIDB    mssda_ind   ind=0.27n
XRINTB  MIDB    VCCL    VSS         rppd w=4u l=0.994u b=0

XTIER2  OUT1    OUT2    VCAS2   VB2     VSS     mssda_tier_out

* ------------------------------------------------------------------------------
* Output line
* ------------------------------------------------------------------------------
* Rout 89 ohm, above 50 ohm for gain and held by S22 at res wcs

XROUT   VCCL    MIDO    VSS         rppd w=8u l=2.471u b=0
XLO1    MIDO    OUT2    mssda_ind   ind=0.09n
XLO2    OUT2    RFOUT   mssda_ind   ind=0.165n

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
