mssda line-node capacitance at 10 GHz, trim code 12
* ==============================================================================
* line_nodes.sp    Capacitance at IN1, OUT1C, OUT1 and OUT2 by device and wire
* ==============================================================================
* Each line pin of a tier cell is measured on a copy of the cell. Every pin of
* a copy follows the macro's node through a VCVS, so the copy sits at the
* macro's operating point. The pin under test also follows its AC voltage and
* is read through a 0 V source. Every other pin is fed through 1 H with 1 F to
* ground, which holds it at its DC value and grounds it at 10 GHz, so that the
* tier's signal current stays out of the reading. Im(Y)/omega of the pin is
* the cell's share of the node capacitance, devices and in-cell wiring, which
* is the estimate on the schematic and the extracted wiring on the layout.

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
EVB1    fvb1    0       xdut.vb1r 0 1
EVB2    fvb2    0       xdut.vb2 0 1

* DC only
LIN1    fin1    hin1    1
LOUT1C  fout1c  hout1c  1
LOUT1   fout1   hout1   1
LOUT2   fout2   hout2   1
LCAS1   fcas1   hcas1   1
LCAS2   fcas2   hcas2   1
LVB1    fvb1    hvb1    1
LVB2    fvb2    hvb2    1
CIN1    hin1    0       1
COUT1C  hout1c  0       1
COUT1   hout1   0       1
COUT2   hout2   0       1
CCAS1   hcas1   0       1
CCAS2   hcas2   0       1
CVB1    hvb1    0       1
CVB2    hvb2    0       1

* ------------------------------------------------------------------------------
* Cell copies, one for each line pin
* ------------------------------------------------------------------------------

VPIN1   fin1    pin1    0
XCIN1   pin1    hout1c  hcas1   hvb1    0       mssda_tier_in

VPOUT1A fout1c  pout1a  0
XCOUT1A hin1    pout1a  hcas1   hvb1    0       mssda_tier_in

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
+        v(hcas2)=2.07 v(fvb2)=0.79 v(hvb2)=0.79 v(fvb1)=0.86 v(hvb1)=0.86
+        v(xcin1.br1)=0.86 v(xcout1a.br1)=0.86 v(xcout1b.br2)=0.78
+        v(xcout2.br2)=0.78 v(xcin1.mid)=1.06
+        v(xcout1a.mid)=1.06 v(xcout1b.b3)=0.78 v(xcout1b.mid)=1.20
+        v(xcout2.b3)=0.78 v(xcout2.mid)=1.20

.control
ac lin 1 10e9 10e9
let omega = 2 * pi * real(frequency)

* ------------------------------------------------------------------------------
* Estimated wiring of the top level, fF
* ------------------------------------------------------------------------------

let wire_in1_top = 1e15 * @c.xdut.cwin1[capacitance]
let wire_out1c_top = 1e15 * @c.xdut.cwout1c[capacitance]
let wire_out1_top = 1e15 * @c.xdut.cwout1[capacitance]
let wire_out2_top = 1e15 * @c.xdut.cwout2[capacitance]

* ------------------------------------------------------------------------------
* Pins of the tier cells, fF
* ------------------------------------------------------------------------------

let tier_in1 = 1e15 * imag(i(VPIN1) / v(fin1)) / omega
let tier_out1 = 1e15 * imag(i(VPOUT1A) / v(fout1c)) / omega
let coupled = 1e15 * imag(i(VPOUT1B) / v(fout1)) / omega
let tier_out2 = 1e15 * imag(i(VPOUT2) / v(fout2)) / omega

* ------------------------------------------------------------------------------
* Line nodes
* ------------------------------------------------------------------------------

let total = tier_in1 + wire_in1_top
echo "in1_cell_ff = $&tier_in1"
echo "in1_total_ff = $&total"
let total = tier_out1 + wire_out1c_top
echo "out1c_cell_ff = $&tier_out1"
echo "out1c_total_ff = $&total"
let total = coupled + wire_out1_top
echo "out1_cell_ff = $&coupled"
echo "out1_total_ff = $&total"
let total = tier_out2 + wire_out2_top
echo "out2_cell_ff = $&tier_out2"
echo "out2_total_ff = $&total"
.endc
.end
