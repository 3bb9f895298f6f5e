.include ../spice/fagel.sp

.param lb=3.85n cext_iref=5p gain_low=0 lin=0

.subckt fagel_board p1 p2 vsup irefb

xfixture p1 p2 vsup irefb rfin rfout vcc vccd iref gnde gndc gnds gndv fagel_fixture

* vss shares the gndv downbond
xdut rfin rfout vcc vccd iref en_b en_s lin gnde gndc gnds gndv gndv fagel
xmode vccd en_b en_s lin gndv fagel_mode_settled

.ends fagel_board

* the mode logic's output buffers, held where the logic settles: after reset en_b high and en_s low,
* and in the low-gain mode the other way round; lin only in the high-gain mode, as the logic applies it
.subckt fagel_mode_settled vccd en_b en_s lin vss
xbufb en_b stateb vccd vss sg13g2_buf_2
xbufs en_s states vccd vss sg13g2_buf_2
xbuflin lin statelin vccd vss sg13g2_buf_2
vstateb stateb vss dc {vdd * (1 - gain_low)}
vstates states vss dc {vdd * gain_low}
vstatelin statelin vss dc {vdd * lin * (1 - gain_low)}
.ends fagel_mode_settled

.subckt fagel_fixture p1 p2 vsup irefb rfin rfout vcc vccd iref gnde gndc gnds gndv

* self-resonances are estimates, about 5 GHz for a 0402 chip inductor and 40 to 60 GHz for wires
xlb p1 n1 fagel_coil l={lb} q=30 srf=5g
xbondin n1 rfin fagel_coil l=1n q=20 srf=40g
cpadin rfin gndv 100f

xbondout rfout p2 fagel_coil l=1n q=20 srf=40g
cpadout rfout gndv 100f

xbondvcc vsup vcc fagel_coil l=1n q=20 srf=40g
cpadvcc vcc gndv 100f

* the mode logic's supply, its own bond from the same board supply
xbondvccd vsup vccd fagel_coil l=1n q=20 srf=40g
cpadvccd vccd gndv 100f

xbondiref irefb iref fagel_coil l=1n q=20 srf=40g
cpadiref iref gndv 100f
* board trace and reference source, 0 to 10 pF
cextiref irefb 0 {cext_iref}

xdowngnde gnde 0 fagel_coil l=0.15n q=20 srf=60g
* gndc takes two downbonds, 0.15 nH each, 0.1 nH together with their mutual coupling
* with one, the cascode bases' return gives mu 0.92 near 8 GHz at fast_cold
xdowngndc gndc 0 fagel_coil l=0.1n q=20 srf=60g
xdowngnds gnds 0 fagel_coil l=0.15n q=20 srf=60g
xdowngndv gndv 0 fagel_coil l=0.15n q=20 srf=60g

.ends fagel_fixture
