* fagel sparam: S21 and S11 in band, stability factor mu from 10 MHz to 20 GHz
.include board.sp

.param iref=1.34m

xboard p1 p2 vsup irefb fagel_board
vsup vsup 0 dc {vdd}
* the reference is a mirror from the supply, so its current collapses as its headroom goes
biref vsup irefb i = {iref} * tanh(max(v(vsup, irefb), 0) / 50m)
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50

.control
op
print i(vsup)

* band, 5 MHz steps, with noise parameters
* this NF takes the circuit temperature as its reference, so it is compared with NFmin only
sp lin 21 1.75g 1.85g 1
let s21_db = db(s_2_1[10])
let s11_db = vecmax(db(s_1_1))
print s21_db s11_db
let nfmin_db = NFmin[10]
let nf_minus_nfmin_db = NF[10] - NFmin[10]
let zopt = 50 * (1 + SOpt[10]) / (1 - SOpt[10])
let zopt_re_ohm = real(zopt)
let zopt_im_ohm = imag(zopt)
print nfmin_db nf_minus_nfmin_db zopt_re_ohm zopt_im_ohm

* input impedance at port 1, through LB
let zin = 50 * (1 + s_1_1[10]) / (1 - s_1_1[10])
let zin_re_ohm = real(zin)
let zin_im_ohm = imag(zin)
print zin_re_ohm zin_im_ohm

* mu, 100 points a decade
sp dec 100 10meg 20g
let d_re = real(s_1_1)*real(s_2_2) - imag(s_1_1)*imag(s_2_2) - real(s_1_2)*real(s_2_1) + imag(s_1_2)*imag(s_2_1)
let d_im = real(s_1_1)*imag(s_2_2) + imag(s_1_1)*real(s_2_2) - real(s_1_2)*imag(s_2_1) - imag(s_1_2)*real(s_2_1)
let x_re = real(s_2_2) - (real(s_1_1)*d_re + imag(s_1_1)*d_im)
let x_im = imag(s_2_2) - (real(s_1_1)*d_im - imag(s_1_1)*d_re)
let mu = (1 - mag(s_1_1)^2) / (sqrt(x_re^2 + x_im^2) + mag(s_1_2)*mag(s_2_1))
let mu_min = vecmin(mu)
let mu_min_ghz = vecmax((mu le mu_min) * real(frequency)) / 1e9
let mu_10meg = mu[0]
print mu_min mu_min_ghz mu_10meg

* curves for the datasheet plots
set wr_singlescale
set wr_vecnames
let s21_curve = db(s_2_1)
let s11_curve = db(s_1_1)
let s22_curve = db(s_2_2)
wrdata sparam.dat s21_curve s11_curve s22_curve mu

* cpu time for the bench budget
rusage time
.endc
.end
