* fagel compression: gain of one 1.8 GHz tone at a given available power, window from 75 to 100 ns
.include board.sp

.param iref=1.34m
.param tone_dbm=-40

xboard p1 out vsup irefb fagel_board
vsup vsup 0 dc {vdd}
* the reference is a mirror from the supply, so its current collapses as its headroom goes
biref vsup irefb i = {iref} * tanh(max(v(vsup, irefb), 0) / 50m)

* v(src) is the open-circuit source voltage
* the amplitude is written on the source line, since signoff sim --at tone_dbm refused the deck while only a .param used it
vtone src 0 dc 0 sin(0 {sqrt(8 * 50 * 1e-3 * 10^(tone_dbm / 10))} 1.8g)
rsrc src p1 50
rload out 0 50

.save v(src) v(out)
.save v(xboard.xdut.ec) v(xboard.xdut.xcore.c1) v(xboard.xdut.c2) v(xboard.xdut.ref)

* 10 ps steps, since the gain is read from the fundamental alone and the harmonics need no deep floor
* (with 2.5 ps the gain at -40 dBm moved by 0.008 dB at typical, for four times the cpu time)
* the whole record is kept so that the largest vce covers the tone's start, and the window is cut by the post-processing
.options klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

tran 10p 100n 0 10p

* every HBT: input array, cascode and replica
let vce_input = v(xboard.xdut.xcore.c1) - v(xboard.xdut.ec)
let vce_cascode = v(xboard.xdut.c2) - v(xboard.xdut.xcore.c1)
let vce_replica = v(xboard.xdut.ref) - v(xboard.xdut.ec)
meas tran vce_input_max max vce_input
meas tran vce_cascode_max max vce_cascode
meas tran vce_replica_max max vce_replica
let vce_max_v = max(vce_input_max, max(vce_cascode_max, vce_replica_max))
print vce_max_v

* least vce of the input array and the cascode in the window, where a large tone saturates them
meas tran vce_input_min min vce_input from=75n to=100n
meas tran vce_cascode_min min vce_cascode from=75n to=100n
let vce_min_v = min(vce_input_min, vce_cascode_min)
print vce_min_v

linearize v(src) v(out)
wrdata tone.dat v(src) v(out)

* cpu time for the bench budget
rusage time
.endc
.end
