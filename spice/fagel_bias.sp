.subckt fagel_bias iref b e vss

* 47 ohm pin isolation
* without it the pin's bond and board capacitance reach LE through the replica bypass, and mu falls below zero
* its 130 mV comes out of the iref compliance, paid for by the smaller r_b
xriso iref ref vss rppd w=7u l=1u b=0

* replica bypass, 20 pF to e so the replica carries no rf
xcbyp ref e cap_cmim w=115u l=115u

* r_b, 3.4 kohm
xrb ref b vss rhigh w=3u l=7.2u b=0

* r_ref, five r_b segments for the 210 to 42 base-current ratio
* 3 um wide because their mismatch moves the core current through the 60 mV base drops (1 um gave 4.2 % sigma)
xrref1 ref rref1 vss rhigh w=3u l=7.2u b=0
xrref2 rref1 rref2 vss rhigh w=3u l=7.2u b=0
xrref3 rref2 rref3 vss rhigh w=3u l=7.2u b=0
xrref4 rref3 rref4 vss rhigh w=3u l=7.2u b=0
xrref5 rref4 rbase vss rhigh w=3u l=7.2u b=0

* replica, 42 units at the array's density
xq1 ref rbase e vss npn13G2 Nx=1 selft=0
xq2 ref rbase e vss npn13G2 Nx=1 selft=0
xq3 ref rbase e vss npn13G2 Nx=1 selft=0
xq4 ref rbase e vss npn13G2 Nx=1 selft=0
xq5 ref rbase e vss npn13G2 Nx=1 selft=0
xq6 ref rbase e vss npn13G2 Nx=1 selft=0
xq7 ref rbase e vss npn13G2 Nx=1 selft=0
xq8 ref rbase e vss npn13G2 Nx=1 selft=0
xq9 ref rbase e vss npn13G2 Nx=1 selft=0
xq10 ref rbase e vss npn13G2 Nx=1 selft=0
xq11 ref rbase e vss npn13G2 Nx=1 selft=0
xq12 ref rbase e vss npn13G2 Nx=1 selft=0
xq13 ref rbase e vss npn13G2 Nx=1 selft=0
xq14 ref rbase e vss npn13G2 Nx=1 selft=0
xq15 ref rbase e vss npn13G2 Nx=1 selft=0
xq16 ref rbase e vss npn13G2 Nx=1 selft=0
xq17 ref rbase e vss npn13G2 Nx=1 selft=0
xq18 ref rbase e vss npn13G2 Nx=1 selft=0
xq19 ref rbase e vss npn13G2 Nx=1 selft=0
xq20 ref rbase e vss npn13G2 Nx=1 selft=0
xq21 ref rbase e vss npn13G2 Nx=1 selft=0
xq22 ref rbase e vss npn13G2 Nx=1 selft=0
xq23 ref rbase e vss npn13G2 Nx=1 selft=0
xq24 ref rbase e vss npn13G2 Nx=1 selft=0
xq25 ref rbase e vss npn13G2 Nx=1 selft=0
xq26 ref rbase e vss npn13G2 Nx=1 selft=0
xq27 ref rbase e vss npn13G2 Nx=1 selft=0
xq28 ref rbase e vss npn13G2 Nx=1 selft=0
xq29 ref rbase e vss npn13G2 Nx=1 selft=0
xq30 ref rbase e vss npn13G2 Nx=1 selft=0
xq31 ref rbase e vss npn13G2 Nx=1 selft=0
xq32 ref rbase e vss npn13G2 Nx=1 selft=0
xq33 ref rbase e vss npn13G2 Nx=1 selft=0
xq34 ref rbase e vss npn13G2 Nx=1 selft=0
xq35 ref rbase e vss npn13G2 Nx=1 selft=0
xq36 ref rbase e vss npn13G2 Nx=1 selft=0
xq37 ref rbase e vss npn13G2 Nx=1 selft=0
xq38 ref rbase e vss npn13G2 Nx=1 selft=0
xq39 ref rbase e vss npn13G2 Nx=1 selft=0
xq40 ref rbase e vss npn13G2 Nx=1 selft=0
xq41 ref rbase e vss npn13G2 Nx=1 selft=0
xq42 ref rbase e vss npn13G2 Nx=1 selft=0

.ends fagel_bias
