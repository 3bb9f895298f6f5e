.subckt fagel_bias iref ref b e vss

* the replica's collectors and the top of r_ref meet only here, so the loop testbench can open the mirror there
xfeed iref ref b e vss fagel_bias_feed
xreplica ref ref e vss fagel_replica

.ends fagel_bias

.subckt fagel_bias_feed iref ref b e vss

* pin isolation, 100 ohm, and a damped pin bypass, 20 ohm and 5 pF
* the bypass holds the pin's board capacitance away from LE, which the replica bypass would otherwise load
* the isolation and r_b share the iref compliance, 0.25 V at slow_cold
xriso iref ref vss rppd w=3.3u l=1u b=0
xrpin iref pinb vss rppd w=10u l=0.5u b=0
xcpin pinb vss cap_cmim w=57u l=57u

* replica bypass, 20 pF to e so the replica carries no rf
xcbyp ref e cap_cmim w=115u l=115u

* r_b, 4.3 kohm
xrb ref b vss rhigh w=3u l=9u b=0

.ends fagel_bias_feed

.subckt fagel_replica c top e vss

* r_ref, ten r_b segments for the 210 to 21 base-current ratio
* 3 um wide because their mismatch moves the core current through the 60 mV base drops (1 um gave 4.2 % sigma)
xrref1 top rref1 vss rhigh w=3u l=9u b=0
xrref2 rref1 rref2 vss rhigh w=3u l=9u b=0
xrref3 rref2 rref3 vss rhigh w=3u l=9u b=0
xrref4 rref3 rref4 vss rhigh w=3u l=9u b=0
xrref5 rref4 rref5 vss rhigh w=3u l=9u b=0
xrref6 rref5 rref6 vss rhigh w=3u l=9u b=0
xrref7 rref6 rref7 vss rhigh w=3u l=9u b=0
xrref8 rref7 rref8 vss rhigh w=3u l=9u b=0
xrref9 rref8 rref9 vss rhigh w=3u l=9u b=0
xrref10 rref9 rbase vss rhigh w=3u l=9u b=0

* replica, 21 units at the array's density
xq1 c rbase e vss npn13G2 Nx=1 selft=0
xq2 c rbase e vss npn13G2 Nx=1 selft=0
xq3 c rbase e vss npn13G2 Nx=1 selft=0
xq4 c rbase e vss npn13G2 Nx=1 selft=0
xq5 c rbase e vss npn13G2 Nx=1 selft=0
xq6 c rbase e vss npn13G2 Nx=1 selft=0
xq7 c rbase e vss npn13G2 Nx=1 selft=0
xq8 c rbase e vss npn13G2 Nx=1 selft=0
xq9 c rbase e vss npn13G2 Nx=1 selft=0
xq10 c rbase e vss npn13G2 Nx=1 selft=0
xq11 c rbase e vss npn13G2 Nx=1 selft=0
xq12 c rbase e vss npn13G2 Nx=1 selft=0
xq13 c rbase e vss npn13G2 Nx=1 selft=0
xq14 c rbase e vss npn13G2 Nx=1 selft=0
xq15 c rbase e vss npn13G2 Nx=1 selft=0
xq16 c rbase e vss npn13G2 Nx=1 selft=0
xq17 c rbase e vss npn13G2 Nx=1 selft=0
xq18 c rbase e vss npn13G2 Nx=1 selft=0
xq19 c rbase e vss npn13G2 Nx=1 selft=0
xq20 c rbase e vss npn13G2 Nx=1 selft=0
xq21 c rbase e vss npn13G2 Nx=1 selft=0

.ends fagel_replica
