.subckt fagel_snubber c2 cs gndc vss

* collector snubbers to the cascode bases' own ground, beside their bypasses
* above the band the collectors' current then closes on gndc and not through the downbonds, which damps the
* cascode's 8 to 10 GHz mode, where the base return's inductance turns its emitter impedance negative
* each capacitor faces its collector and each resistor gndc, so the resistors carry no dc voltage; the other
* way round the extracted core's operating point took five times as long at slow_hot

* c2: 0.5 pF and 20 ohm, about 180 ohm beside the load at 1.8 GHz
xcc2 c2 snubc2 cap_cmim w=18.26u l=18.26u
xrc2 snubc2 gndc vss rppd w=10u l=0.5u b=0

* cs: 1 pF and 10 ohm; with 0.5 pF the steer node's own loop rings near 7 GHz
xccs cs snubcs cap_cmim w=25.8u l=25.8u
xrcs snubcs gndc vss rppd w=20u l=0.5u b=0

.ends fagel_snubber
