* fagel gainstep: S21 in both modes and in the linearity mode, and NF, S11 and mu in the low-gain mode
.include board.sp

.param iref=1.34m

xboard p1 p2 vcore irefb fagel_board
vsup vsup 0 dc {vdd}
vsense vsup vcore dc 0
* the reference is a mirror from the supply, so its current collapses as its headroom goes
biref vsup irefb i = {iref} * tanh(max(v(vsup, irefb), 0) / 50m)

* noiseless 50 ohm source and load for .noise, and s-parameter ports behind switch resistors
vsrc src 0 dc 0 ac 1
rsrc src p1 50 noisy=0
rload p2 0 50 noisy=0
vp1 pp1 0 dc 0 ac 1 portnum 1 z0 50
rswp1 pp1 p1 1e12 noisy=0
vp2 pp2 0 dc 0 ac 0 portnum 2 z0 50
rswp2 pp2 p2 1e12 noisy=0

.control
* low-gain mode first, so that its noise spectrum is the plot noise1
alterparam gain_low = 1
reset
op
let idd_low_ma = -1000 * i(vsup)
let vce_steer_v = v(xboard.xdut.xcore.cs) - v(xboard.xdut.xcore.c1)
let vbe_off_v = v(xboard.xdut.vbb) - v(xboard.xdut.xcore.c1)
let feed_mismatch_mv = 1000 * (v(xboard.xdut.xcore.vb) - v(xboard.xdut.vbs))
print idd_low_ma vce_steer_v vbe_off_v feed_mismatch_mv

noise v(p2) vsrc lin 1 1.8g 1.8g 1
setplot noise1
let s_added = inoise_spectrum * inoise_spectrum
let nf_low_db = 10 * log10(1 + s_added / (4 * 1.380649e-23 * 290 * 50))
print nf_low_db

* s-parameters through the port sources
alter rsrc = 1e12
alter rload = 1e12
alter rswp1 = 1e-3
alter rswp2 = 1e-3
sp lin 21 1.75g 1.85g
let s21_low_db = db(s_2_1[10])
let s11_low_db = vecmax(db(s_1_1))
print s21_low_db s11_low_db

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

* high-gain mode, as the logic leaves it after reset
alterparam gain_low = 0
reset
op
let idd_high_ma = -1000 * i(vsup)
print idd_high_ma
alter rsrc = 1e12
alter rload = 1e12
alter rswp1 = 1e-3
alter rswp2 = 1e-3
sp lin 21 1.75g 1.85g
let s21_high_db = db(s_2_1[10])
let s11_high_db = vecmax(db(s_1_1))
let step_db = s21_high_db - sp1.s21_low_db
print s21_high_db s11_high_db step_db

* linearity mode, high gain at the raised current; its step to the low-gain mode is recorded, not held to the row
alterparam lin = 1
reset
op
alter rsrc = 1e12
alter rload = 1e12
alter rswp1 = 1e-3
alter rswp2 = 1e-3
sp lin 21 1.75g 1.85g
let s21_lin_db = db(s_2_1[10])
let step_lin_db = s21_lin_db - sp1.s21_low_db
print s21_lin_db step_lin_db

* cpu time for the bench budget
rusage time
.endc
.end
