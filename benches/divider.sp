cascode-base divider with its cascode loads
* ==============================================================================
* divider.sp    Divider taps under cascode base current
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

VSUP   vsup   0      pwl(0 0 1u {vdd})
LGRID  vsup   vgrid  0.2n
RGRID  vgrid  vcc    0.1
VMDIV  vcc    vccd   0

XDIV   vcas1 vcas2 vccd 0  mssda_divider

* ------------------------------------------------------------------------------
* Cascode loads
* ------------------------------------------------------------------------------
* Each tap drives the base of its cascode device, whose emitter current is
* drawn by a PTAT sink standing for the common-emitter stage (IC1 of
* mssda.sizing for tier 1, Ic2 at code 31 for tier 2). Tier 1 has Rint/2 in
* its collector.

XRL1   vcc    c1     0      rppd w=4u l=0.362u b=0
XQ2    c1     vcas1  e1  0  npn13G2 Nx=10
BCE1   e1     0      I = 6.4m*(temper + 273.15)/300.15 * max(0, min(1, v(e1)/0.3))

XQ4    vcc    vcas2  e2  0  npn13G2 Nx=1
BCE2   e2     0      I = 1.37m*(temper + 273.15)/300.15 * max(0, min(1, v(e2)/0.3))

* ------------------------------------------------------------------------------
* Settled reading
* ------------------------------------------------------------------------------

.option method=gear
* signoff runs this deck as it stands, so the deck itself turns off ngspice's
* transient operating point. A point that gmin and source stepping cannot
* find then stops the run instead of passing a pseudo-transient end state.
.control
optran 1 1 1 0 10u 0
tran 20n 30u 0 20n uic
let idiv_ma = i(vmdiv)*1e3
meas tran vcas1_v avg v(vcas1) from=29u to=30u
meas tran vcas2_v avg v(vcas2) from=29u to=30u
meas tran idiv_ma avg idiv_ma  from=29u to=30u
.endc
.end
