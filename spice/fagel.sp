* fagel top: the blocks, the on-chip emitter and load coils and estimated wire loads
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

* on-chip emitter coil. LE in all is 0.6 nH with the 0.15 nH downbond, set from the simulated input
* impedance for the best S11 over the corners, well above 50 ohm / (2 pi fT) (Re(Zin) saturates near 40 ohm)
xle e gnde fagel_coil l=0.45n q=6 srf=40g

* load coil, with the output network centres the gain on the band
xlcoil c2 vcc fagel_coil l=3.5n q=6 srf=15g

* estimated wire loads, until the core is drawn and extracted
cwb b vss 40f
cwe e vss 40f
cwc1 c1 vss 30f
cwc2 c2 vss 30f
cwvb vb vss 20f

.ends fagel
