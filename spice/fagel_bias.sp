.subckt fagel_bias iref ref b e chain2 vss

* the replica's collectors and the top of R1's chain meet only here, so the loop testbench can open the mirror there
* R2's chain starts at chain2, which fagel_bias_switch joins to ref or pulls to e
xfeed iref ref b e vss fagel_bias_feed
xreplica ref ref chain2 e vss fagel_replica

.ends fagel_bias

.subckt fagel_bias_feed iref ref b e vss

* pin isolation, 100 ohm, and a damped pin bypass, 20 ohm and 5 pF
* the bypass holds the pin's board capacitance away from LE, which the replica bypass would otherwise load
* the isolation and r_b share the iref compliance, which the linearity mode's base current binds at slow_hot
xriso iref ref vss rppd w=3.3u l=1u b=0
xrpin iref pinb vss rppd w=10u l=0.5u b=0
xcpin pinb vss cap_cmim w=57u l=57u

* replica bypass, 20 pF to e so the replica carries no rf
xcbyp ref e cap_cmim w=115u l=115u

* r_b, 3.2 kohm
* the linearity mode's base current drops across it, and at slow_hot 4.3 kohm left the reference 0.13 V
xrb ref b vss rhigh w=3u l=6.75u b=0

.ends fagel_bias_feed

* replica, R1 of 12 units always on and R2 of 9 units switched off in the linearity mode
* each group's chain is 210 / n r_b for its n units, so its base drop equals the array's in either mode
* the chains are 6 and 8 equal segments of 2.92 r_b, so their ratio holds whatever the segment heads do
* 3 um wide because their mismatch moves the core current through the 60 mV base drops (1 um gave 4.2 % sigma)
.subckt fagel_replica c top1 top2 e vss

* R1's chain, 17.5 r_b
xrone1 top1 rone1 vss rhigh w=3u l=19.91u b=0
xrone2 rone1 rone2 vss rhigh w=3u l=19.91u b=0
xrone3 rone2 rone3 vss rhigh w=3u l=19.91u b=0
xrone4 rone3 rone4 vss rhigh w=3u l=19.91u b=0
xrone5 rone4 rone5 vss rhigh w=3u l=19.91u b=0
xrone6 rone5 rbase1 vss rhigh w=3u l=19.91u b=0

* R2's chain, 23.3 r_b
xrtwo1 top2 rtwo1 vss rhigh w=3u l=19.91u b=0
xrtwo2 rtwo1 rtwo2 vss rhigh w=3u l=19.91u b=0
xrtwo3 rtwo2 rtwo3 vss rhigh w=3u l=19.91u b=0
xrtwo4 rtwo3 rtwo4 vss rhigh w=3u l=19.91u b=0
xrtwo5 rtwo4 rtwo5 vss rhigh w=3u l=19.91u b=0
xrtwo6 rtwo5 rtwo6 vss rhigh w=3u l=19.91u b=0
xrtwo7 rtwo6 rtwo7 vss rhigh w=3u l=19.91u b=0
xrtwo8 rtwo7 rbase2 vss rhigh w=3u l=19.91u b=0

* R1, 12 units at the array's density
xq1 c rbase1 e vss npn13G2 Nx=1 selft=0
xq2 c rbase1 e vss npn13G2 Nx=1 selft=0
xq3 c rbase1 e vss npn13G2 Nx=1 selft=0
xq4 c rbase1 e vss npn13G2 Nx=1 selft=0
xq5 c rbase1 e vss npn13G2 Nx=1 selft=0
xq6 c rbase1 e vss npn13G2 Nx=1 selft=0
xq7 c rbase1 e vss npn13G2 Nx=1 selft=0
xq8 c rbase1 e vss npn13G2 Nx=1 selft=0
xq9 c rbase1 e vss npn13G2 Nx=1 selft=0
xq10 c rbase1 e vss npn13G2 Nx=1 selft=0
xq11 c rbase1 e vss npn13G2 Nx=1 selft=0
xq12 c rbase1 e vss npn13G2 Nx=1 selft=0

* R2, 9 units; with its bases at e its collectors on c carry no current
xq13 c rbase2 e vss npn13G2 Nx=1 selft=0
xq14 c rbase2 e vss npn13G2 Nx=1 selft=0
xq15 c rbase2 e vss npn13G2 Nx=1 selft=0
xq16 c rbase2 e vss npn13G2 Nx=1 selft=0
xq17 c rbase2 e vss npn13G2 Nx=1 selft=0
xq18 c rbase2 e vss npn13G2 Nx=1 selft=0
xq19 c rbase2 e vss npn13G2 Nx=1 selft=0
xq20 c rbase2 e vss npn13G2 Nx=1 selft=0
xq21 c rbase2 e vss npn13G2 Nx=1 selft=0

.ends fagel_replica
