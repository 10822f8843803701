* ==============================================================================
* mssda_inductor.spice    Lumped line inductor, Q of 15 at 20 GHz
* ==============================================================================
* The kit has no inductor model for ngspice. The series resistance is fixed at
* the value that gives Q = 15 at 20 GHz, so Q rises linearly below 20 GHz.

.subckt mssda_ind a b ind=1n
.param rloss = {2*3.141592653589793*20e9*ind/15}
R1 a m {rloss}
L1 m b {ind}
.ends mssda_ind
