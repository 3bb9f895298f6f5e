.include ../spice/fagel.sp

.param lb=3.9n cext_iref=5p gain_low=0 lin=0 constant_q=0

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

* the package's coils hold their q at 1.8 GHz (fagel_coil), or with held = 1 at every frequency from 10 MHz to
* 20 GHz, within 1 %: a ladder of r-l sections two a decade from 100 kHz to 1 THz, whose resistances grow as
* omega^alpha with tan(alpha pi / 2) = q, and in series the inductance of the sections above; its inductance is l
* at 1.8 GHz and falls as the constant phase requires, by 5 % at 9 GHz for q = 20
* the wire's dc resistance stays in series, bypassed above 10 kHz, since with none the operating point of the
* extracted core fails at slow_hot
.subckt fagel_package_coil a b l=1n q=20 srf=30g held=0
.if (held == 1)
.param alpha = {2 / 3.14159265 * atan(q)}
.param ratio = {sqrt(10)}
.param scale = {l * (1.1309734e10)^(1 - alpha) * log(ratio) * sin(3.14159265 * alpha) / (3.14159265 * sin(1.5707963 * alpha))}
.param lowest = {6.2831853e5}
ltail a n0 {scale * (lowest * ratio^15)^(alpha - 1) / (1 - ratio^(alpha - 1))}
r0 n0 n1 {scale * (lowest)^alpha}
l0 n0 n1 {scale * (lowest)^(alpha - 1)}
r1 n1 n2 {scale * (lowest * ratio)^alpha}
l1 n1 n2 {scale * (lowest * ratio)^(alpha - 1)}
r2 n2 n3 {scale * (lowest * ratio^2)^alpha}
l2 n2 n3 {scale * (lowest * ratio^2)^(alpha - 1)}
r3 n3 n4 {scale * (lowest * ratio^3)^alpha}
l3 n3 n4 {scale * (lowest * ratio^3)^(alpha - 1)}
r4 n4 n5 {scale * (lowest * ratio^4)^alpha}
l4 n4 n5 {scale * (lowest * ratio^4)^(alpha - 1)}
r5 n5 n6 {scale * (lowest * ratio^5)^alpha}
l5 n5 n6 {scale * (lowest * ratio^5)^(alpha - 1)}
r6 n6 n7 {scale * (lowest * ratio^6)^alpha}
l6 n6 n7 {scale * (lowest * ratio^6)^(alpha - 1)}
r7 n7 n8 {scale * (lowest * ratio^7)^alpha}
l7 n7 n8 {scale * (lowest * ratio^7)^(alpha - 1)}
r8 n8 n9 {scale * (lowest * ratio^8)^alpha}
l8 n8 n9 {scale * (lowest * ratio^8)^(alpha - 1)}
r9 n9 n10 {scale * (lowest * ratio^9)^alpha}
l9 n9 n10 {scale * (lowest * ratio^9)^(alpha - 1)}
r10 n10 n11 {scale * (lowest * ratio^10)^alpha}
l10 n10 n11 {scale * (lowest * ratio^10)^(alpha - 1)}
r11 n11 n12 {scale * (lowest * ratio^11)^alpha}
l11 n11 n12 {scale * (lowest * ratio^11)^(alpha - 1)}
r12 n12 n13 {scale * (lowest * ratio^12)^alpha}
l12 n12 n13 {scale * (lowest * ratio^12)^(alpha - 1)}
r13 n13 n14 {scale * (lowest * ratio^13)^alpha}
l13 n13 n14 {scale * (lowest * ratio^13)^(alpha - 1)}
r14 n14 wire {scale * (lowest * ratio^14)^alpha}
l14 n14 wire {scale * (lowest * ratio^14)^(alpha - 1)}
rwire wire b {1.1309734e10 * l / (2 * q)}
cwire wire b {q / (6.2831853e4 * 5.6548668e9 * l)}
cwinding a b {1 / ((6.2831853 * srf)^2 * l)}
.else
xcoil a b fagel_coil l={l} q={q} srf={srf}
.endif
.ends fagel_package_coil

.subckt fagel_fixture p1 p2 vsup irefb rfin rfout vcc vccd iref gnde gndc gnds gndv

* self-resonances are estimates, about 5 GHz for a 0402 chip inductor and 40 to 60 GHz for wires
xlb p1 n1 fagel_package_coil l={lb} q=30 srf=5g held={constant_q}
xbondin n1 rfin fagel_package_coil l=1n q=20 srf=40g held={constant_q}
cpadin rfin gndv 100f

xbondout rfout p2 fagel_package_coil l=1n q=20 srf=40g held={constant_q}
cpadout rfout gndv 100f

xbondvcc vsup vcc fagel_package_coil l=1n q=20 srf=40g held={constant_q}
cpadvcc vcc gndv 100f

* the mode logic's supply, its own bond from the same board supply
xbondvccd vsup vccd fagel_package_coil l=1n q=20 srf=40g held={constant_q}
cpadvccd vccd gndv 100f

xbondiref irefb iref fagel_package_coil l=1n q=20 srf=40g held={constant_q}
cpadiref iref gndv 100f
* board trace and reference source, 0 to 10 pF
cextiref irefb 0 {cext_iref}

xdowngnde gnde 0 fagel_package_coil l=0.15n q=20 srf=60g held={constant_q}
* gndc takes two downbonds, 0.15 nH each, 0.1 nH together with their mutual coupling
xdowngndc gndc 0 fagel_package_coil l=0.1n q=20 srf=60g held={constant_q}
xdowngnds gnds 0 fagel_package_coil l=0.15n q=20 srf=60g held={constant_q}
xdowngndv gndv 0 fagel_package_coil l=0.15n q=20 srf=60g held={constant_q}

.ends fagel_fixture
