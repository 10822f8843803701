M-SSDA output tier bench
* ==============================================================================
* tier_out.sp    Output-tier bias point and 10 GHz figures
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

* The input tier loads VB1 as in the macro, its output on VCC
XRTIN   VB1     TIN     0       rppd w=4u l=1.27u b=0
XTIN    TIN     VCC     VCAS1   VB1     0       mssda_tier_in

* Trim pins through 1 kohm, code 12 unless the control block moves it
.param code = 12
.param bit4 = {floor(code/16)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}
VT4     T4      0       {vdd*bit4}
VT3     T3      0       {vdd*bit3}
VT2     T2      0       {vdd*bit2}
VT1     T1      0       {vdd*bit1}
VT0     T0      0       {vdd*bit0}
RT4     T4      TRIM4   1k
RT3     T3      TRIM3   1k
RT2     T2      TRIM2   1k
RT1     T1      TRIM1   1k
RT0     T0      TRIM0   1k
XDAC    TRIM4   TRIM3   TRIM2   TRIM1   TRIM0   VGP     I2      VCC     0       mssda_trim_dac

* ------------------------------------------------------------------------------
* Input, as in the macro
* ------------------------------------------------------------------------------
* The intermediate line with its two terminations, driven by a 50 ohm source
* through 100 pF

XRINTA  VCC     MIDA    0       rppd w=4u l=1.242u b=0
XRSA    VCC     MIDA    0       rsil w=1u l=78.88u b=0
XLMA    MIDA    INX     mssda_ind ind=0.155n
XLMB    INX     MIDB    mssda_ind ind=0.155n
XRINTB  MIDB    VCC     0       rppd w=4u l=1.242u b=0
XRSB    MIDB    VCC     0       rsil w=1u l=78.88u b=0

VSIG    SIG     0       dc 0 ac 1
RSIG    SIG     SIGR    50
CBLK1   SIGR    INX     100p
VSIN    INX     IN      0

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

VSCAS   VCAS2   CAS     0
XDUT    IN      OUT     CAS     VB2     0       mssda_tier_out
VSOUT   OUT     OUTX    dc 0 ac 0

* ------------------------------------------------------------------------------
* Load, as in the macro
* ------------------------------------------------------------------------------
* Rout to VCC, and the 50 ohm port through 100 pF with its bias choke

XROUT   VCC     MIDO    0       rppd w=8u l=2.65u b=0
XLO1    MIDO    OUTX    mssda_ind ind=0.092n
XLO2    OUTX    RFOUT   mssda_ind ind=0.188n
LCHOKE  VCC     RFOUT   1u
CBLK2   RFOUT   LOAD    100p
RLOAD   LOAD    0       50

* Bleed replica, so that Ic2 is read without probing devices
BREP    REP     0       V = v(xdut.mid)
XREP    REP     0       0       rppd w=0.5u l=19u b=0

* ------------------------------------------------------------------------------
* Operating-point start
* ------------------------------------------------------------------------------
* The bias blocks start near their solution, as in the macro testbench, with
* the unit drains at the level of their code bit.

.nodeset v(IREF)=1.40 v(VGP)=1.40 v(VB1)=0.86 v(xtin.br1)=0.86 v(VB2)=0.79
+        v(xdut.br2)=0.78 v(I2)=0.86 v(xdiv.vd)=0.87 v(xdiv.vm)=0.85
+        v(xdiv.vq)=0.94 v(xdiv.vx)=1.79 v(VCAS1)=1.91 v(VCAS2)=2.07
.nodeset v(CAS)=2.07 v(INX)=2.23 v(IN)=2.23 v(xdut.b3)=0.78 v(xdut.mid)=1.20
+        v(TIN)=0.86 v(xtin.mid)=1.06
+        v(OUT)=2.50 v(OUTX)=2.50
+        v(xdac.d4)={0.02 + 0.85*bit4} v(xdac.d3)={0.02 + 0.85*bit3}
+        v(xdac.d2)={0.02 + 0.85*bit2} v(xdac.d1)={0.02 + 0.85*bit1}
+        v(xdac.d0)={0.02 + 0.85*bit0}

.control

* Operating point at codes 0 and 31
alterparam code = 0
reset
op
let ic2_code0_ma = 1000*(i(VSCAS) + i(BREP) - i(VSOUT))
print ic2_code0_ma
destroy all
alterparam code = 31
reset
op
let ic2_code31_ma = 1000*(i(VSCAS) + i(BREP) - i(VSOUT))
print ic2_code31_ma
destroy all

* Operating point at code 12
alterparam code = 12
reset
op
let ic2_ma = 1000*(i(VSCAS) + i(BREP) - i(VSOUT))
let ic_q4_ma = -1000*i(VSOUT)
let vce_q3_v = v(xdut.mid)
let vce_q4_v = v(OUT) - v(xdut.mid)
let vcas_v = v(CAS)
let vbase_v = v(xdut.b3)
print ic2_ma ic_q4_ma vce_q3_v vce_q4_v vcas_v vbase_v
destroy all

* Input side at 10 GHz, through Cc
ac lin 1 10e9 10e9
let yin = i(VSIN)/v(IN)
let cin_ff = 1e15*imag(yin)/(2*pi*10e9)
let gin_ms = 1000*real(yin)
let gm_ms = 1000*mag(i(VSOUT)/v(IN))
print cin_ff gin_ms gm_ms
set gm_10g = "$&gm_ms"
destroy all

* Transfer at the band edge, which Cc's division, B3 and MID set
ac lin 1 32e9 32e9
let gm_32g_ms = 1000*mag(i(VSOUT)/v(IN))
let gm_droop_db = 20*log10(gm_32g_ms/$gm_10g)
print gm_32g_ms gm_droop_db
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

* IREF absent, so that Q3 is off and its collector hangs from the bleed
alterparam iref_on = 0
reset
op
let vce_q3_noref_v = v(xdut.mid)
let vce_q4_noref_v = v(OUT) - v(xdut.mid)
print vce_q3_noref_v vce_q4_noref_v

.endc

.end
