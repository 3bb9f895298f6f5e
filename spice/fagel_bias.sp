.subckt fagel_bias iref b e vss

* 48 ohm from the pin: without it the pin's bond and board capacitance, reached through the replica
* bypass, resonate with LE above the band and mu falls below zero. Larger values also make S11 depend
* less on the pin's 0 to 10 pF. Its 130 mV is paid for by the smaller r_b in the compliance.
xriso iref ref vss rppd w=7u l=1u b=0

* 20 pF replica bypass returns to e, so the replica carries no rf
xcbyp ref e cap_cmim w=115u l=115u

* r_b, 3.4 kohm, traded against the isolation resistor within the iref compliance at the slow corners
xrb ref b vss rhigh w=1u l=2.2u b=0

* r_ref = (210/42) r_b as five r_b segments, so both sides drop the same voltage on their base currents
xrref1 ref rref1 vss rhigh w=1u l=2.2u b=0
xrref2 rref1 rref2 vss rhigh w=1u l=2.2u b=0
xrref3 rref2 rref3 vss rhigh w=1u l=2.2u b=0
xrref4 rref3 rref4 vss rhigh w=1u l=2.2u b=0
xrref5 rref4 rbase vss rhigh w=1u l=2.2u b=0

* 42 units at the array's density, mirror ratio 210/42; many units keep the current spread near 1.5%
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
