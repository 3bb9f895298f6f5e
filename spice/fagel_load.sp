.subckt fagel_load vcc c out gndv vss

* de-q resistor, about 300 ohm: holds S21 near 18 dB at typical and lowers the collector
* impedance that Cbc of the cascode feeds back into the input match
xrdeq c vcc vss rppd w=2u l=2u b=0

* series output capacitor, 1.7 pF: with the coil it steps 50 ohm up to the collector and
* centres the gain on the band
xcout c out cap_cmim w=34u l=34u

* bleed keeps |S22| below 1 at low frequency behind the dc block
xrbleed out gndv vss rppd w=2u l=8u b=0

.ends fagel_load
