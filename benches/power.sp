mssda supply power after power-up
* ==============================================================================
* power.sp    Supply ramp from 0 V, settled power at code 31
* ==============================================================================
* The supply ramps over 0.2 us and the reference starts one ramp time later.
* The post step finds where the supply current settles and reads it there.

.param code = 31
.param tone = 0
.param ramp = 0.2u
.param reference = 1
.include netlist/mssda.spice
.include benches/testbench.spice

.control
* Operating point with the reference on from the start
alterparam ramp = 0
reset
op
let idd_op = -i(vsupply)
let pdc_op = idd_op * v(vsupply) * 1000
echo "pdc_op_mw = $&pdc_op"
alterparam ramp = 0.2u
reset

save v(vsupply) i(vsupply) v(xdut.xtier1.mid) v(xdut.out1c) v(xdut.xtier2.mid)
+ v(xdut.out2) v(xdut.vb1r) v(xdut.vb2) v(xdut.xdiv.vd) v(xdut.xdiv.vq) v(xdut.xdiv.vx)

* Q1's units, under the names that the schematic or the extraction gives them
set q1 = ( {units mssda_tier_in mid in vss} )
foreach unit $q1
  save @q.xdut.xtier1.{$unit}.qnpn13g2[ic]
end
tran 2n 12u 0 2n uic
linearize

let supply = v(vsupply)
let idd = -i(vsupply)
let ic1 = 0
foreach unit $q1
  let ic1 = ic1 + @q.xdut.xtier1.{$unit}.qnpn13g2[ic]
end

* Q1, Q2, Q3, Q4, Qr1, Qr2 and the divider devices
let vq1 = v(xdut.xtier1.mid)
let vq2 = v(xdut.out1c) - v(xdut.xtier1.mid)
let vq3 = v(xdut.xtier2.mid)
let vq4 = v(xdut.out2) - v(xdut.xtier2.mid)
let vce_peak = max(max(max(vq1, vq2), max(vq3, vq4)), max(max(v(xdut.vb1r), v(xdut.vb2)), max(max(v(xdut.xdiv.vd), v(xdut.xdiv.vq)), v(xdut.xdiv.vx) - v(xdut.xdiv.vq))))

set wr_singlescale
set wr_vecnames
wrdata power.data supply idd ic1 vce_peak
.endc
.end
