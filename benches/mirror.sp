hv_mirror_p current ratio at 1, 10 and 20 uA with the output at VDD - 1.2 V

.param iin=10u

Vdd vdd 0 {vdd}

* Derive VCAS from a small diode-connected pmos, as a chip derives it from its bias. Its
* 0.75 V of overdrive keeps VDD - VCAS within 1.35 to 1.44 V over the corners, which leaves
* the main devices at least 0.13 V above vdss at 20 uA. At fast_hot and 1 uA the input
* cascode itself runs below vdss, and no fixed VCAS saturates both it and the main devices.
Xbias vcas vcas vdd vdd sg13_hv_pmos w=2.5u l=2u ng=1
Ibias vcas 0 10u

* input current out of IN through a meter
Vmin in in_s 0
Iin in_s 0 {iin}

* output held at VDD - 1.2 V
Vout out 0 {vdd-1.2}

Xdut in out vcas vdd hv_mirror_p

.control
set num_threads=1

* points 0, 9 and 19 are 1, 10 and 20 uA
dc Iin 1u 20u 1u
let err = 100*(i(vout)/i(vmin) - 1)
let err_1u_pct = err[0]
let err_10u_pct = err[9]
let err_20u_pct = err[19]
let iin_ua = 1e6*i(vmin)
let iin_a_ua = iin_ua[0]
let iin_b_ua = iin_ua[9]
let iin_c_ua = iin_ua[19]
let abserr = abs(err)
let picks = vector(3)
let picks[0] = abserr[0]
let picks[1] = abserr[9]
let picks[2] = abserr[19]
let ratio_error_pct = vecmax(picks)
let mc_error_pct = err[9]
let vcas_drop_v = v(vdd)[19] - v(vcas)[19]
let vsd_main_20u_v = v(vdd)[19] - v(xdut.n1)[19]
print iin_a_ua iin_b_ua iin_c_ua
print err_1u_pct err_10u_pct err_20u_pct
print ratio_error_pct
print mc_error_pct
print vcas_drop_v vsd_main_20u_v
.endc

.end
