* ==============================================================================
* testbench.spice    Ports, supply, reference and trim pins around the macro
* ==============================================================================
* Every deck of the macro sets code, tone, ramp and reference with .param and
* then includes this file unchanged, so that one seed draws the same mismatch
* sample in each deck. reference = 0 leaves the chip reference off.

.param bit4 = {floor(code/16)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}

* ------------------------------------------------------------------------------
* Supply and grid
* ------------------------------------------------------------------------------
* With ramp > 0 the supply rises from 0 V over ramp seconds in a transient.

.if (ramp > 0)
Vsupply  vsupply 0     dc {vdd} pwl(0 0 {ramp} {vdd})
.else
Vsupply  vsupply 0     dc {vdd}
.endif
Rgrid    vsupply vgrid 0.1
Lgrid    vgrid   vcc   0.2n

* ------------------------------------------------------------------------------
* RF ports
* ------------------------------------------------------------------------------
* The port resistances are noiseless, so .noise gives the noise factor of the
* macro directly. tone is the EMF amplitude of the 10 GHz transient source.

Vport1   port1 0       dc 0 ac 1 sin(0 {tone} 10e9) portnum 1 z0 50
Cblock1  port1 rfin    100p
Cblock2  rfout port2   100p
Vport2   port2 0       dc 0 ac 0 portnum 2 z0 50
Lchoke   vcc   rfout   1u

* ------------------------------------------------------------------------------
* PTAT reference sink and trim pins
* ------------------------------------------------------------------------------

* The sink needs 0.3 V across it, like a real one, so that it cannot pull the
* pin below ground. After a supply ramp it starts one ramp time later, so the
* macro first sees its supply with no reference current.
Biref    iref  0       I = {reference}*100u*(temper + 273.15)/300.15
+                          * max(0, min(1, v(iref)/0.3))
+                          * ({ramp} > 0 ? max(0, min(1, (time - {ramp})/{ramp})) : 1)
Riref    iref  0       1meg

Btrim4   drive4 0      V = {bit4}*v(vsupply)
Btrim3   drive3 0      V = {bit3}*v(vsupply)
Btrim2   drive2 0      V = {bit2}*v(vsupply)
Btrim1   drive1 0      V = {bit1}*v(vsupply)
Btrim0   drive0 0      V = {bit0}*v(vsupply)
Rtrim4   drive4 trim4  1k
Rtrim3   drive3 trim3  1k
Rtrim2   drive2 trim2  1k
Rtrim1   drive1 trim1  1k
Rtrim0   drive0 trim0  1k

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

Xdut     rfin rfout vcc 0 iref trim4 trim3 trim2 trim1 trim0 mssda

* ------------------------------------------------------------------------------
* Operating-point start
* ------------------------------------------------------------------------------
* ngspice starts every junction at its critical voltage, where the self-heated
* npn13G2 dissipates milliwatts and its thermal update runs away to NaN, so
* every thermal node starts at no rise. At the all-zero start every MOS of the
* trim DAC is off and the unit drains have no DC path, so they start at the
* level that the code selects. VB1 starts at 0.82 V, between the Qr1 collector
* voltages of the hot and cold corners, because at -20 C the iteration stalls
* with VB1 near VCC. A deck that ramps the supply starts unpowered and takes
* only the thermal start.

.nodeset v(xdut.xtier1.xq1a.t)=0 v(xdut.xtier1.xq1b.t)=0 v(xdut.xtier1.xq1c.t)=0
+        v(xdut.xtier1.xq1d.t)=0 v(xdut.xtier1.xq1e.t)=0 v(xdut.xtier1.xq1f.t)=0
+        v(xdut.xtier1.xq1g.t)=0 v(xdut.xtier1.xq1h.t)=0 v(xdut.xtier1.xq2.t)=0
.nodeset v(xdut.xtier2.xq3a.t)=0 v(xdut.xtier2.xq3b.t)=0 v(xdut.xtier2.xq3c.t)=0
+        v(xdut.xtier2.xq3d.t)=0 v(xdut.xtier2.xq3e.t)=0 v(xdut.xtier2.xq3f.t)=0
+        v(xdut.xtier2.xq3g.t)=0 v(xdut.xtier2.xq3h.t)=0 v(xdut.xtier2.xq3i.t)=0
+        v(xdut.xtier2.xq3j.t)=0 v(xdut.xtier2.xq4.t)=0
.nodeset v(xdut.xbias.xqr101.t)=0 v(xdut.xbias.xqr102.t)=0 v(xdut.xbias.xqr103.t)=0
+        v(xdut.xbias.xqr104.t)=0 v(xdut.xbias.xqr201.t)=0 v(xdut.xbias.xqr202.t)=0
+        v(xdut.xbias.xqr203.t)=0 v(xdut.xbias.xqr204.t)=0 v(xdut.xdiv.xqd.t)=0

.if (ramp == 0)
.nodeset v(xdut.xdac.d4)={0.02 + 0.85*bit4} v(xdut.xdac.d3)={0.02 + 0.85*bit3}
+        v(xdut.xdac.d2)={0.02 + 0.85*bit2} v(xdut.xdac.d1)={0.02 + 0.85*bit1}
+        v(xdut.xdac.d0)={0.02 + 0.85*bit0}
.nodeset v(xdut.vb1r)=0.82 v(xdut.vb1)=0.82 v(xdut.xbias.br1)=0.82
.endif
