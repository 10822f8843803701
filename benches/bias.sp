bias block with its tier loads, code 12
* ==============================================================================
* bias.sp    Bias mirrors loaded as in the macro
* ==============================================================================

* Blocks that stay schematic in the core's configuration. Where a
* configuration lists them as cells, signoff drops these copies.
.include cells/mssda_divider.spice
.include cells/mssda_trim_dac.spice

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
* The PTAT sink needs 0.3 V across it like the transistor that it stands for,
* so it cannot drive the pin below ground while VCC ramps.

VSUP   vsup   0      dc {vdd} pwl(0 0 1u {vdd})
LGRID  vsup   vgrid  0.2n
RGRID  vgrid  vcc    0.1
VMBIAS vcc    vccb   0

BREF   irefs  0      I = 100u*(temper + 273.15)/300.15 * max(0, min(1, v(irefs)/0.3))
VMREF  iref   irefs  0
RREF   iref   0      1meg

* ------------------------------------------------------------------------------
* Trim DAC at code 12
* ------------------------------------------------------------------------------

VT4    t4s    0      0
VT3    t3s    0      dc {vdd} pwl(0 0 1u {vdd})
VT2    t2s    0      dc {vdd} pwl(0 0 1u {vdd})
VT1    t1s    0      0
VT0    t0s    0      0
RT4    t4s    trim4  1k
RT3    t3s    trim3  1k
RT2    t2s    trim2  1k
RT1    t1s    trim1  1k
RT0    t0s    trim0  1k

XDAC   trim4 trim3 trim2 trim1 trim0 vgp i2 vcc 0  mssda_trim_dac

* ------------------------------------------------------------------------------
* Bias block
* ------------------------------------------------------------------------------

XBIAS  iref i2 vb1f vb2f vgp vccb 0                mssda_bias

* Feed currents I1 and I2, read between the bias block and its loads
VMB1   vb1f   vb1    0

* AC probe of VB1, which returns the input termination to ground
IVB1   0      vb1    dc 0 ac 1
VMB2   vb2f   vb2    0

* ------------------------------------------------------------------------------
* Loads: both tier cells, whose references Qr1 and Qr2 take the feeds
* ------------------------------------------------------------------------------
* Tier 1 has its bases fed through Rtin from VB1 and tier 2 its Cc plate on
* VCC, both cascodes from the divider and their outputs on VCC.

XDIV   vcas1  vcas2  vcc    0       mssda_divider
XRTIN  vb1    b1     0      rppd w=4u l=1.27u b=0
VC1    c1     0      {vdd}
XTIN   b1     c1     vcas1  vb1    0       mssda_tier_in
VC2    c2     0      {vdd}
XTOUT  vcc    c2     vcas2  vb2    0       mssda_tier_out

* ------------------------------------------------------------------------------
* Operating-point start
* ------------------------------------------------------------------------------
* The AC probe of VB1 below solves an operating point at full supply and code
* 12. Left to ngspice's own start it went through gmin stepping, with a NaN
* from the npn13G2 thermal model at slow_hot, so it starts near its solution
* as in the dac bench, with the drains of bits 3 and 2 high. Under uic a
* nodeset is taken as an initial condition, so the start is scaled by start,
* which stays 0 through the unpowered transient and is set to 1 before the
* probe.

.param start = 0
.nodeset v(iref)={start*(vdd - 1.1)} v(vgp)={start*(vdd - 1.1)} v(vb1)={start*0.86}
+        v(vb2)={start*0.79} v(i2)={start*0.86} v(b1)={start*0.86}
.nodeset v(xtin.br1)={start*0.86} v(xtin.mid)={start*1.06} v(xtout.br2)={start*0.78}
+        v(xtout.b3)={start*0.78} v(xtout.mid)={start*1.23}
.nodeset v(xdiv.vd)={start*0.87} v(xdiv.vm)={start*0.85} v(xdiv.vq)={start*0.94}
+        v(xdiv.vx)={start*1.79} v(vcas1)={start*1.91} v(vcas2)={start*2.07}
.nodeset v(xdac.d4)={start*0.02} v(xdac.d3)={start*0.87} v(xdac.d2)={start*0.87}
+        v(xdac.d1)={start*0.02} v(xdac.d0)={start*0.02}

* ------------------------------------------------------------------------------
* Settled reading
* ------------------------------------------------------------------------------
* The npn13G2 thermal time constant is about 5 us, so the reading is taken
* 28 us after the ramp.

.option method=gear
.control
tran 20n 30u 0 20n uic
* Cascode output currents: Ic1 and Ic2 with the midpoint bleeds added
let iout1_ma = -i(vc1)*1e3
let iout2_ma = -i(vc2)*1e3
let i1_ma = i(vmb1)*1e3
let i2_ma = i(vmb2)*1e3
let icc_ma = i(vmbias)*1e3
meas tran iout1_ma avg iout1_ma from=29u to=30u
meas tran iout2_ma avg iout2_ma from=29u to=30u
meas tran i1_ma   avg i1_ma   from=29u to=30u
meas tran i2_ma   avg i2_ma   from=29u to=30u
meas tran iref_a  avg i(vmref) from=29u to=30u
let i1_ratio = i1_ma/(iref_a*1e3)
print i1_ratio
meas tran vb1_v   avg v(vb1)  from=29u to=30u
meas tran vb2_v   avg v(vb2)  from=29u to=30u
meas tran viref_v avg v(iref) from=29u to=30u
meas tran icc_ma  avg icc_ma  from=29u to=30u

* VB1 impedance at 1 GHz, from the operating point at full supply
alterparam start = 1
reset
op
ac lin 1 1e9 1e9
let zvb1_ohm = mag(v(vb1))
print zvb1_ohm
.endc
.end
