.subckt fagel_cbias vcc feedb feeds vb vbb vbs gndc vss

* feeds from vcc, 280 ohm for the whole array, scaled inversely to each group's units
* every on base then sits one base-current drop (about 5 mV) below vcc, so the current splits by area
* the switched feeds come from vcc through the switch cell, whose 16 ohm pmos is taken off their length
xrfeeda vcc vb vss rppd w=4u l=14.95u b=0
xrfeedb feedb vbb vss rppd w=4u l=5.55u b=0
xrfeeds feeds vbs vss rppd w=4u l=5.55u b=0

* bypasses to gndc, 10 pF for the whole array, scaled by each group's share
* each feed and bypass give about 2.8 ns, so an incoming base ramps on its own and takes no charge from another
xcbypa vb gndc cap_cmim w=43.8u l=43.8u
xcbypb vbb gndc cap_cmim w=69.2u l=69.2u
xcbyps vbs gndc cap_cmim w=69.2u l=69.2u

.ends fagel_cbias
