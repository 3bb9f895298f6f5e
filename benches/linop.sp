* fagel linop: operating point in the normal and the linearity mode, supply current, reference headroom and the largest collector-emitter voltage
.include board.sp

.param iref=1.34m

xboard p1 p2 vcore irefb fagel_board
vsup vsup 0 dc {vdd}
vsense vsup vcore dc 0
* the reference is a mirror from the supply, so its current collapses as its headroom goes
biref vsup irefb i = {iref} * tanh(max(v(vsup, irefb), 0) / 50m)
rsrc p1 0 50
rload p2 0 50

.control
* normal mode, as the logic leaves it after reset
op
let idd_normal_ma = -1000 * i(vsup)
let array_normal_ma = 1000 * i(vsense)
let compliance_normal_v = v(vsup) - v(irefb)
print idd_normal_ma compliance_normal_v

* linearity mode
alterparam lin = 1
reset
op
let idd_lin_ma = -1000 * i(vsup)
let current_ratio = 1000 * i(vsense) / op1.array_normal_ma
let iref_compliance_lin_v = v(vsup) - v(irefb)
print idd_lin_ma current_ratio iref_compliance_lin_v

* every hbt: input array, cascode groups A and B, group S on the steer node, and replica
let vce_input = v(xboard.xdut.xcore.c1) - v(xboard.xdut.ec)
let vce_cascode = v(xboard.xdut.c2) - v(xboard.xdut.xcore.c1)
let vce_steer = v(xboard.xdut.xcore.cs) - v(xboard.xdut.xcore.c1)
let vce_replica = v(xboard.xdut.ref) - v(xboard.xdut.ec)
let vce_max_lin_v = max(max(vce_input, vce_steer), max(vce_cascode, vce_replica))
let vce_input_lin_v = vce_input
print vce_max_lin_v vce_input_lin_v

* cpu time for the bench budget
rusage time
.endc
.end
