.subckt fagel_snubber c2 cs gndc vss

* collector snubbers to the cascode bases' own ground, beside their bypasses
* above the band the collectors' current then closes on gndc and not through the downbonds, which damps the
* cascode's 8 to 10 GHz mode, where the base return's inductance turns its emitter impedance negative
* the resistors stay on the collectors: turned round, the extracted core's operating point stalled at fast_cold
* and at slow_hot in two benches of the sign-off

* c2: 20 ohm and 0.5 pF, about 180 ohm beside the load at 1.8 GHz, 0.6 dB of S21
xrc2 c2 snubc2 vss rppd w=10u l=0.5u b=0
xcc2 snubc2 gndc cap_cmim w=18.26u l=18.26u

* cs: 10 ohm and 1 pF; with 0.5 pF the steer node's own loop rings near 7 GHz
xrcs cs snubcs vss rppd w=20u l=0.5u b=0
xccs snubcs gndc cap_cmim w=25.8u l=25.8u

.ends fagel_snubber
