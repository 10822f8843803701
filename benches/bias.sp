bias block with its tier loads, code 12
* ==============================================================================
* bias.sp    Bias mirrors loaded as in the macro
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
* The PTAT sink needs 0.3 V across it like the transistor that it stands for,
* so it cannot drive the pin below ground while VCC ramps.

VSUP   vsup   0      pwl(0 0 1u {vdd})
LGRID  vsup   vgrid  0.2n
RGRID  vgrid  vcc    0.1
VMBIAS vcc    vccb   0

BREF   iref   0      I = 100u*(temper + 273.15)/300.15 * max(0, min(1, v(iref)/0.3))
RREF   iref   0      1meg

* ------------------------------------------------------------------------------
* Trim DAC at code 12
* ------------------------------------------------------------------------------

VT4    t4s    0      0
VT3    t3s    0      pwl(0 0 1u {vdd})
VT2    t2s    0      pwl(0 0 1u {vdd})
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

XBIAS  iref i2 vb1 vb2 vgp vccb 0                  mssda_bias

* ------------------------------------------------------------------------------
* Tier-1 load, Rtin and 9 emitters
* ------------------------------------------------------------------------------

XRTIN  vb1    b1     0      rppd w=2u l=0.5u b=0
VC1    c1     0      1.2
XQ101  c1  b1  0  0  npn13G2 Nx=1
XQ102  c1  b1  0  0  npn13G2 Nx=1
XQ103  c1  b1  0  0  npn13G2 Nx=1
XQ104  c1  b1  0  0  npn13G2 Nx=1
XQ105  c1  b1  0  0  npn13G2 Nx=1
XQ106  c1  b1  0  0  npn13G2 Nx=1
XQ107  c1  b1  0  0  npn13G2 Nx=1
XQ108  c1  b1  0  0  npn13G2 Nx=1
XQ109  c1  b1  0  0  npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Tier-2 load, RB2 and 10 emitters
* ------------------------------------------------------------------------------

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
* Settled reading
* ------------------------------------------------------------------------------
* The npn13G2 thermal time constant is about 5 us, so the reading is taken
* 28 us after the ramp.

.option method=gear
.control
tran 20n 30u 0 20n uic
let ic1_ma = -i(vc1)*1e3
let ic2_ma = -i(vc2)*1e3
let icc_ma = i(vmbias)*1e3
meas tran ic1_ma  avg ic1_ma  from=29u to=30u
meas tran ic2_ma  avg ic2_ma  from=29u to=30u
meas tran vb1_v   avg v(vb1)  from=29u to=30u
meas tran vb2_v   avg v(vb2)  from=29u to=30u
meas tran viref_v avg v(iref) from=29u to=30u
meas tran icc_ma  avg icc_ma  from=29u to=30u
.endc
.end
