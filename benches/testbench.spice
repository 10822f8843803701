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
* ngspice starts every junction near its critical voltage, where the
* self-heated npn13G2 turns its temperature to NaN unless the start lies near
* the solution. A biased deck starts from the bias point at 27 C, with the
* reference, the tier-2 midpoint and the tier-1 collector following supply
* and code, and with the DAC unit drains, which have no DC path at the start,
* at the level that their code bit selects. The levels were chosen by a scan
* of operating points (design notes 5.4). A deck that ramps the supply starts
* unpowered with uic and needs no start.

.if (ramp == 0)
.nodeset v(iref)={vdd-1.12}        v(xdut.vgp)={vdd-1.12}
+        v(xdut.vb1r)=0.86         v(xdut.vb1)=0.86
+        v(xdut.xtier1.br1)=0.86    v(xdut.vb2r)=0.79
+        v(xdut.vb2)=0.79          v(xdut.i2)={0.80+0.005*code}
+        v(xdut.xtier2.b3)=0.78    v(xdut.xtier2.br2)=0.78
+        v(rfin)=0.86              v(xdut.in1)=0.86
+        v(xdut.trm1)=0.86         v(xdut.xdiv.vd)=0.87
+        v(xdut.xdiv.vm)=0.85      v(xdut.xdiv.vq)=0.94
+        v(xdut.xdiv.vx)=1.79      v(xdut.vcas1r)=1.91
+        v(xdut.vcas1)=1.91        v(xdut.vcas2r)=2.07
+        v(xdut.vcas2)=2.07        v(xdut.xtier1.mid)=1.06
+        v(xdut.xtier2.mid)={1.23-0.0021*code}
+        v(xdut.out1)={vdd-0.27}   v(xdut.out1c)={vdd-0.28}
.nodeset v(xdut.xdac.d4)={0.02 + 0.85*bit4} v(xdut.xdac.d3)={0.02 + 0.85*bit3}
+        v(xdut.xdac.d2)={0.02 + 0.85*bit2} v(xdut.xdac.d1)={0.02 + 0.85*bit1}
+        v(xdut.xdac.d0)={0.02 + 0.85*bit0}
.endif
