trim DAC into the tier-2 reference, all 32 codes
* ==============================================================================
* dac.sp    Trim DAC current over every code
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------

VSUP   vsup   0      {vdd}
LGRID  vsup   vgrid  0.2n
RGRID  vgrid  vcc    0.1

BREF   iref   0      I = 100u*(temper + 273.15)/300.15 * max(0, min(1, v(iref)/0.3))
RREF   iref   0      1meg

* ------------------------------------------------------------------------------
* Trim pins
* ------------------------------------------------------------------------------
* The code is a parameter, set by alterparam in the sweep below.

.param code = 0
.param bit4 = {floor(code/16)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}
VT4    t4s    0      {vdd*bit4}
VT3    t3s    0      {vdd*bit3}
VT2    t2s    0      {vdd*bit2}
VT1    t1s    0      {vdd*bit1}
VT0    t0s    0      {vdd*bit0}
RT4    t4s    trim4  1k
RT3    t3s    trim3  1k
RT2    t2s    trim2  1k
RT1    t1s    trim1  1k
RT0    t0s    trim0  1k

* ------------------------------------------------------------------------------
* DAC, bias block and tier-2 load
* ------------------------------------------------------------------------------

XDAC   trim4 trim3 trim2 trim1 trim0 vgp i2 vcc 0  mssda_trim_dac
VI2    i2     i2b    0
XBIAS  iref i2b vb1 vb2 vgp vcc 0                  mssda_bias

* Both tier cells, whose references Qr1 and Qr2 sink I1 and I2, with their
* outputs on VCC and their cascode bases from the divider. Tier 1 has its
* bases fed through Rtin from VB1, tier 2 its Cc plate on VCC.
XDIV   vcas1  vcas2  vcc    0       mssda_divider
XRTIN  vb1    b1     0      rppd w=4u l=1.27u b=0
XTIN   b1     vcc    vcas1  vb1    0       mssda_tier_in
XTOUT  vcc    vcc    vcas2  vb2    0       mssda_tier_out

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------
* Every code's operating point starts near its solution, as in the macro
* testbench, with the unit drains at the level of their code bit, so that it
* converges without gmin stepping. The tier cell starts its own thermal nodes.
.nodeset v(iref)={vdd - 1.1} v(vgp)={vdd - 1.1} v(vb1)=0.86 v(vb2)=0.79 v(i2)=0.9
.nodeset v(b1)=0.86 v(xtin.br1)=0.86 v(xtin.mid)=1.06 v(xtout.br2)=0.78
+        v(xtout.b3)=0.78 v(xtout.mid)=1.2 v(xdiv.vd)=0.87 v(xdiv.vm)=0.85
+        v(xdiv.vq)=0.94 v(xdiv.vx)=1.79 v(vcas1)=1.91 v(vcas2)=2.07
.nodeset v(xdac.d4)={0.02 + 0.85*bit4} v(xdac.d3)={0.02 + 0.85*bit3}
+        v(xdac.d2)={0.02 + 0.85*bit2} v(xdac.d1)={0.02 + 0.85*bit1}
+        v(xdac.d0)={0.02 + 0.85*bit0}

.control
setplot const
let current = vector(32)
let index = 0
while index < 32
  alterparam code = $&const.index
  reset
  op
  let const.current[const.index] = i(vi2)
  let const.index = const.index + 1
end
setplot const

* Summary
let ratio = current[1,31] / current[0,30]
let i2_code0_ua = current[0]*1e6
let i2_code12_ua = current[12]*1e6
let i2_code31_ua = current[31]*1e6
let step_max = vecmax(ratio)
let step_min = vecmin(ratio)
let monotonic = step_min gt 1
echo "i2_code0_ua = $&i2_code0_ua"
echo "i2_code12_ua = $&i2_code12_ua"
echo "i2_code31_ua = $&i2_code31_ua"
echo "step_max = $&step_max"
echo "step_min = $&step_min"
echo "monotonic = $&monotonic"
.endc
.end
