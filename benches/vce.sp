mssda collector-emitter voltages, settled
* ==============================================================================
* vce.sp    npn13G2 voltages and currents against the card, settled
* ==============================================================================
* Each case starts from a supply ramp and is read at 6 us, once settled. With
* reference = 0 the chip reference stays off and only its 1 Mohm remains.
* Cases 0 and 1 (codes 0 and 31) are biased and give the card figures.

.param code = 0
.param tone = 0
.param ramp = 0.2u
.param reference = 1
.include netlist/mssda.spice
.include benches/testbench.spice

.control

* ------------------------------------------------------------------------------
* Device list
* ------------------------------------------------------------------------------
* Emitter counts (instances times Nx) of the RF devices, to be edited when the
* tiers are resized. The bench command fills in the units of Q1, Q3 and the
* references under the names that the schematic or the extraction gives them.

set emitters_q2 = 10
set emitters_q4 = 1
set emitters_qd = 1
set emitters_qm = 1
set emitters_qc = 1
set q1 = ( {units mssda_tier_in mid in vss} )
set q3 = ( {units mssda_tier_out mid b3 vss} )
set qr1 = ( {units mssda_tier_in vb br1 vss} )
set qr2 = ( {units mssda_tier_out vb br2 vss} )

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------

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
  tran 5n 6u 0 5n uic
  let last = length(time) - 1

  * Vce of Q1, Q2, Q3, Q4, Qr1, Qr2 and the divider devices
  let q1 = v(xdut.xtier1.mid)[last]
  let q2 = v(xdut.out1c)[last] - q1
  let q3 = v(xdut.xtier2.mid)[last]
  let q4 = v(xdut.out2)[last] - q3
  let qr1 = v(xdut.vb1r)[last]
  let qr2 = v(xdut.vb2)[last]
  let qd = v(xdut.xdiv.vd)[last]
  let qm = v(xdut.xdiv.vq)[last]
  let qc = v(xdut.xdiv.vx)[last] - qm
  echo "case $&case: Q1 $&q1 Q2 $&q2 Q3 $&q3 Q4 $&q4 Qr1 $&qr1 Qr2 $&qr2 QD $&qd QM $&qm QC $&qc"
  let largest = max(max(max(q1, q2), max(q3, q4)), max(max(qr1, qr2), max(max(qd, qm), qc)))
  if case = 0
    set worst0 = "$&largest"
  end
  if case = 1
    set worst1 = "$&largest"
  end
  if case = 2
    set worst2 = "$&largest"
  end

  if case < 2
    * Vbe
    let be1 = v(xdut.in1)[last]
    let be2 = v(xdut.vcas1)[last] - q1
    let be3 = v(xdut.xtier2.b3)[last]
    let be4 = v(xdut.vcas2)[last] - q3
    let ber1 = v(xdut.xtier1.br1)[last]
    let ber2 = v(xdut.xtier2.br2)[last]
    let bed = qd
    let bem = v(xdut.xdiv.vm)[last]
    let bec = qc

    * Vcb of the four RF devices
    let cb1 = q1 - be1
    let cb2 = q2 - be2
    let cb3 = q3 - be3
    let cb4 = q4 - be4

    * Cascode collector currents from the line branches
    let ic2 = i(l.xdut.xlma.l1)[last] - i(l.xdut.xlmb.l1)[last]
    let ic4 = i(l.xdut.xlo1.l1)[last] - i(l.xdut.xlo2.l1)[last]

    * Current an emitter, mA, the largest unit of Q1 and Q3
    let ie1 = 0
    foreach unit $q1
      let ie1 = max(ie1, 1000 * @q.xdut.xtier1.{$unit}.qnpn13g2[ic])
    end
    let ie3 = 0
    foreach unit $q3
      let ie3 = max(ie3, 1000 * @q.xdut.xtier2.{$unit}.qnpn13g2[ic])
    end
    let ie2 = 1000 * ic2 / $emitters_q2
    let ie4 = 1000 * ic4 / $emitters_q4
    let ied = 1000 * @q.xdut.xdiv.xqd.qnpn13g2[ic] / $emitters_qd
    let iem = 1000 * @q.xdut.xdiv.xqm.qnpn13g2[ic] / $emitters_qm
    let iec = 1000 * @q.xdut.xdiv.xqc.qnpn13g2[ic] / $emitters_qc
    let ier1 = 0
    foreach unit $qr1
      let ier1 = max(ier1, 1000 * @q.xdut.xtier1.{$unit}.qnpn13g2[ic])
    end
    let ier2 = 0
    foreach unit $qr2
      let ier2 = max(ier2, 1000 * @q.xdut.xtier2.{$unit}.qnpn13g2[ic])
    end

    echo "case $&case Vbe: Q1 $&be1 Q2 $&be2 Q3 $&be3 Q4 $&be4 Qr1 $&ber1 Qr2 $&ber2 QD $&bed QM $&bem QC $&bec"
    echo "case $&case Vcb: Q1 $&cb1 Q2 $&cb2 Q3 $&cb3 Q4 $&cb4"
    echo "case $&case mA an emitter: Q1 $&ie1 Q2 $&ie2 Q3 $&ie3 Q4 $&ie4 Qr1 $&ier1 Qr2 $&ier2 QD $&ied QM $&iem QC $&iec"

    * Tier returns, which size the drawn VSS straps
    let return1 = 1000 * i(l.xdut.lret1)[last]
    let return2 = 1000 * i(l.xdut.lret2)[last]
    echo "case $&case mA from the VSS pins: tier 1 $&return1 tier 2 $&return2"

    * Extremes over both biased cases
    let least_vcb = min(min(cb1, cb2), min(cb3, cb4))
    let least_vbe = min(min(min(be1, be2), min(be3, be4)), min(min(ber1, ber2), min(min(bed, bem), bec)))
    let most_vbe = max(max(max(be1, be2), max(be3, be4)), max(max(ber1, ber2), max(max(bed, bem), bec)))
    let least_vce = min(min(min(q1, q2), min(q3, q4)), min(min(qr1, qr2), min(min(qd, qm), qc)))
    let most_ic = max(max(max(ie1, ie2), max(ie3, ie4)), max(max(ier1, ier2), max(max(ied, iem), iec)))
    if case = 1
      let least_vcb = min(least_vcb, $vcb_low)
      let least_vbe = min(least_vbe, $vbe_low)
      let most_vbe = max(most_vbe, $vbe_high)
      let least_vce = min(least_vce, $vce_low)
      let most_ic = max(most_ic, $ic_high)
    end
    set vcb_low = "$&least_vcb"
    set vbe_low = "$&least_vbe"
    set vbe_high = "$&most_vbe"
    set vce_low = "$&least_vce"
    set ic_high = "$&most_ic"
  end
  let case = case + 1
end

let biased = max($worst0, $worst1)
echo "vce_max_v = $&biased"
echo "vce_noref_v = $worst2"
echo "vcb_min_v = $vcb_low"
echo "vbe_min_v = $vbe_low"
echo "vbe_max_v = $vbe_high"
echo "vce_min_v = $vce_low"
echo "ic_emitter_max_ma = $ic_high"
.endc
.end
