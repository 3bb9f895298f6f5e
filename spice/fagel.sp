.include lumped.sp
.include fagel_core.sp
.include fagel_load.sp

.subckt fagel rfin rfout vcc iref gnde gndc gndv vss

xcore rfin e c2 vcc iref gndc vss fagel_core

* the core's inner nets b, c1 and vb are reached by their hierarchical names, which ngspice ties to the
* nets inside xcore, so their wire loads stay out of the drawn cell
xperiphery rfout vcc gnde gndv vss e c2 xcore.b xcore.c1 xcore.vb fagel_periphery

.ends fagel

.subckt fagel_periphery rfout vcc gnde gndv vss e c2 b c1 vb

xload vcc c2 rfout gndv vss fagel_load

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

.ends fagel_periphery
