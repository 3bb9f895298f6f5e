* fagel powerup: supply and reference ramped from near zero with the mode logic in reset, then a tone through the whole circuit
.include board_logic.sp

.param iref=1.34m
.param tone_dbm=-35
.param amp={sqrt(8 * 50 * 1e-3 * 10^(tone_dbm / 10))}

xboard p1 out vsup irefb clkb rst_nb gain_lowb lin_highb mode_ackb lin_ackb fagel_board_logic

* 20 ns ramps from small non-zero values, since the kit's HBTs may stall at exactly zero
* the reference is a mirror from the supply, so its current collapses as its headroom goes
vsup vsup 0 dc 0 pwl(0 10m 20n {vdd})
biref vsup irefb i = (10u + ({iref} - 10u) * min(time / 20n, 1)) * tanh(max(v(vsup, irefb), 0) / 50m)

* the board's logic drivers, 50 ohm and 300 ps edges
* rst_n holds the logic in reset through the ramps and is released at 40 ns, once vccd is up
* clk at 100 MHz from 25 ns, and gain_low and lin_high low throughout, so the normal high-gain mode of the reset
* stays in force
vclk clk 0 pulse(0 {vdd} 25n 300p 300p 4.7n 10n)
rclk clk clkb 50
vrst rst_n 0 pwl(0 0 40n 0 40.3n {vdd})
rrst rst_n rst_nb 50
vgain gain_low 0 dc 0
rgain gain_low gain_lowb 50
vlin lin_high 0 dc 0
rlin lin_high lin_highb 50

* mode_ack's and lin_ack's board traces and receivers
cack mode_ackb 0 2p
clinack lin_ackb 0 2p

* tone from 350 ns, window from 500 ns
* the array turns on only after about 170 ns at slow_cold, where r_b charges the dc block from a 1.34 mA reference
vtone src 0 dc 0 sin(0 {amp} 1.8g 350n)
rsrc src p1 50
rload out 0 50

.save v(src) v(out) v(vsup) v(irefb) i(vsup)
.save v(xboard.xdut.ec) v(xboard.xdut.xcore.c1) v(xboard.xdut.c2) v(xboard.xdut.xcore.cs) v(xboard.xdut.ref)
.save v(xboard.en_b) v(xboard.en_s) v(xboard.lin)

* the KLU solver, since the extracted core's matrix has about 5,000 equations (.noise refuses it, so only the transients set it)
.options klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* d_cosim only warns when its file is missing, and the logic then never runs
set logic_found = `test -r $ROOT/build/logic/fagel_mode_cosim.vvp && echo 1 || echo 0`
if $logic_found = 0
  echo "Error: $ROOT/build/logic/fagel_mode_cosim.vvp is missing, make cosim builds it"
  quit 1
end

* 20 ps steps: at 10 ps the tone gain, the supply current and the voltages differ by under 0.03 dB and 1 mV
tran 20p 525n 0 20p

* supply current before the tone
meas tran supply_avg avg i(vsup) from=300n to=345n
let idd_ma = -1000 * supply_avg
print idd_ma

* the switch drives from the supply current's window on: en_b high, en_s and lin low
meas tran en_b_min_v min v(xboard.en_b) from=300n to=525n
meas tran en_s_max_v max v(xboard.en_s) from=300n to=525n
meas tran lin_max_v max v(xboard.lin) from=300n to=525n

* every HBT: input array, cascode groups A and B, group S on the steer node, and replica, over power-up and the tone
let vce_input = v(xboard.xdut.xcore.c1) - v(xboard.xdut.ec)
let vce_cascode = v(xboard.xdut.c2) - v(xboard.xdut.xcore.c1)
let vce_steer = v(xboard.xdut.xcore.cs) - v(xboard.xdut.xcore.c1)
let vce_replica = v(xboard.xdut.ref) - v(xboard.xdut.ec)
meas tran vce_input_max max vce_input
meas tran vce_cascode_max max vce_cascode
meas tran vce_steer_max max vce_steer
meas tran vce_replica_max max vce_replica
let vce_max_v = max(max(vce_input_max, vce_steer_max), max(vce_cascode_max, vce_replica_max))
print vce_max_v
meas tran vce_input_min min vce_input from=300n to=525n

* voltage left across the reference current source
let compliance = v(vsup) - v(irefb)
meas tran iref_compliance_v min compliance from=300n to=525n

wrdata tone.dat v(src) v(out)

* cpu time for the bench budget
rusage time
.endc
.end
