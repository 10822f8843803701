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

XRB2   vb2    b2     0      rppd w=1u l=19.08u b=0
VC2    c2     0      1.3
XQ301  c2  b2  0  0  npn13G2 Nx=1
XQ302  c2  b2  0  0  npn13G2 Nx=1
XQ303  c2  b2  0  0  npn13G2 Nx=1
XQ304  c2  b2  0  0  npn13G2 Nx=1
XQ305  c2  b2  0  0  npn13G2 Nx=1
XQ306  c2  b2  0  0  npn13G2 Nx=1
XQ307  c2  b2  0  0  npn13G2 Nx=1
XQ308  c2  b2  0  0  npn13G2 Nx=1
XQ309  c2  b2  0  0  npn13G2 Nx=1
XQ310  c2  b2  0  0  npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------
* Every code's operating point starts near its solution, as in the macro
* testbench, with the unit drains at the level of their code bit and the Q3
* copies at no temperature rise, so that it converges without gmin stepping.
.nodeset v(iref)={vdd - 1.1} v(vgp)={vdd - 1.1} v(vb1)=0.83 v(vb2)=0.8 v(i2)=0.9
.nodeset v(xdac.d4)={0.02 + 0.85*bit4} v(xdac.d3)={0.02 + 0.85*bit3}
+        v(xdac.d2)={0.02 + 0.85*bit2} v(xdac.d1)={0.02 + 0.85*bit1}
+        v(xdac.d0)={0.02 + 0.85*bit0}
.nodeset v(xq301.t)=0 v(xq302.t)=0 v(xq303.t)=0 v(xq304.t)=0 v(xq305.t)=0
+        v(xq306.t)=0 v(xq307.t)=0 v(xq308.t)=0 v(xq309.t)=0 v(xq310.t)=0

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
