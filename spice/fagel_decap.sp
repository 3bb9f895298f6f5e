.subckt fagel_decap vcc vss

* 20 pF vcc bypass to vss, which is bonded with gndv. The 10 ohm damps its 1.1 GHz resonance with the
* supply bond wire. It sits in the core, so the layout draws, checks and extracts it.
xrdamp vcc mid vss rppd w=20u l=0.5u b=0
xcbyp mid vss cap_cmim w=115u l=115u

.ends fagel_decap
