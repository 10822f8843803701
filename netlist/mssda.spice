* ==============================================================================
* mssda.spice    Two-tier M-SSDA macro with its three lines
* ==============================================================================

.subckt mssda RFIN RFOUT VCC VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 route=0.1n
+ return1=0.45p return2=3.7p

* ------------------------------------------------------------------------------
* Supply feed and decoupling
* ------------------------------------------------------------------------------
* The decoupling sits outside the drawn core. VCCL is the RF return of Rint
* and Rout, so three 5.4 pF capacitors hold it low across the band, each
* behind 10 ohm that damps its resonance with the supply feed (design notes
* 1.5 and 1.16).

* Estimated route inductance of the supply feed
LRVCC   VCC     VCCL    {route}
XCDA    VCCL    DECA                cap_cmim w=60u l=60u
XRDA    DECA    VSS     VSS         rppd w=20u l=0.5u b=0
XCDB    VCCL    VSS                 cap_cmim w=20u l=20u
XCDC    VCCL    DECC                cap_cmim w=60u l=60u
XRDC    DECC    VSS     VSS         rppd w=20u l=0.5u b=0
XCDD    VCCL    DECD                cap_cmim w=60u l=60u
XRDD    DECD    VSS     VSS         rppd w=20u l=0.5u b=0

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
* Rtin 100 ohm, set by S11 at 1 GHz. The port end is a half-pi section with
* Cin (placed at the end of this file), which holds S11 at 32 GHz with about
* 108 fF at IN1. Lin2 above Lin1's share lifts the node at the band edge and
* keeps the termination's noise off it (design notes 8.4).

XLIN1   RFIN    IN1     mssda_ind   ind=0.28n
XLIN2   IN1     TRM1    mssda_ind   ind=0.24n
XRTIN   TRM1    VB1     VSS         rppd w=4u l=1.27u b=0

XTIER1  IN1     OUT1C   VCAS1   VB1R    VSS1    mssda_tier_in

* Emitter return drawn in the cell, from the Q1 emitters to the VSS pins along
* both rails (design notes 8.3). The macro's own VSS mesh is not drawn yet.
LRET1   VSS1    VSS     {return1}

* Series peaking, parts the Q2 collector from the line node. The 120 ohm
* damps Lcc, which otherwise turns the input negative near 50 GHz through the
* Q2 cascode (design notes 1.15).
XLCC    OUT1C   OUT1    mssda_ind   ind=0.31n
XRCC    OUT1C   OUT1    VSS         rppd w=2u l=0.656u b=0

* ------------------------------------------------------------------------------
* Intermediate line
* ------------------------------------------------------------------------------
* Rint 83.4 ohm a half, for a tier-1 gain Gm1 Rint/2 near 5 (mssda.sizing).
* Each half is rppd in parallel with rsil for +440 ppm/K, so the gain rises
* with temperature against the fall of gm and fT (design notes 1.13).

XRINTA  VCCL    MIDA    VSS         rppd w=4u l=1.242u b=0
XRSA    VCCL    MIDA    VSS         rsil w=1u l=78.88u b=0
XLMA    MIDA    OUT1    mssda_ind   ind=0.155n
XLMB    OUT1    MIDB    mssda_ind   ind=0.155n
XRINTB  MIDB    VCCL    VSS         rppd w=4u l=1.242u b=0
XRSB    MIDB    VCCL    VSS         rsil w=1u l=78.88u b=0

XTIER2  OUT1    OUT2    VCAS2   VB2     VSS2    mssda_tier_out

* Emitter return drawn in the cell, from the Q3 emitters through the end
* columns to the VSS pins along both rails (design notes 8.3)
LRET2   VSS2    VSS     {return2}

* ------------------------------------------------------------------------------
* Output line
* ------------------------------------------------------------------------------
* Rout 94.8 ohm, above 50 ohm for gain and held by S22 at res wcs

XROUT   VCCL    MIDO    VSS         rppd w=8u l=2.65u b=0
XLO1    MIDO    OUT2    mssda_ind   ind=0.092n
XLO2    OUT2    RFOUT   mssda_ind   ind=0.188n

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------
* Ideal capacitors, estimates of the routes between the core and the lines.
* The decoupling capacitors have their bottom plates on VSS, and the Cc
* bottom plate is estimated in the output tier.

CWIN1   IN1     VSS     8f
CWOUT1  OUT1    VSS     8f
CWOUT1C OUT1C   VSS     4f
CWOUT2  OUT2    VSS     8f
CWRFI   RFIN    VSS     5f
CWRFO   RFOUT   VSS     5f

* ------------------------------------------------------------------------------
* Input shunt capacitor
* ------------------------------------------------------------------------------
* Cin 35 fF, bottom plate on VSS, beside Lin1. It stands last, so that the
* devices above keep their order of mismatch draws.

XCIN    RFIN    VSS                 cap_cmim w=4.83u l=4.83u

.ends mssda
