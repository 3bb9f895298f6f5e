.subckt fagel_cbias vcc vb gndc vss

* 940 ohm feed: vb sits one base-current drop below vcc, so the input device keeps 0.45 V at slow_cold
xrfeed vcc vb vss rppd w=2u l=7u b=0

* 10 pF bypass on its own downbonded ground, so output current through Cbc never returns through LE
xcbyp vb gndc cap_cmim w=82u l=82u

.ends fagel_cbias
