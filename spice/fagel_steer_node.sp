.subckt fagel_steer_node vcc cs gnds vss

* feed, 20 ohm
* the steered current is about 10 mA, and S keeps 0.4 V or more across it at slow_cold
* 30 um wide for the current density
xrfeed vcc cs vss rppd w=30u l=2.1u b=0

* bypass, 20 pF to gnds, which has its own downbond
* the steered rf current then returns neither through the load's supply nor through gndc
xcbyp cs gnds cap_cmim w=115u l=115u

.ends fagel_steer_node
