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

* the window opens after 75 ns, about 14 time constants of the 5 pF dc block with r_b and the array's r_pi
* (opened at 150 ns instead, IIP3 differed by under 0.01 dB at typical on the schematic)
* 2.5 ps steps because the low-level IM3 lies about 80 dB below the tones, and with 5 ps the error of
* interpolating onto the window's grid moved IIP3 by 0.45 dB and the IM3 slope off 3

* the KLU solver, since the extracted core's matrix has about 5,000 equations (.noise refuses it, so only the transients set it)
.options klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

tran 2.5p 100n 75n 2.5p
linearize v(src) v(out)
wrdata twotone_lo.dat v(src) v(out)

alterparam tone_dbm=-35
reset
tran 2.5p 100n 75n 2.5p
linearize v(src) v(out)
wrdata twotone_hi.dat v(src) v(out)

* cpu time for the bench budget
rusage time
.endc
.end
