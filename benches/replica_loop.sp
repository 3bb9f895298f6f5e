* fagel replica loop: loop gain of the replica mirror, opened between the replica collectors and ref
.include board.sp

.param iref=1.34m

* closed loop, the whole circuit as in the other testbenches
xclosed p1c p2c vsupc irefc fagel_board
vsupc vsupc 0 dc {vdd}
* the reference is a mirror from the supply, so its current collapses as its headroom goes
birefc vsupc irefc i = {iref} * tanh(max(v(vsupc, irefc), 0) / 50m)
rsrcc p1c 0 50
rloadc p2c 0 50

* open loop, the same cells wired as fagel_board, fagel, fagel_core and fagel_bias, on the schematic
* these lines must follow those four cells, and the closed loop's operating point printed beside this one's shows it
xfixture p1 p2 vsup irefb rfin rfout vcc vccd iref gnde gndc gnds gndv fagel_fixture
xmode vccd en_b en_s lin gndv fagel_mode_settled
xswitch vcc vccd en_b en_s feedb feeds vbb vbs gndc gndv fagel_steer
xbiasswitch lin ref chain2 ec gndv fagel_bias_switch
xstraps rfin rfinc ec e gndcc gndc gndsc gnds fagel_straps
xperiphery rfout vcc gnde gndv gndv e c2 fagel_periphery
xinput rfinc b c1 ec lin vcc gndv fagel_input
xcascode c1 c2 cs vb vbb vbs gndv fagel_cascode
xfeed iref ref b ec gndv fagel_bias_feed
xreplica collector ref chain2 ec gndv fagel_replica
xcbias vcc feedb feeds vb vbb vbs gndcc gndv fagel_cbias
xsteer vcc cs gndsc gndv fagel_steer_node
xdecap vcc gndv fagel_decap
vsup vsup 0 dc {vdd}
biref vsup irefb i = {iref} * tanh(max(v(vsup, irefb), 0) / 50m)
rsrc p1 0 50
rload p2 0 50

* break, voltage and current injection (Middlebrook), both dc-transparent
vinject ref collector dc 0 ac 0
iinject 0 ref dc 0 ac 0

.control
op

* operating point, open beside closed
let replica_open_ma = 1000 * i(vinject)
let supply_open_ma = -1000 * i(vsup)
let supply_closed_ma = -1000 * i(vsupc)
let ref_open_v = v(ref)
let ref_closed_v = v(xclosed.xdut.ref)
print replica_open_ma supply_open_ma supply_closed_ma ref_open_v ref_closed_v

* voltage injection
alter @vinject[acmag] = 1
ac dec 50 10k 10g
let tv = -v(collector) / v(ref)

* current injection
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 50 10k 10g
let ti = i(vinject) / (1 - i(vinject))

* loop gain, positive at low frequency for the mirror's negative feedback
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase_deg = 180 / pi * cph(loop)
let loop_gain_db = db(loop[0])
print loop_gain_db

* margin at the first and the last unity crossing, the worse of the two
meas ac unity_hz when loop_mag=1 fall=1
meas ac unity_last_hz when loop_mag=1 fall=last
meas ac phase_first find loop_phase_deg at=unity_hz
meas ac phase_last find loop_phase_deg at=unity_last_hz
let phase_margin_deg = 180 + min(phase_first, phase_last)
print phase_margin_deg

* cpu time for the bench budget
rusage time
.endc
.end
