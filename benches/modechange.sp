* fagel modechange: one request to the low-gain mode through the mode logic, with a tone through the whole circuit
.include board_logic.sp

.param iref=1.34m
.param tone_dbm=-35
.param amp={sqrt(8 * 50 * 1e-3 * 10^(tone_dbm / 10))}

* way_back=1 holds the low-gain request from reset and drops it at t_request, which is the way back to high gain
* lin_request=1 raises lin_high at t_request instead, and the record runs 300 ns past it for the bias to settle
* reset_low=1 holds the low-gain request from reset and asserts rst_n again at t_request, a reset from low gain
.param way_back=0 lin_request=0 reset_low=0
.param held_low={max(way_back, reset_low)}
.param t_request={55.5n + 100n * held_low}
* the end window closes 145 ns after the request, 70 ns past the settling; at 250 ns the step, the settling
* and vb moved by under 0.001 dB, 0.01 ns and 0.1 mV
.csparam t_stop={200n + 100n * held_low + 160n * lin_request}
.csparam gain_change={1 - lin_request - reset_low}
.csparam pick_gain={1 - lin_request - reset_low}
.csparam pick_lin={lin_request}
.csparam pick_reset={reset_low}

xboard p1 out vsup irefb clkb rst_nb gain_lowb lin_highb mode_ackb lin_ackb fagel_board_logic

* the reference is a mirror from the supply, so its current collapses as its headroom goes
vsup vsup 0 dc {vdd}
biref vsup irefb i = {iref} * tanh(max(v(vsup, irefb), 0) / 50m)

* the board's logic drivers, 50 ohm and 300 ps edges
* clk at 100 MHz from 5 ns, rst_n released at 20 ns, and the request 0.3 ns after a clock edge reaches the pads,
* so the synchroniser waits its longest
vclk clk 0 pulse(0 {vdd} 5n 300p 300p 4.7n 10n)
rclk clk clkb 50
vrst rst_n 0 pwl(0 0 20n 0 20.3n {vdd} {t_request} {vdd} {t_request + 300p} {vdd * (1 - reset_low)})
rrst rst_n rst_nb 50
vgain gain_low 0 pwl(0 {vdd * held_low} {t_request} {vdd * held_low} {t_request + 300p} {vdd * (reset_low + (1 - way_back - reset_low) * (1 - lin_request))})
rgain gain_low gain_lowb 50
vlin lin_high 0 pwl(0 0 {t_request} 0 {t_request + 300p} {vdd * lin_request})
rlin lin_high lin_highb 50

* mode_ack's and lin_ack's board traces and receivers
cack mode_ackb 0 2p
clinack lin_ackb 0 2p

* tone from the operating point on
vtone src 0 dc 0 sin(0 {amp} 1.8g 0)
rsrc src p1 50
rload out 0 50

.save v(src) v(out) v(xboard.gain_low) v(xboard.lin_high) v(xboard.rst_n) v(xboard.xmode.half)
.save v(xboard.en_b) v(xboard.en_s) v(xboard.mode_ack) v(xboard.lin) v(xboard.lin_ack)
.save v(xboard.xdut.ec) v(xboard.xdut.xcore.c1) v(xboard.xdut.xcore.vb)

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

* the operating point is taken with rst_n low, and d_cosim runs no rtl there: it holds its outputs at zero,
* which the complemented en_b bridge turns into the reset levels (en_b high, en_s and mode_ack low)
* the rtl starts at the first time step and, with rst_n already low, takes the reset at the first clock edge
* 20 ps steps: at 10 ps the step, the settling and vb differ by under 0.01 dB, 0.02 ns and 0.1 mV
tran 20p $&t_stop 0 20p

* the request at its pad, and the logic's last edges after it, all at half of vccd
* rst_n counts from 40 ns on, after its release from the first reset
let request = pick_gain * v(xboard.gain_low) + pick_lin * v(xboard.lin_high) + pick_reset * (2 * v(xboard.xmode.half) - v(xboard.rst_n)) * (time gt 40n)
meas tran t_request when request=v(xboard.xmode.half) cross=last
if gain_change > 0.5
  meas tran t_en_s when v(xboard.en_s)=v(xboard.xmode.half) cross=last
  meas tran t_en_b when v(xboard.en_b)=v(xboard.xmode.half) cross=last
  meas tran t_mode_ack when v(xboard.mode_ack)=v(xboard.xmode.half) cross=last
  let en_s_ns = 1e9 * (t_en_s - t_request)
  let en_b_ns = 1e9 * (t_en_b - t_request)
  let mode_ack_ns = 1e9 * (t_mode_ack - t_request)
  print en_s_ns en_b_ns mode_ack_ns
end
if pick_lin > 0.5
  meas tran t_lin when v(xboard.lin)=v(xboard.xmode.half) cross=last
  meas tran t_lin_ack when v(xboard.lin_ack)=v(xboard.xmode.half) cross=last
  let lin_ns = 1e9 * (t_lin - t_request)
  let lin_ack_ns = 1e9 * (t_lin_ack - t_request)
  print lin_ns lin_ack_ns
end

* the switch drives before the request, held from the operating point
meas tran en_b_min_before_v min v(xboard.en_b) to=$&t_request
meas tran en_s_max_before_v max v(xboard.en_s) to=$&t_request

let vce_input = v(xboard.xdut.xcore.c1) - v(xboard.xdut.ec)
meas tran vce_input_min_v min vce_input

* vb against its mean over the 25 ns before the request
let t_before = t_request - 25n
meas tran vb_before avg v(xboard.xdut.xcore.vb) from=$&t_before to=$&t_request
meas tran vb_high max v(xboard.xdut.xcore.vb) from=$&t_request
meas tran vb_low min v(xboard.xdut.xcore.vb) from=$&t_request
let vb_rise_v = vb_high - vb_before
let vb_fall_v = vb_before - vb_low
let vb_droop_v = max(vb_rise_v, vb_fall_v)
print vb_rise_v vb_fall_v vb_droop_v

wrdata modechange.dat v(src) v(out) request

* cpu time for the bench budget
rusage time
.endc
.end
