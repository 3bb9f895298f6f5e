.include lumped.sp
.include straps.sp
.include fagel_core.sp
.include fagel_load.sp
.include fagel_steer.sp
.include fagel_bias_switch.sp

.subckt fagel rfin rfout vcc vccd iref en_b en_s lin gnde gndc gnds gndv vss

xcore rfinc ec c2 vcc iref gndcc vss feedb feeds vbb vbs gndsc ref chain2 lin fagel_core
xstraps rfin rfinc ec e gndcc gndc gndsc gnds fagel_straps
xperiphery rfout vcc gnde gndv vss e c2 fagel_periphery
xswitch vcc vccd en_b en_s feedb feeds vbb vbs gndc vss fagel_steer
xbiasswitch lin ref chain2 ec vss fagel_bias_switch

.ends fagel

* strap resistance and inductance that the capacitance-only extraction leaves out, from the drawn lengths
* the base strap lies between the dc block and the array, and is taken in series at rfin
.subckt fagel_straps rfin rfinc ec e gndcc gndc gndsc gnds
lbase rfin base {l_strap_b}
rbase base rfinc {r_strap_b}
lemitter ec emitter {l_strap_e}
remitter emitter e {r_strap_e}
lloop gndcc loop {l_strap_vb}
rloop loop gndc {r_strap_vb}
lsteer gndsc steer {l_strap_s}
rsteer steer gnds {r_strap_s}
.ends fagel_straps

.subckt fagel_periphery rfout vcc gnde gndv vss e c2

xload vcc c2 rfout gndv vss fagel_load

* emitter coil, 0.3 nH on chip, self-resonances of both coils estimated
* LE is 0.45 nH with the downbond, set from the simulated input impedance for the best s11 over the corners
xle e gnde fagel_coil l=0.3n q=6 srf=40g

* load coil, 3.5 nH
xlcoil c2 vcc fagel_coil l=3.5n q=6 srf=15g

.ends fagel_periphery
