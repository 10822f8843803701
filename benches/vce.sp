mssda collector-emitter voltages, settled
* ==============================================================================
* vce.sp    Largest npn13G2 Vce, biased and with no reference
* ==============================================================================
* Each case starts from a supply ramp and is read at 6 us, once settled. With
* reference = 0 the chip reference stays off and only its 1 Mohm remains.

.param code = 0
.param tone = 0
.param ramp = 0.2u
.param reference = 1
.include netlist/mssda.spice
.include benches/testbench.spice

.control
let case = 0
while case < 3
  if case = 0
    alterparam code = 0
  end
  if case = 1
    alterparam code = 31
  end
  if case = 2
    alterparam code = 12
    alterparam reference = 0
  end
  reset
  tran 5n 6u 0 5n

  * Q1, Q2, Q3, Q4, Qr1, Qr2 and the divider diode
  let last = length(time) - 1
  let q1 = v(xdut.xtier1.mid)[last]
  let q2 = v(xdut.out1)[last] - q1
  let q3 = v(xdut.xtier2.mid)[last]
  let q4 = v(xdut.out2)[last] - q3
  let qr1 = v(xdut.vb1r)[last]
  let qr2 = v(xdut.vb2r)[last]
  let qd = v(xdut.xdiv.vd)[last]
  echo "case $&case: Q1 $&q1 Q2 $&q2 Q3 $&q3 Q4 $&q4 Qr1 $&qr1 Qr2 $&qr2 QD $&qd"
  let largest = max(max(max(q1, q2), max(q3, q4)), max(max(qr1, qr2), qd))
  if case = 0
    set worst0 = "$&largest"
  end
  if case = 1
    set worst1 = "$&largest"
  end
  if case = 2
    set worst2 = "$&largest"
  end
  let case = case + 1
end

let biased = max($worst0, $worst1)
echo "vce_max_v = $&biased"
echo "vce_noref_v = $worst2"
.endc
.end
