mssda flatness and match against the tier-1 return
* ==============================================================================
* return_sweep.sp    S-parameters with 0 to 20 pH of tier-1 return
* ==============================================================================
* The drawn return of tier 1 is about 0.5 pH, and the macro's VSS mesh will add
* to it. A common emitter inductance adds real part to Q1's input, which helps
* S11 and costs flatness, so both are read against it. Code 14 is the code that
* the production trim chooses for the nominal part at slow_hot.

.param code = 14
.param tone = 0
.param ramp = 0
.param reference = 1
.include netlist/mssda.spice
.include benches/testbench.spice

.control
foreach henry 0.01e-12 5e-12 10e-12 15e-12 20e-12
  alterparam mssda return1 = $henry
  reset
  sp lin 311 1e9 32e9 0
  let Rbase = 50
  wrs2p return{$henry}.s2p
end
.endc
.end
