hv_mirror_n current ratio at 1, 10 and 20 uA with the output held at 1.2 V

.param iin=10u

Vdd vdd 0 {vdd}

* Derive VCAS from a small diode-connected nmos, as a chip derives it from its bias. At 10 uA
* it sets VCAS between 0.94 and 1.07 V over the corners. Lower, the main devices leave
* saturation at 20 uA, and higher, the input cascode runs in triode at 1 uA at fast_hot.
Xbias vcas vcas 0 0 sg13_hv_nmos w=2.5u l=2u ng=1
Ibias vdd vcas 10u

* input current into IN through a meter
Iin vdd in_s {iin}
Vmin in_s in 0

* output held at 1.2 V
Vout out 0 1.2

Xdut in out vcas 0 hv_mirror_n

.control
set num_threads=1

* points 0, 9 and 19 are 1, 10 and 20 uA, and the output sinks twice the input
dc Iin 1u 20u 1u
let err = 100*(-i(vout)/(2*i(vmin)) - 1)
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
let vcas_v = v(vcas)[19]
let vds_main_20u_v = v(xdut.n1)[19]
print iin_a_ua iin_b_ua iin_c_ua
print err_1u_pct err_10u_pct err_20u_pct
print ratio_error_pct
print mc_error_pct
print vcas_v vds_main_20u_v
.endc

.end
