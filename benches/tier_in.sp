M-SSDA input tier bench
* ==============================================================================
* tier_in.sp    Input-tier bias point and 10 GHz figures
* ==============================================================================

* Blocks that stay schematic in the core's configuration. Where a
* configuration lists them as cells, signoff drops these copies.
.include cells/mssda_divider.spice
.include cells/mssda_trim_dac.spice

* ------------------------------------------------------------------------------
* Supply, reference and bias blocks
* ------------------------------------------------------------------------------

VDD     VDDS    0       {vdd}
LGRID   VDDS    GRID    0.2n
RGRID   GRID    VCC     0.1

* The reference is removed at the end to show the blocks with IREF absent
.param iref_on = 1
BREF    IREF    0       I = iref_on*100u*(temper + 273.15)/300.15
RREF    IREF    0       {iref_on > 0.5 ? 1meg : 1t}

XBIAS   IREF    I2      VB1     VB2     VGP     VCC     0       mssda_bias
XDIV    VCAS1   VCAS2   VCC     0       mssda_divider
XDAC    0       VCC     VCC     0       0       VGP     I2      VCC     0       mssda_trim_dac

* ------------------------------------------------------------------------------
* Input, as in the macro
* ------------------------------------------------------------------------------
* A 50 ohm source through 100 pF, and Rtin returning to VB1

VSIG    SIG     0       dc 0 ac 1
RSIG    SIG     SIGR    50
CBLK1   SIGR    INX     100p
XRTIN   INX     VB1     0       rppd w=4u l=1.27u b=0
VSIN    INX     IN      0

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

VSCAS   VCAS1   CAS     0
XDUT    IN      OUT     CAS     VB1     0       mssda_tier_in
VSOUT   OUT     OUTX    dc 0 ac 0

* ------------------------------------------------------------------------------
* Load, as in the macro
* ------------------------------------------------------------------------------
* The series-peaking inductor, the intermediate line with its two
* terminations, and the output tier at code 12 behind it

XLCC    OUTX    LINE    mssda_ind ind=0.31n
XRCC    OUTX    LINE    0       rppd w=2u l=0.656u b=0
XRINTA  VCC     MIDA    0       rppd w=4u l=1.242u b=0
XRSA    VCC     MIDA    0       rsil w=1u l=78.88u b=0
XLMA    MIDA    LINE    mssda_ind ind=0.155n
XLMB    LINE    MIDB    mssda_ind ind=0.155n
XRINTB  MIDB    VCC     0       rppd w=4u l=1.242u b=0
XRSB    MIDB    VCC     0       rsil w=1u l=78.88u b=0
XLOAD   LINE    OUT2    VCAS2   VB2     0       mssda_tier_out
XROUT   VCC     OUT2    0       rppd w=8u l=2.65u b=0

* Bleed replica, so that Ic1 is read without probing devices
BREP    REP     0       V = v(xdut.mid)
XREP    REP     0       0       rppd w=0.5u l=19u b=0

* ------------------------------------------------------------------------------
* Operating-point start
* ------------------------------------------------------------------------------
* The bias blocks start near their solution, as in the macro testbench, with
* the unit drains at the level of their code bit.

.nodeset v(IREF)=1.40 v(VGP)=1.40 v(VB1)=0.86 v(xdut.br1)=0.86 v(VB2)=0.79
+        v(xload.br2)=0.78 v(I2)=0.86 v(xdiv.vd)=0.87 v(xdiv.vm)=0.85
+        v(xdiv.vq)=0.94 v(xdiv.vx)=1.79 v(VCAS1)=1.91 v(VCAS2)=2.07
.nodeset v(CAS)=1.91 v(IN)=0.86 v(INX)=0.86 v(xdut.mid)=1.06 v(OUT)=2.22
+        v(OUTX)=2.22 v(LINE)=2.23 v(xload.b3)=0.78 v(xload.mid)=1.20
+        v(xdac.d4)=0.02 v(xdac.d3)=0.87 v(xdac.d2)=0.87 v(xdac.d1)=0.02
+        v(xdac.d0)=0.02

.control

* Operating point
op
let ic1_ma = 1000*(i(VSCAS) + i(BREP) - i(VSOUT))
let ic_q2_ma = -1000*i(VSOUT)
let vce_q1_v = v(xdut.mid)
let vce_q2_v = v(OUT) - v(xdut.mid)
let vcas_v = v(CAS)
let vbase_v = v(IN)
let vcb_q1_v = v(xdut.mid) - v(IN)
let vcb_q2_v = v(OUT) - v(CAS)
print ic1_ma ic_q2_ma vce_q1_v vce_q2_v vcas_v vbase_v vcb_q1_v vcb_q2_v
destroy all

* Input side at 10 GHz
ac lin 1 10e9 10e9
let yin = i(VSIN)/v(IN)
let cin_ff = 1e15*imag(yin)/(2*pi*10e9)
let gin_ms = 1000*real(yin)
let gm_ms = 1000*mag(i(VSOUT)/v(IN))
print cin_ff gin_ms gm_ms
destroy all

* Output side at 10 GHz, driven from the load
alter @VSIG[acmag] = 0
alter @VSOUT[acmag] = 1
ac lin 1 10e9 10e9
let yout = -i(VSOUT)/v(OUT)
let cout_ff = 1e15*imag(yout)/(2*pi*10e9)
let gout_us = 1e6*real(yout)
print cout_ff gout_us
destroy all

* IREF absent, so that Q1 is off and its collector hangs from the bleed
alterparam iref_on = 0
reset
op
let vce_q1_noref_v = v(xdut.mid)
let vce_q2_noref_v = v(OUT) - v(xdut.mid)
print vce_q1_noref_v vce_q2_noref_v

.endc

.end
