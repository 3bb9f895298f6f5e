.subckt fagel_cbias vcc vb gndc vss

* feed, 280 ohm
* vb stays within a base-current drop of vcc for the input array's headroom, and follows the supply ramp
xrfeed vcc vb vss rppd w=4u l=4u b=0

* bypass, 10 pF to gndc
* gndc has its own downbond, so output current through cbc of the cascode never returns through LE
xcbyp vb gndc cap_cmim w=82u l=82u

.ends fagel_cbias
