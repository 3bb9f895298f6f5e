* fagel powerup: supply and reference ramped from near zero, then a tone through the whole circuit
.include board.sp

.param iref=1.34m
.param tone_dbm=-35
.param amp={sqrt(8 * 50 * 1e-3 * 10^(tone_dbm / 10))}

xboard p1 out vsup irefb fagel_board

* 20 ns ramps from small non-zero values, since the kit's HBTs may stall at exactly zero
* the reference is a mirror from the supply, so its current collapses as its headroom goes
vsup vsup 0 dc 0 pwl(0 10m 20n {vdd})
biref vsup irefb i = (10u + ({iref} - 10u) * min(time / 20n, 1)) * tanh(max(v(vsup, irefb), 0) / 50m)

* tone from 350 ns, window from 500 ns
* the array turns on only after about 170 ns at slow_cold, where r_b charges the dc block from a 1.34 mA reference
vtone src 0 dc 0 sin(0 {amp} 1.8g 350n)
rsrc src p1 50
rload out 0 50

.save v(src) v(out) v(vsup) v(irefb) i(vsup)
.save v(xboard.xdut.ec) v(xboard.xdut.xcore.c1) v(xboard.xdut.c2) v(xboard.xdut.xcore.ref)

* the KLU solver, since the extracted core's matrix has about 5,000 equations (.noise refuses it, so only the transients set it)
.options klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

tran 10p 525n 0 10p

* supply current before the tone
meas tran supply_avg avg i(vsup) from=300n to=345n
let idd_ma = -1000 * supply_avg
print idd_ma

* every HBT: input array, cascode and replica, over power-up and the tone
let vce_input = v(xboard.xdut.xcore.c1) - v(xboard.xdut.ec)
let vce_cascode = v(xboard.xdut.c2) - v(xboard.xdut.xcore.c1)
let vce_replica = v(xboard.xdut.xcore.ref) - v(xboard.xdut.ec)
meas tran vce_input_max max vce_input
meas tran vce_cascode_max max vce_cascode
meas tran vce_replica_max max vce_replica
let vce_max_v = max(vce_input_max, max(vce_cascode_max, vce_replica_max))
print vce_max_v
meas tran vce_input_min min vce_input from=300n to=525n

* voltage left across the reference current source
let compliance = v(vsup) - v(irefb)
meas tran iref_compliance_v min compliance from=300n to=525n

linearize v(src) v(out)
wrdata tone.dat v(src) v(out)

* cpu time for the bench budget
rusage time
.endc
.end
