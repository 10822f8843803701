mssda stability against route inductance
* ==============================================================================
* route_sweep.sp    Rollett K with 0 to 0.2 nH on every bias feed
* ==============================================================================
* The route inductance of the top level is estimated, and extraction has none,
* so K is checked with it swept. 1 fH stands in for no route at all.

.param code = 0
.param tone = 0
.param ramp = 0
.param reference = 1
.include netlist/mssda.spice
.include benches/testbench.spice

.control
foreach route 1e-15 0.05e-9 0.1e-9 0.15e-9 0.2e-9
  foreach trim 0 12 31
    alterparam mssda route = $route
    alterparam code = $trim
    reset
    sp dec 50 0.1e9 100e9 0
    let Rbase = 50
    wrs2p route{$route}_code{$trim}.s2p
  end
end
.endc
.end
