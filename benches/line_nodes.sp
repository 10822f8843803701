mssda line-node capacitance at 10 GHz, trim code 12
* ==============================================================================
* line_nodes.sp    Capacitance at IN1, OUT1C, OUT1 and OUT2 by device and wire
* ==============================================================================
* Each line pin of a tier cell is measured on a copy of the cell. Every pin of
* a copy follows the macro's node through a VCVS, so the copy sits at the
* macro's operating point. The pin under test also follows its AC voltage and
* is read through a 0 V source. Every other pin is fed through 1 H with 1 F to
* ground, which holds it at its DC value and grounds it at 10 GHz, so that the
* tier's signal current stays out of the reading. Im(Y)/omega of the pin, less
* the cell's own wire and MIM capacitors, is the device's share of the node
* capacitance.

.param code = 12
.param tone = 0
.param ramp = 0
.param reference = 1
.include netlist/mssda.spice
.include benches/testbench.spice

* ------------------------------------------------------------------------------
* Followers of the macro's nodes
* ------------------------------------------------------------------------------

EIN1    fin1    0       xdut.in1 0 1
EOUT1C  fout1c  0       xdut.out1c 0 1
EOUT1   fout1   0       xdut.out1 0 1
EOUT2   fout2   0       xdut.out2 0 1
ECAS1   fcas1   0       xdut.vcas1 0 1
ECAS2   fcas2   0       xdut.vcas2 0 1
EVB2    fvb2    0       xdut.vb2 0 1

* DC only
LIN1    fin1    hin1    1
LOUT1C  fout1c  hout1c  1
LOUT1   fout1   hout1   1
LOUT2   fout2   hout2   1
LCAS1   fcas1   hcas1   1
LCAS2   fcas2   hcas2   1
LVB2    fvb2    hvb2    1
CIN1    hin1    0       1
COUT1C  hout1c  0       1
COUT1   hout1   0       1
COUT2   hout2   0       1
CCAS1   hcas1   0       1
CCAS2   hcas2   0       1
CVB2    hvb2    0       1

* ------------------------------------------------------------------------------
* Cell copies, one for each line pin
* ------------------------------------------------------------------------------

VPIN1   fin1    pin1    0
XCIN1   pin1    hout1c  hcas1   0       mssda_tier_in

VPOUT1A fout1c  pout1a  0
XCOUT1A hin1    pout1a  hcas1   0       mssda_tier_in

VPOUT1B fout1   pout1b  0
XCOUT1B pout1b  hout2   hcas2   hvb2    0       mssda_tier_out

VPOUT2  fout2   pout2   0
XCOUT2  hout1   pout2   hcas2   hvb2    0       mssda_tier_out

* ------------------------------------------------------------------------------
* Operating-point start of the copies
* ------------------------------------------------------------------------------

.nodeset v(fin1)=0.86 v(hin1)=0.86 v(pin1)=0.86 v(fout1c)=2.22 v(hout1c)=2.22
+        v(pout1a)=2.22 v(fout1)=2.23 v(hout1)=2.23 v(pout1b)=2.23 v(fout2)=2.50
+        v(hout2)=2.50 v(pout2)=2.50 v(fcas1)=1.91 v(hcas1)=1.91 v(fcas2)=2.07
+        v(hcas2)=2.07 v(fvb2)=0.79 v(hvb2)=0.79 v(xcin1.mid)=1.06
+        v(xcout1a.mid)=1.06 v(xcout1b.b3)=0.78 v(xcout1b.mid)=1.20
+        v(xcout2.b3)=0.78 v(xcout2.mid)=1.20

.control
ac lin 1 10e9 10e9
let omega = 2 * pi * real(frequency)

* ------------------------------------------------------------------------------
* Named capacitors, to be edited when the cells are drawn
* ------------------------------------------------------------------------------
* Their values are read from the elements, in fF.

let wire_in1_cell = 1e15 * @c.xdut.xtier1.cwin[capacitance]
let cpk = 1e15 * @c.xdut.xtier1.xcpk.c1[capacitance]
let wire_in1_top = 1e15 * @c.xdut.cwin1[capacitance]
let wire_out1_cell = 1e15 * @c.xdut.xtier1.cwout[capacitance]
let plate = 1e15 * @c.xdut.xtier2.cwcc[capacitance]
let wire_out1c_top = 1e15 * @c.xdut.cwout1c[capacitance]
let wire_out1_top = 1e15 * @c.xdut.cwout1[capacitance]
let wire_out2_cell = 1e15 * @c.xdut.xtier2.cwout[capacitance]
let wire_out2_top = 1e15 * @c.xdut.cwout2[capacitance]

* ------------------------------------------------------------------------------
* Pins of the tier cells, fF
* ------------------------------------------------------------------------------

let tier_in1 = 1e15 * imag(i(VPIN1) / v(fin1)) / omega
let tier_out1 = 1e15 * imag(i(VPOUT1A) / v(fout1c)) / omega
let coupled = 1e15 * imag(i(VPOUT1B) / v(fout1)) / omega
let tier_out2 = 1e15 * imag(i(VPOUT2) / v(fout2)) / omega

* ------------------------------------------------------------------------------
* IN1
* ------------------------------------------------------------------------------

let q1 = tier_in1 - wire_in1_cell - cpk
let total = tier_in1 + wire_in1_top
echo "in1_q1_ff = $&q1"
echo "in1_cpk_ff = $&cpk"
echo "in1_wire_cell_ff = $&wire_in1_cell"
echo "in1_wire_top_ff = $&wire_in1_top"
echo "in1_total_ff = $&total"

* ------------------------------------------------------------------------------
* OUT1C, the tier-1 collector behind Lcc
* ------------------------------------------------------------------------------

let q2 = tier_out1 - wire_out1_cell
let total = tier_out1 + wire_out1c_top
echo "out1c_q2_ff = $&q2"
echo "out1c_wire_cell_ff = $&wire_out1_cell"
echo "out1c_wire_top_ff = $&wire_out1c_top"
echo "out1c_total_ff = $&total"

* ------------------------------------------------------------------------------
* OUT1
* ------------------------------------------------------------------------------

let q3 = coupled - plate
let total = coupled + wire_out1_top
echo "out1_q3_cc_ff = $&q3"
echo "out1_cc_plate_ff = $&plate"
echo "out1_wire_top_ff = $&wire_out1_top"
echo "out1_total_ff = $&total"

* ------------------------------------------------------------------------------
* OUT2
* ------------------------------------------------------------------------------

let q4 = tier_out2 - wire_out2_cell
let total = tier_out2 + wire_out2_top
echo "out2_q4_ff = $&q4"
echo "out2_wire_cell_ff = $&wire_out2_cell"
echo "out2_wire_top_ff = $&wire_out2_top"
echo "out2_total_ff = $&total"
.endc
.end
