* 6 dB pi attenuator at 50 ohm, noise figure at 290 K

.temp 16.85
* .noise gives no spectrum under KLU in this ngspice
.options sparse

.param loss_db = 6
.param k = {pow(10, loss_db / 20)}
.param rshunt = {50 * (k + 1) / (k - 1)}
.param rseries = {50 * (k * k - 1) / (2 * k)}

* source and load, both noiseless
vsrc src 0 dc 0 ac 1
rsrc src s1 50 noisy=0
lsrc s1 in 1e-15
rload out 0 50 noisy=0

* pad
rin in 0 {rshunt}
rmid in out {rseries}
rout out 0 {rshunt}

.control
set numdgt=12

* matched source first, then four mismatched ones for the fit
* (1 fH stands in for no inductor)
alter rsrc = 50
alter lsrc = 1e-15
noise v(out) vsrc lin 1 1.8e9 1.8e9
let rs_1 = @rsrc[resistance]
let ls_1 = @lsrc[inductance]
let vn_1 = inoise_spectrum
print rs_1 ls_1 vn_1

alter rsrc = 25
alter lsrc = 1e-15
noise v(out) vsrc lin 1 1.8e9 1.8e9
let rs_2 = @rsrc[resistance]
let ls_2 = @lsrc[inductance]
let vn_2 = inoise_spectrum
print rs_2 ls_2 vn_2

alter rsrc = 100
alter lsrc = 4e-9
noise v(out) vsrc lin 1 1.8e9 1.8e9
let rs_3 = @rsrc[resistance]
let ls_3 = @lsrc[inductance]
let vn_3 = inoise_spectrum
print rs_3 ls_3 vn_3

alter rsrc = 40
alter lsrc = 2e-9
noise v(out) vsrc lin 1 1.8e9 1.8e9
let rs_4 = @rsrc[resistance]
let ls_4 = @lsrc[inductance]
let vn_4 = inoise_spectrum
print rs_4 ls_4 vn_4

alter rsrc = 70
alter lsrc = 8e-9
noise v(out) vsrc lin 1 1.8e9 1.8e9
let rs_5 = @rsrc[resistance]
let ls_5 = @lsrc[inductance]
let vn_5 = inoise_spectrum
print rs_5 ls_5 vn_5

let rshunt = @rin[resistance]
let rseries = @rmid[resistance]
print rshunt rseries
.endc
.end
