.include lumped.sp
.include fagel_input.sp
.include fagel_cascode.sp
.include fagel_bias.sp
.include fagel_cbias.sp
.include fagel_load.sp
.include fagel_decap.sp

.subckt fagel rfin rfout vcc iref gnde gndc gndv vss

xinput rfin b c1 e vss fagel_input
xcascode c1 c2 vb vss fagel_cascode
xbias iref b e vss fagel_bias
xcbias vcc vb gndc vss fagel_cbias
xload vcc c2 rfout gndv vss fagel_load
xdecap vcc vss fagel_decap

* emitter coil, 0.45 nH on chip, self-resonances of both coils estimated
* LE is 0.6 nH with the downbond, set from the simulated input impedance for the best s11 over the corners
xle e gnde fagel_coil l=0.45n q=6 srf=40g

* load coil, 3.5 nH
xlcoil c2 vcc fagel_coil l=3.5n q=6 srf=15g

* estimated wire loads, rough values until the core is extracted
cwb b vss 40f
cwe e vss 40f
cwc1 c1 vss 30f
cwc2 c2 vss 30f
cwvb vb vss 20f

.ends fagel
