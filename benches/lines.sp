M-SSDA lines bench, trim code 12
* ==============================================================================
* lines.sp    S-parameters, noise and stability of the macro
* ==============================================================================
* The ports' own z0 is noiseless in ngspice, so the two ports of the testbench
* also serve as the noiseless 50 ohm source and load of the noise run.

.param code = 12
.param tone = 0
.param ramp = 0
.param reference = 1
.include netlist/mssda.spice
.include benches/testbench.spice

.control

* Operating point
op
let pdc_mw = -1000*v(vsupply)*i(vsupply)
let vcas1_v = v(xdut.vcas1)
let vcas2_v = v(xdut.vcas2)
print pdc_mw vcas1_v vcas2_v
destroy all

* Band, 1 to 32 GHz in 0.1 GHz steps (index 90 is 10 GHz)
sp lin 311 1e9 32e9
let s21db = db(s_2_1)
let s21_10g_db = s21db[90]
let s21_mean_db = mean(s21db)
let s21_dev_db = vecmax(abs(s21db - s21_10g_db))
let s11_max_db = vecmax(db(s_1_1))
let s22_max_db = vecmax(db(s_2_2))
print s21_10g_db s21_mean_db s21_dev_db s11_max_db s22_max_db
destroy all

* Noise figure, 2 to 30 GHz in 0.5 GHz steps
noise v(port2) Vport1 lin 57 2e9 30e9
setplot noise1
let factor = 1 + inoise_spectrum^2/(4*1.380649e-23*290*50)
let nf_avg_db = 10*log10(mean(factor))
let nf_10g_db = 10*log10(factor[16])
print nf_avg_db nf_10g_db
destroy all

* Rollett K, 0.1 to 100 GHz
sp dec 40 0.1e9 100e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
let k_min = vecmin(rollett)
let delta_max = vecmax(mag(delta))
print k_min delta_max

.endc

.end
