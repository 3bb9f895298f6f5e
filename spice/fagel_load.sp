.subckt fagel_load vcc c out gndv vss

* de-q, 300 ohm
* it holds s21 near 18 dB and lowers the collector impedance that cbc of the cascode feeds back to the input
xrdeq c vcc vss rppd w=2u l=2u b=0

* output capacitor, 1.7 pF
xcout c out cap_cmim w=34u l=34u

* bleed, 450 ohm
* behind the dc block mu tends to 1/|s22| at low frequency, and this keeps it above 1.2
xrbleed out gndv vss rppd w=2u l=3.2u b=0

.ends fagel_load
