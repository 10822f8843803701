mssda stability over every trim code
* ==============================================================================
* stab.sp    Rollett K and |Delta| from 0.1 to 100 GHz, codes 0 to 31
* ==============================================================================

.param code = 0
.param tone = 0
.param ramp = 0
.param reference = 1
.include netlist/mssda.spice
.include benches/testbench.spice

.control
let index = 0
while index < 32
  alterparam code = $&index
  reset
  sp dec 50 0.1e9 100e9 0
  let Rbase = 50
  set file = stab_code{$&index}.s2p
  wrs2p $file
  let index = index + 1
end
.endc
.end
