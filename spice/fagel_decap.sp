.subckt fagel_decap vcc vss

* vcc bypass, 20 pF with 10 ohm
* the resistor damps the bypass against the 1 nH supply bond near 1.1 GHz
xrdamp vcc mid vss rppd w=20u l=0.5u b=0
xcbyp mid vss cap_cmim w=115u l=115u

.ends fagel_decap
