mssda emitter current sharing
* ==============================================================================
* emitters.sp    Emitter current spread within Q1 and Q3, code 31
* ==============================================================================
* The kit divides each instance's thermal resistance by its drawn area, so
* every emitter of a device settles at the same temperature and the simulated
* spread is the area spread alone. In silicon the thermal resistance is set by
* the emitter's geometry, and the spread grows by 1/(1 - G) with the loop gain
* G of one emitter. G is taken from two copies of an emitter at its own base
* and collector voltages, with the card's thermal resistance scaled by 0.95
* and 1.05: d(ln Ic)/d(scale) at 1 is G/(1 - G).

.param code = 31
.param tone = 0
.param ramp = 0.2u
.param reference = 1
.include netlist/mssda.spice
.include benches/testbench.spice

* ------------------------------------------------------------------------------
* Emitter copies
* ------------------------------------------------------------------------------
* mm_ok = 0 leaves the copies at the nominal area, so that their ratio holds
* the thermal scaling alone.

E1B     c1b     0       xdut.in1 0 1
E1C     c1c     0       xdut.xtier1.mid 0 1
V1L     c1c     c1l     0
V1H     c1c     c1h     0
X1L     c1l     c1b     0       0       npn13G2 Nx=1 selft=0.95 mm_ok=0
X1H     c1h     c1b     0       0       npn13G2 Nx=1 selft=1.05 mm_ok=0

E3B     c3b     0       xdut.xtier2.b3 0 1
E3C     c3c     0       xdut.xtier2.mid 0 1
V3L     c3c     c3l     0
V3H     c3c     c3h     0
X3L     c3l     c3b     0       0       npn13G2 Nx=1 selft=0.95 mm_ok=0
X3H     c3h     c3b     0       0       npn13G2 Nx=1 selft=1.05 mm_ok=0

.control

* ------------------------------------------------------------------------------
* Emitter instances
* ------------------------------------------------------------------------------
* The bench command fills in the units under the names that the schematic or
* the extraction gives them.

set q1 = ( {units mssda_tier_in mid in vss} )
set q3 = ( {units mssda_tier_out mid b3 vss} )

tran 5n 6u 0 5n uic
let last = length(time) - 1

* ------------------------------------------------------------------------------
* Q1
* ------------------------------------------------------------------------------
* Device values read after a transient are those of its last point.

let count = 0
let total = 0
let largest = 0
let power = 0
let rise = 0
foreach unit $q1
  let current = @q.xdut.xtier1.{$unit}.qnpn13g2[ic]
  let count = count + 1
  let total = total + current
  let largest = max(largest, current)
  let power = max(power, @q.xdut.xtier1.{$unit}.qnpn13g2[p])
  let rise = max(rise, v(xdut.xtier1.{$unit}.t)[last])
end
let share = largest * count / total
let slope = ln(i(V1H)[last] / i(V1L)[last]) / 0.1
let loop = slope / (1 + slope)
let thermal = 1 + (share - 1) / (1 - loop)
let power = 1000 * power
echo "q1_share = $&share"
echo "q1_loop_gain = $&loop"
echo "q1_share_thermal = $&thermal"
echo "q1_power_mw = $&power"
echo "q1_rise_k = $&rise"

* ------------------------------------------------------------------------------
* Q3
* ------------------------------------------------------------------------------

let count = 0
let total = 0
let largest = 0
let power = 0
let rise = 0
foreach unit $q3
  let current = @q.xdut.xtier2.{$unit}.qnpn13g2[ic]
  let count = count + 1
  let total = total + current
  let largest = max(largest, current)
  let power = max(power, @q.xdut.xtier2.{$unit}.qnpn13g2[p])
  let rise = max(rise, v(xdut.xtier2.{$unit}.t)[last])
end
let share = largest * count / total
let slope = ln(i(V3H)[last] / i(V3L)[last]) / 0.1
let loop = slope / (1 + slope)
let thermal = 1 + (share - 1) / (1 - loop)
let power = 1000 * power
echo "q3_share = $&share"
echo "q3_loop_gain = $&loop"
echo "q3_share_thermal = $&thermal"
echo "q3_power_mw = $&power"
echo "q3_rise_k = $&rise"
.endc
.end
