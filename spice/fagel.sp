.include lumped.sp
.include fagel_core.sp
.include fagel_load.sp

.subckt fagel rfin rfout vcc iref gnde gndc gndv vss

xcore rfin e c2 vcc iref gndc vss fagel_core
xperiphery rfout vcc gnde gndv vss e c2 fagel_periphery

.ends fagel

.subckt fagel_periphery rfout vcc gnde gndv vss e c2

xload vcc c2 rfout gndv vss fagel_load

* emitter coil, 0.3 nH on chip, self-resonances of both coils estimated
* LE is 0.45 nH with the downbond, set from the simulated input impedance for the best s11 over the corners
xle e gnde fagel_coil l=0.3n q=6 srf=40g

* load coil, 3.5 nH
xlcoil c2 vcc fagel_coil l=3.5n q=6 srf=15g

.ends fagel_periphery
