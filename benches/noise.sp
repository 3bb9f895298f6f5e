* fagel noise: NF at 1.8 GHz from .noise with a noiseless 50 ohm source
.include board.sp

.param iref=1.34m

xboard p1 p2 vcore irefb fagel_board
vsup vsup 0 dc {vdd}
vsense vsup vcore dc 0
iref vsup irefb dc {iref}

* noiseless ports, so F = 1 + S_added / (4 k 290 K 50 ohm) at every corner
vsrc src 0 dc 0 ac 1
rsrc src p1 50 noisy=0
rload p2 0 50 noisy=0

.control
* supply current, and the vcc pin's share without the reference current
op
let idd_op_ma = -1000 * i(vsup)
let vcc_op_ma = 1000 * i(vsense)
print idd_op_ma vcc_op_ma

noise v(p2) vsrc lin 1 1.8g 1.8g
setplot noise1
let s_added = inoise_spectrum * inoise_spectrum
let f = 1 + s_added / (4 * 1.380649e-23 * 290 * 50)
let nf_db = 10 * log10(f)
print nf_db

* cpu time for the bench budget
rusage time
.endc
.end
