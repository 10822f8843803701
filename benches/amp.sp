mssda amplifier at one trim code
* ==============================================================================
* amp.sp    S-parameters, noise and a 10 GHz tone at one code
* ==============================================================================
* The amp, trim and small benches write every deck from this file, setting
* code, tone, the conditions and the control variables, so that each deck holds
* the same circuit in the same order and one seed draws the same mismatch
* sample in all of them. The trim points and the small bench leave noise_out
* and tone_out unset, which skips the noise run and the tone transient.

.temp 27
.param vdd=2.5
.include models/mssda_inductor.spice
.include cells.spice
.include netlist/mssda.spice
.param code=12 tone=0.002 ramp=0 reference=1
.include benches/testbench.spice

.control
set sweep_out = amp.s2p
set sweep_points = 391
set sweep_start = 1e9
set sweep_stop = 40e9
set noise_out = amp.noise
set tone_out = amp.tone

* S-parameters
sp lin $sweep_points $sweep_start $sweep_stop 0
let Rbase = 50
wrs2p $sweep_out

* Input-referred noise, 2 to 30 GHz
if $?noise_out
  noise v(port2) Vport1 lin 57 2e9 30e9
  setplot noise1
  wrdata $noise_out inoise_spectrum
end

* 10 GHz tone
if $?tone_out
  tran 0.5p 3n
  linearize v(port2)
  wrdata $tone_out v(port2)
end
.endc
.end
