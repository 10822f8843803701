rppd thermal noise in .noise
* ==============================================================================
* rppd_noise.sp    rppd noise density against an ideal resistor
* ==============================================================================
* Each resistor sits on its own noiseless 50 ohm port, so the output density
* is that of the resistor alone, divided by R + 50 ohm. kit_expected_nv is
* that density for the rppd's own resistance at 10 GHz.

Vkit    kit     0       dc 0 ac 1 portnum 1 z0 50
XRKIT   kit     0       0       rppd w=4u l=1.27u b=0
Videal  ideal   0       dc 0 ac 1 portnum 2 z0 50
Rideal  ideal   0       100

* signoff runs this deck as it stands, so the deck itself turns off ngspice's
* transient operating point. A point that gmin and source stepping cannot
* find then stops the run instead of passing a pseudo-transient end state.
.control
optran 1 1 1 0 10u 0
ac lin 1 10e9 10e9
let rkit = real(50*v(kit)/(1 - v(kit)))
let expected = sqrt(4*1.380649e-23*300.15*rkit)*50/(rkit + 50)*1e9
set rkit = "$&rkit"
set expected = "$&expected"
noise v(kit) Vkit lin 1 10e9 10e9
let kit_nv = onoise_spectrum*1e9
set kit = "$&kit_nv"
noise v(ideal) Videal lin 1 10e9 10e9
let ideal_nv = onoise_spectrum*1e9
echo "rkit_ohm = $rkit"
echo "kit_nv = $kit"
echo "kit_expected_nv = $expected"
echo "ideal_nv = $&ideal_nv"
.endc
.end
