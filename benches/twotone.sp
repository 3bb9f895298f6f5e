* fagel twotone: IIP3 from tones at 1.80 and 1.84 GHz, two levels, coherent 25 ns window
.include board.sp

.param iref=1.34m
.param tone_dbm=-40
.param amp={sqrt(8 * 50 * 1e-3 * 10^(tone_dbm / 10))}

xboard p1 out vsup irefb fagel_board
vsup vsup 0 dc {vdd}
* the reference is a mirror from the supply, so its current collapses as its headroom goes
biref vsup irefb i = {iref} * tanh(max(v(vsup, irefb), 0) / 50m)

* two tones in series behind 50 ohm, v(src) is the open-circuit source voltage
vtone1 src mid dc 0 sin(0 {amp} 1.80g)
vtone2 mid 0 dc 0 sin(0 {amp} 1.84g)
rsrc src p1 50
rload out 0 50

* the window is the record's last 25 ns, from 75 ns, about ten time constants of the dc block with r_b and the array's r_pi
* (opened at 150 ns instead, IIP3 differed by under 0.01 dB at typical on the schematic)
* the record holds the simulator's own time points, which the post puts on a 2.5 ps grid through a cubic spline:
* linear interpolation (ngspice's linearize) moved the low level's IIP3 by 0.3 dB and the IM3 slope off 3, where
* at 5, 10 and 20 ps steps with the spline the high level's IIP3 agrees within 0.03 dB (typical, extracted core)

* the KLU solver, since the extracted core's matrix has about 5,000 equations (.noise refuses it, so only the transients set it)
.options klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

tran 10p 100n 74.9n 10p
wrdata twotone_lo.dat v(src) v(out)

alterparam tone_dbm=-35
reset
tran 10p 100n 74.9n 10p
wrdata twotone_hi.dat v(src) v(out)

* cpu time for the bench budget
rusage time
.endc
.end
