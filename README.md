# Fagel

Fagel is a 1.8 GHz low-noise amplifier IP on IHP SG13G2 for the antenna port of a multimode cellular receiver
(1.75 to 1.85 GHz). It is a single-ended cascode of npn13G2 arrays with inductive emitter degeneration. The
input array is biased at Fukui's optimum current density and sized so that its optimum source resistance is
50 ohm, so one input network, an off-chip LB with the input bond wire, gives both the noise match and the power
match. A second gain step of 12 dB steers part of the array's signal current away from the load at the cascode,
switched make-before-break by a small mode logic on its own supply. A linearity mode raises the array current by
1.73 in the high-gain mode, for the transmitter's leakage in full-duplex bands, and switches in base-emitter
capacitance so that the input match holds. Every block is hand-written SPICE on the kit's devices, and the mode
logic is SystemVerilog. The core (input array, split cascode, split replica bias, switched capacitance, steer node
and bypass capacitors), the two switch cells and the output network are drawn by KLayout scripts, and every row of
the sign-off runs on their extractions inside the whole circuit and board fixture.

```
 board and package (benches/board.sp)   |  die (spice/fagel.sp; fagel_core drawn, the rest lumped or schematic)
                                        |
 port 1 -- LB 3.9 nH --- bond 1 nH --+-- rfin -- 7 pF --+-- b -- input array, 210 npn13G2 -- e -- LE coil 0.3 nH -- gnde -- downbond 0.15 nH
                                     |                  |     0.75 pF b-e MIM, and 0.75 pF through a 160 um NMOS to e on lin
                               pad 100 fF      r_b 3.2 k from ref                        c1
                                                                                        |
            cascode A, 60 units, always on -------- vb  -- 980 ohm from vcc, 2.86 pF to gndc --+-- collectors to c2
            cascode B, 150 units, high gain ------- vbb -- 376 ohm + switch from vcc, 7.14 pF --+-- collectors to c2
            cascode S, 150 units, low gain -------- vbs -- 376 ohm + switch from vcc, 7.14 pF --+-- collectors to cs
                 gndc: two downbonds, 0.1 nH      cs: 20 ohm from vcc, 20 pF to gnds, own downbond 0.15 nH
                 snubbers to gndc: c2 through 20 ohm + 0.5 pF, cs through 10 ohm + 1 pF
                                                                                        |
 port 2 -- bond 1 nH --+-- rfout -- 1.7 pF --+------------------------------------ c2 -- load coil 3.5 nH || 300 ohm -- vcc -- bond 1 nH -- supply
                       |       |                                                                  |
                  pad 100 fF  450 ohm bleed to gndv                                    20 pF + 10 ohm bypass to vss
 iref pin (bond 1 nH, pad, 0 to 10 pF) -+- 100 ohm -- ref -- replica R1, 12 npn13G2 through six 2.92 r_b segments, emitters on e; 20 pF ref to e
                                        |                +- fagel_bias_switch on lin -- chain2 -- replica R2, 9 npn13G2 through eight segments
                                        +- 20 ohm + 5 pF to vss
 vccd (bond 1 nH from the supply) -- fagel_steer: B and S feed switches (16 ohm PMOS at vcc) and base pull-downs to gndc, on en_b, en_s
 clk, rst_n, gain_low, lin_high (bonds, pads) -- mode logic fagel_mode on vccd -- en_b, en_s, lin, mode_ack, lin_ack through sg13g2_buf_2
```

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst) (`make datasheet`), gives every figure of the three modes at
each corner from the extracted core and the model, with the pins, the operating conditions, the main curves and
the mode change. The table below is the short form.

Every figure in the table is from `signoff run signoff/fagel.toml` in the clean-clone .ci/run of commit 6b10d0a
(2026-12-26, 08:03 to 08:29 UTC), on the blocks drawn by `make gds`: the whole circuit and board fixture with the
extracted core, switch cells and output network at the four corners (runs/signoff_runs.csv, written by `make runs`,
holds every bench run of it with its CPU time). The limits are those of the specification, except the rows that
the design adds: mu_iref_pin, s11_iref_pin, replica_pm, nf_match, s11_match, idd_mismatch, nf_low_gain,
s11_low_gain, gain_step_mismatch, mode_change_settle, mode_change_vce_input, mode_change_vb_droop, logic_checks,
the stability rows with the package at its stated Q (mu_constant_q, mu_constant_q_low_gain,
mu_constant_q_linearity) and the linearity mode's rows (nf_linearity, s21_linearity, s11_linearity, mu_linearity,
iip3_linearity, idd_linearity, idd_linearity_mismatch, iref_compliance_linearity, vce_max_linearity,
linearity_current_ratio).

| Figure | High gain, typical | High gain, worst | Low gain, typical | Low gain, worst | Linearity, typical | Linearity, worst | Limit |
|---|---|---|---|---|---|---|---|
| NF at 1.8 GHz | 1.02 dB | 1.54 dB (slow_hot) | 6.04 dB | 6.99 dB (slow_hot) | 1.27 dB | 2.01 dB (slow_hot) | at most 2.8 dB; low gain at most 8 dB |
| NF - NFmin at 1.8 GHz | 0.083 dB | | | | | | at most 0.1 dB, typical |
| S21 at 1.8 GHz | 17.5 dB | 16.0 dB (slow_hot) | 5.69 dB | 4.42 dB (slow_hot) | 18.4 dB | 16.9 dB (slow_hot) | at least 12 dB (high gain and linearity) |
| Gain step at 1.8 GHz | 11.84 dB | 11.56 dB (slow_hot), 12.29 dB (fast_cold) | | | 12.69 dB | 12.51 dB (slow_hot), 12.99 dB (fast_cold) | 11 to 13 dB, between the normal modes |
| Gain step under mismatch (10 samples at typical) | 11.76 to 11.92 dB | | | | | | 11 to 13 dB |
| S11, 1.75 to 1.85 GHz | -13.4 dB | -10.8 dB (slow_hot) | -14.4 dB | -10.7 dB (fast_cold) | -16.2 dB | -11.4 dB (fast_cold) | at most -10 dB |
| S11 with 0 to 10 pF on the iref pin | -13.4 dB | -10.8 dB (slow_hot, 10 pF) | | | | | at most -10 dB |
| S11 at typical, beside the noise match | -13.4 dB | | | | | | at most -15 dB (stretch) |
| IIP3, tones at 1.80 and 1.84 GHz | -1.12 dBm | -2.44 dBm (fast_cold) | | | +1.20 dBm | -0.51 dBm (fast_cold) | at least -12 dBm; linearity at least +2 dBm |
| mu, 10 MHz to 20 GHz | 1.25 | 1.23 (slow_hot) | 1.25 | 1.23 (slow_hot) | 1.25 | 1.23 (slow_hot) | above 1 |
| mu, 10 MHz to 20 GHz, package at its stated Q at every frequency | 1.050 | 1.050 (slow_cold) | 1.052 | 1.051 (slow_hot) | 1.050 | 1.049 (slow_cold) | above 1 |
| Supply current, with the 1.34 mA reference | 14.6 mA | | 14.6 mA | | 24.3 mA | | at most 28 mA, typical |
| Array current over the normal mode's | | | | | 1.733 | 1.709 (slow_hot), 1.744 (fast_cold) | 1.65 to 1.80 |
| Largest collector-emitter voltage, at the operating point and with a -35 dBm tone | 1.00 V | 1.16 V (slow_cold) | | | 0.88 V | 0.99 V (slow_cold) | below 1.5 V |
| Tone gain after power-up | 17.5 dB | 15.9 dB (slow_hot) | | | | | at least 12 dB |
| Mode change, tone step through the logic | 11.82 dB | 11.55 dB (slow_hot), 12.28 dB (fast_cold) | | | | | 11 to 13 dB |
| Mode change, settling within 0.2 dB after the request | 73.0 ns | 73.5 ns (slow_cold) | | | | | at most 100 ns |
| Mode change, least collector-emitter voltage of the input array | 0.69 V | 0.47 V (slow_cold) | | | | | at least 0.3 V |
| Mode change, vb excursion | 8.9 mV | 14.9 mV (fast_cold) | | | | | at most 30 mV (stretch) |
| NF, S21, S11 under mismatch (10 samples at typical, worst) | 1.02 dB, 17.5 dB, -13.3 dB | | | | | | as above |
| Supply current under mismatch (10 samples at typical) | 14.41 to 14.79 mA | | | | 23.96 to 24.77 mA | | at most 28 mA |
| Replica loop phase margin, 0 to 10 pF on the iref pin | 67 deg | 54 deg (fast_cold, 1 fF) | | | | | at least 45 deg |
| IREF compliance below vcc | 0.53 V | 0.27 V (slow_cold) | | | 0.47 V | 0.20 V (slow_cold) | at least 0.15 V (linearity) |
| Logic bench, failed and made checks | 0 and 774,213 | | | | | | at most 0; at least 400,000 |
| Unknown logic outputs after reset | 0 | | | | | | at most 0 |
| Routed logic, worst setup and hold slack at 100 MHz | 4.488 and 0.263 ns (slow) | 4.762 and 0.098 ns (fast) | | | | | at least 0 ns |
| Routed logic, routing DRC violations | 0 | | | | | | at most 0 |

The linearity mode's step is from its high gain to the low-gain mode (gainstep's step_lin_db), which the logic
never applies in one change, since the linearity mode is left at the first edge of a change to the low-gain mode.
mu with the package at its stated Q is least at 20 GHz, the end of the sweep, in every mode at every corner
(sparam's and gainstep's mu_min_ghz); Stability above the band gives the reason and the package that the row
assumes. The collector-emitter voltages are held at the operating point, through power-up and with the power-up
bench's single tone of -35 dBm, and in the linearity mode at the operating point alone. The two-tone bench's tones
(-40 and -35 dBm each) are not read for them, and the rule does not hold near compression: two tones of -15 dBm
each at 1.80 and 1.84 GHz peak as one tone of -9 dBm does, which takes the cascode's collector-emitter voltage to
1.91 V at typical in the high-gain mode (Transient records).

Every row of the specification and every own row is met on the extracted blocks at the four corners, in every
mode where the row applies, except two. The stretch row s11_match gates nothing, and the linearity mode's own
IIP3 row (at least +2 dBm) is missed at every corner: +1.20, +1.33, +1.84 and -0.51 dBm at typical, slow_hot,
slow_cold and fast_cold. The raised current gives 1.9 to 3.2 dB over the normal mode, not the 3 dB at every corner
that the plan expected, and three recorded attempts did not reach the row (doc/failures.rst, "Linearity mode's
IIP3 short of its row"). It stays in signoff/pending with its best figures, so `signoff run signoff/fagel.toml`
ends SIGNOFF OPEN. That .ci/run ended it so, with its seven faults caught, and ended the drawn blocks'
configurations (core, steer, load and bias_switch) with SIGNOFF PASS: DRC clean, LVS matched and the core's layout
fault caught. signoff/pending also holds the project's own keys s11_match, s11_margin, logic_lvs, model_iip3,
model_nf_linearity, model_records_slow_hot, ci_time and crossing_convergence, which gate nothing in the
sign-off.

The S11 margin is the weakest row of the specification. The design review asked for S11 of at most -13 dB at
every corner in both gain modes (G1, G4); the extracted core reaches -10.8 dB in the high-gain mode at slow_hot and
-10.7 dB in the low-gain mode at fast_cold, against the -10 dB limit, and three recorded attempts did not lift the
worst of the eight (doc/design_review.rst, G1). The input resistance is held near 30 to 36 ohm by the shunt
capacitance at b (Input match and noise match). S11 at typical is -13.4 dB, not the -15 dB that the noise match
aimed at. Both stay open in signoff/pending (s11_margin, s11_match).

![S-parameters](doc/sparam.png)

## Design

The unit sweep (`make sweep`, runs/unit_sweep.csv) runs one npn13G2 (Nx = 1) at Vce = 0.6 V and fits its noise
parameters at 1.8 GHz from .noise runs at six source impedances.

| Quantity | Value |
|---|---|
| J_opt (least NFmin) | 0.42 mA/um2, 26 uA a unit, NFmin 0.217 dB |
| Design density | 1.02 mA/um2, 64 uA a unit, NFmin 0.232 dB (0.015 dB above the floor) |
| Rs-opt of a unit at the design density | 10.53 kohm (Xs-opt 6.8 kohm) |
| fT and beta of a unit there | 66 GHz, 800 |
| M | 210 (the sweep gives 210.6; 210 units are 50.1 ohm and an exact 10:1 mirror with 21 replica units) |
| Array current | 13.4 mA, reference current 1.34 mA |

![unit sweep](doc/unit_sweep.png)

### Mirror ratio

The replica sets the core current from IREF through r_b and r_ref (ten r_b segments in series, so the base
drops scale by 10 as the currents do). The ratio trades three figures:

| Ratio | Reference current | Replica units | Current sigma, one area draw a unit | Supply current | Compliance at slow_cold |
|---|---|---|---|---|---|
| 5 | 2.7 mA | 42 | about 1.5 % | 16.1 mA | 0.27 V with r_b 3.4 k and 47 ohm isolation |
| 10 (built) | 1.34 mA | 21 | about 2.2 % | 14.5 mA | 0.25 V with r_b 4.3 k and 100 ohm isolation |
| 25 | 0.54 mA | 8 to 9 | about 3.4 % | about 13.7 mA | |

The first two lines are runs (the ratio 5 from the first cut's sign-off, the ratio 10 from the sign-off run of the
core before the gain step). The ratio 25 is the plan review's estimate and was not run. At 10 the supply current
falls by 1.6 mA, and the freed compliance goes to a longer r_b (less noise) and to a larger pin isolation. The
linearity mode's raised base current later took r_b back to 3.2 kohm, with the replica split into R1 and R2 (Linearity
mode). As built the supply current is 14.6 mA at typical and spreads from 14.35 to 14.75 mA over ten mismatch
samples (Results).

### Input match and noise match

LE is 0.45 nH in all (0.3 nH on chip and the 0.15 nH downbond), with 0.75 pF of fixed base-emitter MIM, the
off switch of the linearity mode's 0.75 pF beside it, a 7 pF DC block and LB at 3.9 nH, set on the extracted core
with the gain step, the linearity mode and the collector snubbers in place for the best worst-case S11 over the
corners in the three modes. The noise match is within 0.1 dB of NFmin at typical (0.083 dB extracted). The optimum source and the
power match both move with the HBTs' capacitance, so S11 stays short of the -13 dB that the design review asked
for at every corner in both gain modes (G1, signoff/pending s11_margin).

A shunt capacitance Cp at b bounds the real part of the input impedance that the series network transforms
towards 50 ohm, near 1 / (2 a omega Cp), where a = 1 + omega Cp X and X is the series branch's reactance (design
review K1). Cp is mostly the array's Cbc, doubled by the cascode's emitter, about 1 pF, which gives about 32 ohm.
This is an estimate from the extracted impedances, not a proof, and it agrees with the sparam bench's Re(Zin) in
the sign-off run of Results, 30 to 35 ohm over the corners in the normal mode and 36 to 40 ohm in the linearity
mode. With the resistance held there, the worst corners lose their margin to reactance, which spreads from
-14 ohm at fast_cold to +9 ohm at slow_hot with the HBTs' capacitance while LB is fixed. A larger margin needs a topology whose shunt at b is smaller or whose match does not lean on the HBTs' capacitance.
doc/design_review.rst (F1, F3, F6, L2, G1, K1) and doc/failures.rst give the runs.

### Gain step

The cascode is split into three groups on the one c1 node. A (60 units) is always on and collects into the load,
B (150 units) collects into the load in the high-gain mode, and S (150 units) collects into the steer node cs in
the low-gain mode. B and S are the same size, so the input array keeps its operating point in both modes, and in
the low-gain mode 60 / 210 of the signal current reaches the load. The area ratio alone gives 10.9 dB; the
cascode bases' feedback from the output lifts the high-gain mode more than the low-gain mode and adds 0.7 to
1.4 dB, which is why A is 60 units and not 53 (doc/failures.rst).

| Part | Size | Reason |
|---|---|---|
| Group feeds from vcc | A 980 ohm, B and S 376 ohm plus the 16 ohm switch | 280 ohm for the whole array scaled by each group's units, so every on base sits at the same voltage and the current splits by area |
| Group bypasses to gndc | A 2.86 pF, B and S 7.14 pF | 10 pF scaled by share; each feed and bypass give about 2.8 ns, so an incoming base ramps on its own (design review G2) |
| Group base resistors | rppd 0.5 um long, A 22.9 um wide, B and S 57.1 um | the 2.5 ohm of the 210 on units scaled by each group's share, for mu |
| Steer node cs | 20 ohm from vcc, 20 pF to gnds, own downbond | the steered 9.5 mA returns through neither the load's supply nor gndc; S keeps 0.53 V or more of collector-emitter voltage at the corners and 0.50 V at the crossings |
| Switch cell fagel_steer | 100 um PMOS (16 ohm) at the vcc end of each switched feed, 10 um NMOS base pull-down to gndc, inverter on vccd | an off group draws no feed current and its base is emptied in a few nanoseconds; no base is ever connected to another |
| gndc | two exposed-paddle downbonds, 0.1 nH together | the cascode bases' own return, whose inductance turns the groups' emitter impedance negative above the band (R1, Stability above the band) |

The off group's base-emitter junction is reverse biased by c1, by 0.49 V at slow_cold to 0.81 V at fast_cold
(gainstep's vbe_off_v in the sign-off run), and by 0.93 V at the fast and hot crossing at 1.65 V (Crossings). The
kit's npn13G2 model card sets vbe_max = 1.6 V, the limit of ngspice's safe-operating-area check, and the model's
stated valid range covers forward bias only (0.65 to 0.96 V); a search of the kit's files on this machine for an
emitter-base breakdown figure (BVebo) found none, so 1.6 V is the rating taken here, 0.67 V above the worst case.

The low-gain mode pays in partition noise: the low-gain NF is 5.3 to 7.0 dB over the corners (own row
nf_low_gain, at most 8 dB), while the specification's NF row is judged in the high-gain mode (G3).

### Linearity mode

In a full-duplex band the transmitter's leakage reaches the LNA while it receives, mostly at the cell edge where
the wanted signal is weak and the high-gain mode is in use. The linearity mode keeps the gain and raises the array
current by switching part of the replica off, which raises the mirror ratio while IREF stays the same. It is
applied in the high-gain mode only: the low-gain mode always runs at the normal current (design review M3, M4).

| Part | Size | Reason |
|---|---|---|
| Replica R1, always on | 12 units, chain of six 3 x 19.91 um rhigh segments (17.5 r_b) | 210 / 12 times r_b, so its base drop equals the array's in either mode |
| Replica R2, switched | 9 units, chain of eight segments (23.3 r_b) | with both on, the two chains in parallel are the 10 r_b of the 21-unit replica, and the normal mode keeps its operating point |
| fagel_bias_switch | 10 um PMOS at ref (about 400 ohm at slow_cold, its well on ref), 1 um NMOS pull-down to e | opens R2's chain at ref and holds R2's bases at their emitters; its on-resistance is in series with a chain of about 100 kohm |
| r_b | 3.2 kohm (rhigh 3 x 6.75 um) | the raised base current drops across it; 4.3 kohm left the reference 0.13 V at slow_hot |
| Switched base-emitter MIM | 0.75 pF beside the fixed 0.75 pF, through a 160 um LV NMOS (32 fingers) to e | keeps the input's effective fT, and with it the match, near the normal mode's (M1) |
| Switch gate and drain bias | about 20 kohm of gate resistor from lin, about 50 kohm from vcc to the switch's drain | the gate line carries no RF, and the off switch's junction is reverse biased, which shrinks its capacitance on b |

With R2 off the ratio is 210 / 12 = 17.5, and the array current rises by 1.73 (linop bench). R1 and R2 keep a
common centroid in the replica positions of the drawn core. The off switch leaves the series combination of the
MIM and its junction capacitance on b, which the normal mode's tuning absorbs. The gate and the bias switch are
driven from the mode logic's lin output (lin_on), which is high only while the high-gain mode is applied alone, so
a change to the low-gain mode returns to the normal current at its first edge and a pending request is applied
again once the high-gain mode is back.

### Stability above the band

Each cascode group's base returns through its bypass to gndc and the two gndc downbonds, and above the band the
inductance of that return turns the group's emitter impedance negative in its real part. With the bond wires,
downbonds and LB at their stated Q at every frequency (the fixture's constant_q, Benches), the package does little
to damp it, and without snubbers mu falls under 1 near 8 to 10 GHz in every mode at every corner
(doc/failures.rst). fagel_snubber ties each collector node of the cascode to gndc through a series RC beside the
bypasses, so that above the band the collectors' current closes on the bases' own return and not through the
downbonds.

| Snubber | Size | Reason |
|---|---|---|
| c2 to gndc | 20 ohm (rppd 10 x 0.5 um) and 0.5 pF | damps A and B; about 180 ohm beside the load at 1.8 GHz, which takes 0.6 dB of S21 |
| cs to gndc | 10 ohm (rppd 20 x 0.5 um) and 1 pF | damps S and the steer node in the low-gain mode; with 0.5 pF the steer node's own loop rang near 7 GHz |


With the package at its stated Q, mu is 1.049 to 1.052 over the corners in the three modes (rows mu_constant_q,
mu_constant_q_low_gain and mu_constant_q_linearity in the sign-off run of Results), least at 20 GHz, where the
pads and bond wires are most of what the ports see; with the fixture's usual coils it is 1.23 to 1.25. The
snubbers' capacitance on c2 and cs moves the input match too, and LB is tuned with them in place. A package whose loss
grows more slowly than its reactance above the band is damped less than these rows assume: with a constant
series resistance set for the stated Q at 1.8 GHz, what-if runs on copies of the sparam deck gave mu of 0.91 to
1.01 (doc/failures.rst), and no row holds such a package.

### Noise budget

`make budget` (runs/noise_budget.csv) splits the added noise at 1.8 GHz by contributor in the three modes at
typical and slow_hot, twice: from ngspice's .noise device summary of the whole circuit (the noise bench, with the
mode's gain_low and lin given by `--at`), and from the model (see Model), whose die contributors come from the same
device summary in its six die runs of the same mode, each fitted against the source admittance and taken at the
admittance that LB and the input bond wire present. Both run on the schematic core, since the extraction renames
the devices. NF there is 0.91 and 1.37 dB in the high-gain mode, 1.17 and 1.86 dB in the linearity mode and 5.69
and 6.49 dB in the low-gain mode, and the model's shares add up to the same NF in every case. Every contributor
above 5 % is kept, for the reasons below.

| Contributor | High gain, typical | High gain, slow_hot | Linearity, typical | Linearity, slow_hot | Reason it stays |
|---|---|---|---|---|---|
| Input array | 36.9 % | 49.7 % | 44.8 % | 56.6 % | the array's own noise at the noise match; the density is 0.015 dB above the NFmin floor |
| LB | 17.2 % | 12.9 % | 13.0 % | 9.0 % | off-chip, Q 30 by the specification |
| r_b | 16.0 % | 11.1 % | 12.1 % | 7.8 % | 3.2 kohm leaves the reference 0.2 V in the linearity mode at slow_hot and slow_cold |
| Base-emitter switch | 1.1 % | 0.8 % | 9.0 % | 9.7 % | the 160 um NMOS's on-resistance in series with the 0.75 pF MIM is a shunt of about Q^2 Ron on b; wider, its off capacitance costs the normal mode's S11 |
| Drawn straps | 7.2 % | 5.5 % | 5.5 % | 3.8 % | base and emitter strap resistance; wider straps add capacitance on b, which S11 cannot spare |
| Input bond wire | 5.0 % | 3.8 % | 3.8 % | 2.6 % | package, Q 20 by the specification |
| Cascode HBTs | 3.0 % | 4.0 % | 1.8 % | 2.4 % | A and B, the groups on in the high-gain mode, below the input array |
| Cascode base resistors | 2.6 % | 2.8 % | 2.0 % | 2.0 % | 2.5 ohm for the on groups; with none mu falls to 0.8 |

The linearity mode's 0.26 dB at typical comes from the array's own noise at the raised current and from the
switched capacitance's path. The replica and its chains stay at 0.1 % or less in every mode, and the bias switch
adds nothing, since its on-resistance sits in series with a chain of about 100 kohm.

The low-gain mode's added noise is partition noise. A and S share the array's current like a differential pair on
c1, so the thermal noise of their base resistors (about 8.8 and 3.5 ohm, against emitter resistances of about 7
and 3 ohm at 3.8 and 9.4 mA) and the groups' own shot noise move current between them. That current reaches the
load at full weight, while 60 / 210 of the signal does.

| Contributor, low-gain mode | Typical | slow_hot | Reason it stays |
|---|---|---|---|
| Cascode base resistors | 43.3 % | 39.1 % | partition noise; the resistors are the on groups' share of the 2.5 ohm that mu needs |
| Cascode HBTs | 37.9 % | 40.5 % | partition noise, set by the split of A against S that gives the step |
| Cascode bias feed | 5.1 % | 3.4 % | A's and S's feeds (980 ohm, and 376 ohm with the switch) behind their 2.86 and 7.14 pF bypasses, sized for the 2.8 ns ramp of an incoming base (design review G2) |
| Input array | 3.2 % | 5.3 % | the same array noise as in the high-gain mode, small beside the partition noise |

The transistors' and the model's shares agree to the 0.1 % of rounding in every mode and at both corners, so the
tables give one figure for both. The steer node's feed adds 0.3 to 0.6 %, the collector snubbers 0.2 to 0.5 %,
the switch cell 0.1 % in the low-gain mode and nothing in the high-gain mode, and the logic's buffers nothing. The one difference is in the naming: the
model holds the output bond wire as its own two-port (0.1 %), while the transistors' summary counts it with the
other bonds and downbonds. LB and the input bond wire are analytic in the model, and their shares there are
Re Z / 50 ohm at the corner's temperature, scaled to 290 K.

## Model

The Python model (model/lna.py, with model/blocks.py for the block simulations) describes Fagel as three noisy
two-ports in cascade in scikit-rf: LB with the input bond wire, the die, and the output bond wire. The two board
networks are analytic, with the fagel_coil equations of spice/lumped.sp and the values read from
benches/board.sp, and their thermal noise at the corner's temperature. The die holds everything else, the drawn
core, fagel_load, the lumped coils, the pads, the downbonds and the supply and reference pins, because those
return through the die's ground nets. It comes from one ngspice run at the same corner in the same gain mode:

| Block simulation | Gives |
|---|---|
| .noise of the whole circuit, as the noise bench | the transistors' NF, which the model is held to |
| DC sweep of the reference from 1.3 down to 0.7 times its value | the array's collector current against its base-emitter voltage (a fifth-order fit giving a1, a2 and a3), and the supply current at the nominal reference |
| .ac driven from each die port in turn, with the board's series coils shorted | the die's S-parameters from the incident and reflected waves at its ports, and the base-emitter voltage per port voltage for the IM3 products' transfer |
| .noise at six source impedances (25 to 100 ohm, 2.8 to 8.4 nH) | the die's noise parameters, fitted by model/noise.py |
| .sp from 10 MHz to 20 GHz, in the records only | the die's S-parameters for mu |

A gain mode is a set of .param values of the board deck, listed in MODES in model/blocks.py. The high-gain mode is
the board deck as written (gain_low = 0 and lin = 0), the low-gain mode sets gain_low = 1 and the linearity mode
lin = 1 by alterparam before the first analysis. Every block simulation runs in every mode, each mode in a folder of its own below the run folder, so a
further mode is one more entry in MODES once the board deck has its parameter. A mode that names a parameter the
board deck does not define is refused. The die's S-parameters from the two drives agreed with an .sp run of the
same die to 2e-5 in one run at typical, the size of the 1 mohm port resistors of the .sp run.

The model bench (`model`, a command bench on fagel_core, `python3 -m model.bench`) runs the decks through the
sign-off's header and netlist, so it fits the extracted core at each corner and mismatch sample. It prints the same
figures in each mode: nf_db, nfmin_db, transistor_nf_db, nf_error_db, gain_db, s11_db, iip3_dbm (with
iip3_lower_dbm and iip3_upper_dbm), array_current_ma and idd_op_ma. In the low-gain mode the mode follows the
quantity (nf_low_db, nf_low_error_db, gain_low_db, iip3_low_dbm and so on), and step_db is gain_db less
gain_low_db. The sign-off's bench fits the high- and low-gain modes; `make model-records` and `make touchstone` add
the linearity mode (FAGEL_MODEL_MODES=all), whose figures carry _linearity (nf_linearity_db, step_linearity_db
from its high gain to the low-gain mode, and so on). The bench exits non-zero when a simulation, a file or a fit
fails.

The operating point comes from the DC sweep, and the S-parameters from the two drives that the probes need anyway,
so the bench with both modes took 68.0 s of CPU in one run at typical (`signoff sim signoff/fagel.toml model
--corner typical`, extraction included, 48.8 s of it in ngspice), against 63.2 s for the bench that fitted the
low-gain mode without its polynomial and probes.

The figures below are `make model-records` (runs/model.csv and runs/model_mu.csv) on the extracted blocks from
`make gds` at commit b6b59c4 (the blocks of a37403b), in the three modes. The core of commit 2800feb differs from
it only in the Metal1 vss rail under the dummies (Layout); `make model-records` there, run twice, gave typical,
slow_cold and fast_cold within 0.0002 dB of the records and ran out of time at slow_hot both times, so the records
stay those of b6b59c4 (model_records_slow_hot in signoff/pending). The transistors' NF is the model bench's own whole-circuit run,
and the two-tone IIP3 is the twotone bench of the sign-off run in Results. The model's board coils are the
fixture's usual ones, so its mu is the mu row's and not the one with the package at its stated Q.

| Corner | Mode | NF, model | NF, transistors | Gain, model | Step to low gain, model | S11 worst in band, model | IIP3, model (cubic term) | IIP3, twotone bench | mu, model |
|---|---|---|---|---|---|---|---|---|---|
| typical | high | 1.018 dB | 1.018 dB | 17.54 dB | | -13.38 dB | -4.4 dBm | -1.12 dBm | 1.25 |
| typical | low | 6.042 dB | 6.042 dB | 5.70 dB | 11.83 dB | -14.35 dB | -4.9 dBm | not run | 1.25 |
| typical | linearity | 1.272 dB | 1.272 dB | 18.40 dB | 12.69 dB | -16.16 dB | +0.6 dBm | +1.20 dBm | 1.25 |
| slow_hot | high | 1.543 dB | 1.543 dB | 15.98 dB | | -10.76 dB | -2.9 dBm | -1.06 dBm | 1.23 |
| slow_hot | low | 6.987 dB | 6.987 dB | 4.43 dB | 11.55 dB | -12.37 dB | -3.4 dBm | not run | 1.23 |
| slow_hot | linearity | 2.011 dB | 2.011 dB | 16.94 dB | 12.51 dB | -13.93 dB | +1.9 dBm | +1.33 dBm | 1.23 |
| slow_cold | high | 0.827 dB | 0.827 dB | 17.99 dB | | -13.11 dB | -3.7 dBm | -1.37 dBm | 1.23 |
| slow_cold | low | 6.069 dB | 6.069 dB | 6.09 dB | 11.90 dB | -14.03 dB | -4.2 dBm | not run | 1.23 |
| slow_cold | linearity | 1.108 dB | 1.108 dB | 18.71 dB | 12.62 dB | -15.38 dB | +2.7 dBm | +1.84 dBm | 1.23 |
| fast_cold | high | 0.647 dB | 0.647 dB | 19.00 dB | | -11.69 dB | -6.0 dBm | -2.44 dBm | 1.25 |
| fast_cold | low | 5.302 dB | 5.302 dB | 6.71 dB | 12.29 dB | -10.73 dB | -6.5 dBm | not run | 1.26 |
| fast_cold | linearity | 0.761 dB | 0.761 dB | 19.69 dB | 12.98 dB | -11.44 dB | -0.9 dBm | -0.51 dBm | 1.25 |

The NF error is under 1e-6 dB at every corner in every mode (limit 0.5 dB, design target 0.2 dB): a linear
circuit is exactly a noisy two-port, and the fit of four noise parameters from six runs leaves only round-off. The
row therefore holds the fit and the cascade code to the transistors rather than an approximation of the circuit.
The model's gain, step and S11 lie within 0.01 dB of the sparam and gainstep benches of the sign-off run. Over the
20 mismatch samples at typical of that sign-off run (Results), the model's gain has a sigma of 0.048 dB (stretch
row model_gain_spread, at most 0.1667 dB).

The model's IIP3 comes from the cubic term alone, carried to the output as the fundamental current is. The
second-order products fed back at the tone difference and at twice the tone frequency partly cancel it in the
transistors, and the model leaves them out, so in the high-gain mode its IIP3 reads 1.9 to 3.6 dB below the
two-tone bench and is a lower bound. In the linearity mode it lies within 0.4 to 0.8 dB of the bench, on either
side, since the raised current changes the balance of the two effects. The model's low-gain IIP3 lies 0.5 to
0.6 dB below its high-gain figure at every corner, and no bench runs two tones in the low-gain mode. Bringing the
second-order terms into the model is not built, and it stays in signoff/pending (model_iip3). The same holds for
the model's compression, where the cubic term of a bipolar array expands the gain rather than compressing it; the
transistor-level compression sweep gives the real figure.

| Command | Record |
|---|---|
| `make model-records` | runs/model.csv (every figure that the model bench prints, the three modes in one row a corner), and with a mode column runs/model_sweep.csv (NF, NFmin, S-parameters and mu from 0.5 to 4 GHz), runs/model_mu.csv (mu from 10 MHz to 20 GHz), runs/model_iip3.csv (IIP3 against tone spacing and tone frequency), runs/model_compression.csv and runs/model_current.csv (the reference current swept), and the S2P files |
| `make touchstone` | build/touchstone/fagel_CORNER_MODE.s2p, S-parameters and noise parameters from 0.5 to 4 GHz of the whole LNA between 50 ohm ports, one file for each corner and mode |
| `make model-check` | the model at typical against runs/model.csv; fails on a gain moved by over 0.5 dB or an NF moved by over 0.2 dB in either mode |

The reference-current sweep answers the design review's R4. By the model's cubic IIP3, a lower bound, IIP3 stays
above the -12 dBm limit in the high-gain mode down to the sweep's least array current, 1.48 mA at typical and
2.42 mA at slow_hot. In the low-gain mode it reaches -12 dBm at an array current of 1.51 mA at typical and stays
above it down to 2.42 mA at slow_hot. The array runs at 13.2 mA because the noise match needs it (Rs-opt = 50 ohm
at the design density), not because of IIP3. At slow_hot the sweep misses the 0.15, 0.4 and 1 mA references,
whose runs timed out beside the others, so its least array current there is that of 0.25 mA.

### Transient records

Two records run transients of the extracted core outside CI, through `signoff sim` with a configuration of their
own in build/. Both were last run on the core before the gain step (one 210-unit cascode, LB 4.6 nH, a 5 pF DC
block), and were not rerun on the core as built.

| Command | Record | Result |
|---|---|---|
| `make compression` | runs/compression.csv, doc/compression.png: one tone at 1.8 GHz from -40 to -3 dBm at typical and slow_hot, 10 ps steps | input P1dB -14.2 dBm at typical and -13.5 dBm at slow_hot (output 3.7 and 3.0 dBm); the gain at -40 dBm is 0.011 dB under the sparam bench's S21 |
| `make settling` | runs/iip3_settling.csv, doc/iip3_settling.png: the two-tone bench at -40 dBm from 0 to 175 ns, cut into 25 ns windows opening 2 to 150 ns after the tones start, at slow_hot and fast_cold | IIP3 settles within 0.03 dB by 50 ns; the bench's 75 ns start is within 0.006 dB of the 150 ns figure |

Compression sets in at the output. At the input P1dB the cascode's collector-emitter voltage swings from near
0.05 V to about 1.5 V, and above -13 dBm at typical (-11 dBm at slow_hot) its peak passes the 1.5 V of the vce_max
row, which the specification judges at the power-up bench's -35 dBm tone. The settling record also shows that
the spectrum code's 0.01 dB drift limit does not guard IIP3 on its own: a window opened 5 ns after the tones start
drifts by 0.0026 dB at slow_hot, yet its upper IIP3 is 3.5 dB off the settled figure. The 1 % drift that the
design review's R7 expected does not appear at -40 dBm, and the bench's window start, not the drift limit, is
what keeps IIP3 right.

## Blocks

Each block is one subcircuit under spice/, and the mode logic is rtl/fagel_mode.sv. fagel_core, fagel_load,
fagel_steer and fagel_bias_switch are the leaf cells of the sign-off configuration, and all four are drawn and
extracted, each signed off on its own as well (signoff/core.toml, load.toml, steer.toml, bias_switch.toml).

| Cell | Ports | Contents |
|---|---|---|
| fagel_core | rfin e c2 vcc iref gndc vss feedb feeds vbb vbs gnds ref chain2 lin | fagel_input, fagel_cascode, fagel_bias, fagel_cbias, fagel_steer_node, fagel_decap and fagel_snubber |
| fagel_input | in b c e lin vcc vss | 7 pF DC block, 0.75 pF base-emitter MIM, 0.75 pF switched by a 160 um LV NMOS to e (gate through about 20 kohm from lin, drain pulled to vcc through about 50 kohm), 210 npn13G2 (Nx = 1) |
| fagel_cascode | e c cs vb vbb vbs vss | groups A (60 units, to c), B (150, to c) and S (150, to cs), each with its base resistor |
| fagel_bias | iref ref b e chain2 vss | fagel_bias_feed and fagel_replica |
| fagel_bias_feed | iref ref b e vss | 100 ohm pin isolation, 20 ohm + 5 pF pin bypass, 20 pF replica bypass to e, r_b 3.2 kohm |
| fagel_replica | c top1 top2 e vss | R1, 12 npn13G2 whose chain from top1 is six segments of 2.92 r_b (17.5 r_b); R2, 9 npn13G2 whose chain from top2 is eight (23.3 r_b) |
| fagel_cbias | vcc feedb feeds vb vbb vbs gndc vss | A's feed from vcc, B's and S's feeds from the switch cell, one bypass to gndc a group |
| fagel_steer_node | vcc cs gnds vss | 20 ohm feed from vcc, 20 pF bypass to gnds |
| fagel_decap | vcc vss | 20 pF supply bypass with a 10 ohm damping resistor |
| fagel_snubber | c2 cs gndc vss | 20 ohm and 0.5 pF in series from c2, 10 ohm and 1 pF from cs, each capacitor's bottom plate on gndc |
| fagel_steer | vcc vccd en_b en_s feedb feeds vbb vbs gndc vss | two fagel_switch cells on the kit's LV MOS: gate inverter on vccd, 16 ohm PMOS feed switch, NMOS base pull-down |
| fagel_bias_switch | lin ref top e vss | 10 um PMOS from ref to R2's chain, well on ref, and 1 um NMOS pulling the chain to e, both gates on lin |
| fagel_load | vcc c out gndv vss | 300 ohm de-Q resistor, 1.7 pF output capacitor, 450 ohm bleed to gndv |
| fagel (top) | rfin rfout vcc vccd iref en_b en_s lin gnde gndc gnds gndv vss | fagel_core, the strap model (spice/straps.sp), fagel_load, fagel_steer, fagel_bias_switch and the lumped emitter and load coils |
| fagel_mode (RTL) | clk rst_n gain_low lin_high en_b en_s mode_ack lin_on lin_ack | two-flop synchronisers, make-before-break sequencer, linearity control, mode_ack and lin_ack |

Every npn13G2 in the schematic is its own instance line with selft=0, since the kit's self-heating stalls at
zero current and at -40 C while the rise here is under 1 K. The extracted netlist writes every HBT without
selft=0, so every extracted figure has self-heating on, the cold power-ups included (slow_cold and fast_cold).
The coils and bond wires are lumped models with their loss split between series and parallel resistance, so that
Q holds at 1.8 GHz, and with a winding capacitance for their self-resonance. The board fixture's package coils can
hold their Q at every frequency instead (Benches).

| Port | Function |
|---|---|
| rfin | RF input, from port 1 through LB and the input bond wire |
| rfout | RF output into 50 ohm |
| vcc | supply, 1.35 to 1.65 V |
| vccd | the mode logic's and switch cell's supply, its own bond wire from the same board supply |
| iref | reference current input, 1.34 mA, from a source on the supply |
| en_b, en_s | switch enables from the mode logic's output buffers, on vccd; en_b high and en_s low in the high-gain mode |
| lin | linearity enable from the mode logic's buffer, on vccd; high turns R2 off and the switched base-emitter MIM on |
| gnde | emitter return, to the board by an exposed-paddle downbond |
| gndc | cascode-bias ground, by two downbonds |
| gnds | steer-node ground, by its own downbond |
| gndv | output bleed and pad ground, by its own downbond |
| vss | substrate and supply bypass, sharing the gndv downbond |

### Mode logic

| Pin | Direction | Function |
|---|---|---|
| clk | input | the receiver's control clock, up to 100 MHz |
| rst_n | input | asynchronous active-low reset, to the high-gain mode (en_b high, en_s low) without linearity |
| gain_low | input | asynchronous request for the low-gain mode, through a two-flop synchroniser |
| lin_high | input | asynchronous request for the linearity mode, through its own two-flop synchroniser |
| en_b, en_s | output | switch enables of groups B and S, through sg13g2_buf_2 on vccd |
| mode_ack | output | the mode applied, one cycle after the outgoing group is switched off |
| lin_on | output | gate of R2's bias switch and of the switched base-emitter MIM, high for the linearity mode (R2 off, MIM in) |
| lin_ack | output | the linearity applied, lin_on one cycle later |

A change enables the incoming group first and disables the outgoing one SETTLE_CYCLES = 4 cycles later (40 ns at
100 MHz), once the incoming base has settled. A request that reverts while both groups are on does not restart
the count, and the state with both switched groups off, which only a power-up without reset can leave, counts as
a request, so it is left through both on. The reset is asynchronous and does not wait for a clock: a reset in the low-gain mode switches S off and B on in the same edge, and A alone carries the array current until B's base has ramped, about 2.8 ns (design review, H2). The logic runs on vccd from the same supply as vcc, 1.35 to 1.65 V,
the range over which the kit's standard cells are characterised.

The linearity mode is applied only while the high-gain mode is applied alone. lin_on is set at the clock edge
after the synchronised lin_high is seen high with en_b high, en_s low and no low-gain request pending, which is
the third edge after the request. A change to the low-gain mode clears lin_on at the first edge of its sequence, the
edge that switches S on, so the linearity mode never meets the low-gain mode (design review, M3 and M4). A linearity request
that is still pending is applied again at the edge after S is switched off. lin_high has no effect while the
low-gain mode or a sequence is in force, apart from being held in its synchroniser. Reset clears lin_on and
lin_ack.

The stock OpenROAD flow (scripts/flow.py, with the kit's platform in $FLOW_HOME) synthesises, places and routes
the logic with CORNERS = slow fast on the 1.35 V and 1.65 V Liberty, a 5 % derate and a 100 MHz clock. lin_high
is constrained as gain_low and rst_n are, and lin_on and lin_ack as the other outputs. The figures below are from
`make flow` on the logic with the linearity control, on its routed database.

| Figure | Slow, 1.35 V | Fast, 1.65 V |
|---|---|---|
| Setup slack | 4.488 ns | 4.762 ns |
| Hold slack | 0.263 ns | 0.098 ns |
| Routing DRC violations | 0 | |
| Cells, area | 45 cells, 869 um2 | |

The flow's `make lvs` fails as installed, so the routed logic is not compared with its netlist (signoff/pending,
logic_lvs); its routing DRC and its timing on the routed database are the checks that run.

## Benches

Every bench is a plain ngspice deck around the top cell and the board fixture (benches/board.sp). The fixture
holds LB (3.9 nH, Q 30), the 1 nH bond wires (Q 20) of every pin, vccd's included, the 0.15 nH downbonds (Q 20;
gndc's two together 0.1 nH), 100 fF of pad and ESD capacitance on each pin, and 5 pF of board capacitance on the
iref pin (1 fF to 10 pF in the rows that name cext_iref). Each Q is given at 1.8 GHz. The fixture's coils split
their loss between a series and a parallel resistance, which holds Q at 1.8 GHz and lowers it above the band, to
about 9 at 8 GHz and under 4 at 20 GHz for Q 20. With constant_q = 1 each package coil (LB, the bond wires and the
downbonds) holds its Q from 10 MHz to 20 GHz instead, within 1 %. The stability rows mu_constant_q,
mu_constant_q_low_gain and mu_constant_q_linearity assume that the package's Q holds above the band in this way,
and every other figure takes the fixture's usual coils. The constant-Q coil is a ladder of R-L sections two a
decade from 100 kHz to 1 THz, whose resistances grow as omega^alpha with tan(alpha pi / 2) = Q, in series with the
inductance of the sections above; its inductance is the stated one at 1.8 GHz and falls above it as a constant
phase requires, by 5 % at 9 GHz for Q 20 (tests/test_package.py holds Q and the inductance to 1 %). The reference is a current source hung from the supply,
whose current falls off as its headroom goes (tanh of the headroom over 50 mV), so at power-up it cannot hold the
pin above the supply. The small-signal benches set the mode with the logic's output buffers (sg13g2_buf_2, at
transistor level) held at their settled levels: gain_low = 0 or 1, and lin = 1 for the linearity mode, which the
buffers apply only with gain_low = 0, as the logic does. benches/board_logic.sp puts the mode logic itself there
instead: its RTL runs in Icarus inside ngspice by d_cosim (build/logic/fagel_mode_cosim.vvp, `make cosim`), fed
with clk, rst_n, gain_low and lin_high through bond wires and pads with 300 ps edges from 50 ohm drivers.
All simulations run with gmin at 1e-12, which the extracted core with self-heating needs at slow_hot, except the
sparam and model decks, which set 1e-11 (doc/failures.rst).

| Bench | Analysis | Prints |
|---|---|---|
| noise | .op and .noise at 1.8 GHz, noiseless 50 ohm ports, F = 1 + S_added / (4 k 290 K 50 ohm) | nf_db, idd_op_ma, vcc_op_ma |
| sparam | .sp over the band in 5 MHz steps with noise parameters, and from 10 MHz to 20 GHz at 100 points a decade; constant_q = 1 for the stability rows at the package's stated Q | s21_db, s11_db, nfmin_db, nf_minus_nfmin_db, zopt, zin, mu_min, mu_min_ghz (where mu is least), mu_10meg |
| gainstep | .op and .sp in both modes and in the linearity mode, .noise in the low-gain mode, mu from 10 MHz to 20 GHz in the low-gain mode | step_db, s21_low_db, s11_low_db, nf_low_db, mu_min, mu_min_ghz, vce_steer_v, vbe_off_v, feed_mismatch_mv, s21_lin_db, step_lin_db (the step from the linearity mode to the low-gain mode) |
| linop | .op in the normal and the linearity mode | idd_normal_ma, idd_lin_ma, current_ratio, iref_compliance_lin_v, vce_max_lin_v, vce_input_lin_v |
| twotone | transient at 10 ps steps, tones at -40 and -35 dBm, 25 ns coherent window after 75 ns; lin = 1 for the linearity mode | iip3_dbm, IM3 slopes, gain_db, drift_db |
| powerup | transient on the logic board, supply and IREF ramped in 20 ns from 10 mV and 10 uA with rst_n held low until 40 ns, supply current read from 300 to 345 ns, tone at -35 dBm from 350 ns, window from 500 ns, 20 ps steps | idd_ma, vce_max_v, iref_compliance_v, gain_db, drift_db, the switch drives |
| modechange | transient on the logic board from the high-gain operating point, -35 dBm tone, one low-gain request at 55.5 ns, just after a clock edge so the synchroniser waits its longest; 200 ns, 20 ps steps. way_back = 1, lin_request = 1 and reset_low = 1 run the way back to high gain, a linearity request (to 360 ns) and a reset from the low-gain mode instead, for the records | step_db, settle_ns, least_gain_db, dip_ns, vce_input_min_v, vb_rise_v, vb_fall_v, vb_droop_v, the logic's edge times |
| replica_loop | .ac with the replica mirror opened between the replica collectors and ref (voltage and current injection), beside the closed circuit, at 1 fF, 5 pF and 10 pF on the pin | loop_gain_db, phase_margin_deg, both operating points |
| logic | Icarus: the self-checking bench tests/logic/fagel_mode_tb.sv, at settle delays of 4 and 7 cycles | failures, checks |
| reset | Icarus: tests/logic/fagel_mode_reset.sv, every input unknown or random before reset | unknown outputs after reset |
| flow | the kit's stock OpenROAD flow on the logic (scripts/flow.py) | setup and hold slack at slow and fast, routing DRC violations, cells, area |

The modechange bench measures the tone gain in windows of whole cycles (model/spectrum.py): the step between the
windows before the request and at the end, and settle_ns, the time from the request at its pad (gain_low,
lin_high, or rst_n for the reset) until the gain stays within 0.2 dB of its final value. least_gain_db is the
least gain of 5 ns windows 100 ps apart from the request on, and dip_ns the time that they read more than 0.2 dB
under both the gain before the request and the final gain. vb_droop_v is the larger of vb's rise and fall about its mean before
the request. The logic bench's reference sequencer and its real-number model of the amplifier's gain in each
switch state (the area ratios of A, B and S) check the order and the gain on every cycle, with random requests
against the clock and resets in mid-sequence; it prints failures and checks, and exits non-zero if it could not
run. The records run the same bench through the logic on the extracted core (`signoff sim -j 1`, no mismatch):

| Record | Corners | Result |
|---|---|---|
| Way back from low to high gain (`make modechange-back`, runs/modechange_back.csv) | typical | the tone gain steps from 5.65 to 17.48 dB and settles within 0.2 dB 72.9 ns after the request, with the input array's collector-emitter voltage at 0.69 V or more; on the way it falls to 5.18 dB, under both modes' gain for 4.9 ns |
| Linearity request in the high-gain mode (`make linearity-change`, runs/linearity_change.csv) | typical, slow_cold | lin rises 29.8 ns after the request; the gain rises by 0.87 and 0.73 dB and settles within 0.2 dB 83.4 and 92.8 ns after the request (target 300 ns), with the input array at 0.67 and 0.45 V or more; on the way it falls to -6.5 and -9.7 dB, under both modes' gain for 37.6 and 45.3 ns |
| Reset from the low-gain mode (`make reset-low`, runs/reset_low_gain.csv) | typical, fast and hot at 1.65 V | the gain returns to 17.48 and 17.25 dB within 0.2 dB 10.2 and 7.9 ns after rst_n reaches its pad, never under the low-gain mode's; vb moves by 14.3 and 17.5 mV at most, and the input array keeps 0.64 and 0.86 V |

The linearity request is no make-before-break change: when lin rises, the switched base-emitter MIM's bottom plate
is pulled from vcc to e, its charge pulls the input base down, and the array current collapses and recovers through
r_b. The tone gain falls to -6.5 and -9.7 dB in 5 ns windows at typical and slow_cold, and stays more
than 0.2 dB below both modes' gain for 37.6 and 45.3 ns (least_gain_db and dip_ns), so the amplifier does not
receive for that time and a receiver should not change the linearity mode inside a receive slot. The change from
the linearity mode to the low-gain mode is not recorded by the project; a run outside its records settled later
than the change from the high-gain mode, past that change's 100 ns, so it fails that figure.

The replica loop's open copy is built from the schematic sub-blocks, since the extraction flattens the core, and
the closed circuit beside it is the extracted one. The transients use ngspice's KLU solver. The transients write the simulator's own time points, and the spectrum code (model/spectrum.py) puts them on a
uniform grid through a cubic spline (2.5 ps for two tones, 10 ps for one), since straight lines between the points
leave errors in the IM3 bins, 80 dB below the tones (doc/failures.rst). It fits the tones by least squares over a
whole number of cycles and refuses a record whose fundamental moves by more than 0.01 dB between the two halves of
the window.

## Crossings

`make crossings` (runs/crossings.csv, run on 2026-12-25 on the blocks of commit a37403b, which b6b59c4 restores)
runs the noise, sparam, gainstep, linop and replica_loop benches, each in every mode that a row names (the
linearity mode, the iref pin's loads and the package at its stated Q included), and powerup and modechange where
the collector-emitter voltages are least and greatest, on the extracted blocks outside the four corners: slow and
cold at 1.65 V, fast and hot at 1.35 and 1.65 V, and the HBTs at one extreme with the resistors and capacitors at
the other, at -40, 27 and 85 C. Every figure that the runs gave meets its row. Four of the 131 runs gave no figures
for part of their rows: ngspice's operating point did not converge within the time-out (5 minutes), in the
gainstep bench at fast and hot at 1.35 V (step, S21, S11 and mu of the usual package missing) and, with the package
at its stated Q, at fast and hot at 1.65 V (step missing) and with slow HBTs and fast passives at 85 C (every
figure after the low-gain operating point missing), and in the sparam bench with the package at its stated Q with
fast HBTs and slow passives at 85 C (every figure missing). Those rows are unjudged there (signoff/pending,
crossing_convergence).

| Figure | Worst crossing | Value |
|---|---|---|
| NF, high gain and linearity | slow HBTs, fast passives, 85 C | 1.55 and 1.87 dB |
| S21, high gain and linearity | slow HBTs, fast passives, 85 C | 15.9 and 16.9 dB |
| S11, high gain | slow HBTs, fast passives, 85 C | -11.6 dB |
| S11, low gain and linearity | fast HBTs, slow passives, -40 C | -12.3 and -12.9 dB |
| mu, every mode | fast HBTs, slow passives, 85 C | 1.23 |
| mu, package at its stated Q, high gain and linearity | slow and cold, 1.65 V | 1.050 and 1.049 |
| mu, package at its stated Q, low gain | slow HBTs, fast passives, 27 C | 1.051 |
| Gain step | fast HBTs, slow passives, 85 C; slow HBTs, fast passives, -40 C | 11.64 dB; 12.15 dB |
| Step from the linearity mode to low gain | the same two | 12.50 dB; 12.93 dB |
| Low-gain NF | slow HBTs, fast passives, 85 C | 6.71 dB |
| Linearity mode's current step | slow HBTs, fast passives, 85 C; fast HBTs, slow passives, -40 C | 1.708; 1.745 |
| Linearity mode's supply current | fast HBTs, slow passives, -40 C | 24.6 mA |
| Linearity mode's IREF compliance | slow HBTs, fast passives, -40 C | 0.42 V |
| Replica loop phase margin | fast HBTs, slow passives, -40 C, 1 fF on the pin | 57.2 deg |
| Largest collector-emitter voltage | fast and hot, 1.65 V | 1.19 V |
| Tone gain after power-up | fast and hot, 1.65 V | 17.2 dB |
| Mode change, step and settling | fast and hot, 1.65 V; slow and cold, 1.65 V | 11.85 to 11.93 dB, at most 72.9 ns |
| Mode change, least collector-emitter voltage of the input array | slow and cold, 1.65 V | 0.77 V |
| Mode change, vb excursion | fast and hot, 1.65 V | 12.8 mV |
| Reverse base-emitter voltage of the off group | fast and hot, 1.65 V | 0.93 V |

The first run of the crossings, on the schematic core before the input was retuned, missed S11 with fast HBTs,
slow passives and -40 C (-9.7 dB). Two-tone runs are not part of the crossings.

## Planted faults

| Fault | Patch | Configuration | Must fail | Caught in the sign-off run of Results by |
|---|---|---|---|---|
| Each replica group's base resistor chain left at its first segment, drawn and written | tests/faults/replica_ratio.patch | fagel, rebuilt with `make gds` | spec:s11 | S11 -5.64 dB at slow_hot |
| the same, second entry | tests/faults/replica_ratio.patch | fagel, rebuilt with `make gds` | spec:s21 | S21 10.75 dB at slow_hot |
| the same, seen by the model | tests/faults/replica_ratio.patch | fagel, rebuilt with `make gds`, command `make model-check` | model gain moved | model gain 14.48 dB against 17.54 dB at typical, -2.67 dB in the low-gain mode |
| R2's chain left at R1's scaling, six segments instead of eight, drawn and written | tests/faults/linearity_chain.patch | fagel, rebuilt with `make gds` | spec:linearity_current_ratio | current step 1.82 to 1.91 over the corners, above 1.80 at every one |
| gndc bonded by a 1 nH wire instead of its downbonds | tests/faults/cascode_ground_wire.patch | fagel | spec:mu | mu -0.066 at fast_cold, under 1 at every corner |
| Sequencer disabling the outgoing group on the cycle that it enables the incoming one | tests/faults/break_before_make.patch | fagel | spec:logic_bench | 65,359 failed checks |
| lin_on following the linearity request whatever the gain state | tests/faults/linearity_in_low_gain.patch | fagel | spec:logic_bench | 83,310 failed checks |
| One replica unit's emitter left unconnected in the layout | tests/faults/replica_emitter_open.patch | core, rebuilt with `make gds` | lvs | LVS mismatch |

## Layout

The core (fagel_core) is drawn by layout/core.py, which `make gds` runs into build/gds/fagel_core.gds. It places
the kit's fixed npn13G2 cell (6.7 x 7.11 um) from sg13g2_pr.gds and the kit's cmim, rppd, rhigh, nmos and ptap1
PCells, and draws the wiring as rectangles. The device sizes are constants at the top of the script, one line a
device. As built the core is 209,561 um2 with 3,957 fF of extracted wiring capacitance (`signoff run
signoff/core.toml -j 2` at commit 2800feb, which ended SIGNOFF PASS).

![layout](doc/layout.png)

| Part | Placement |
|---|---|
| Input array | 11 rows x 21 columns at the cell pitch, 210 input units and 21 replica units, one replica in each column, point-symmetric about the centre unit |
| Replica groups | R1 (12 units) on rows 0, 2, 4, 6, 8 and 10, R2 (9 units) on rows 1, 3, 5, 7 and 9; both have their centroid at the centre unit (`make gds` prints the offsets, 0.0000 um); each group's Metal3 base rows leave the array on the left to its own bus, rbase1 on Metal3 and rbase2 on Metal4 |
| Cascode array | 18 rows x 21 columns directly above, on the same columns, so that each c1 column runs straight up on Metal5 |
| Cascode groups | rows from the middle outwards S, B, S, B, A and two mixed rows, the lower half the upper half turned about the centre; A, B and S each have their centroid at the array centre (`make gds` prints the offsets, 0.0000 um), and every column carries ten on units in either mode |
| Dummy units | the middle of the two mixed rows and a ring round both arrays with one row shared between them, every terminal on vss (LVS drops them as shorted devices) |
| Substrate ties | ptap1 strips beside the two dummy columns, on vss, and one beside the base-emitter switch |
| Emitter | Metal2 and Metal3 rows, four TopMetal1 spines down to a strap below the array, e pin at its centre |
| Base | Metal2 rows below the emitter rows, three TopMetal2 spines down to a strap that the DC block and the base-emitter MIM feed at its centre, away from c1 |
| Base-emitter switch | the switched MIM right of the fixed one, between the base and emitter straps, with its NMOS directly under the emitter strap: the sources are stacked straight up into the strap, the drains straight down onto the MIM's bottom plate (besw), and the MIM's top plate meets the base strap below; the gate is contacted at the right end of the NMOS and runs through the gate resistor to lin, away from b; besw drops on Metal5 beside the MIM to the drain bias resistor, which runs right under the lin line to the steer feed's vcc riser |
| DC block | below the array, right of the replica chains and r_b, one 68.5 um plate; top plate on b and joined to the base strap by a 20 um TopMetal1 tab under its centre, bottom plate on rfin |
| Cascode bases | each group's base rows on Metal2, its spines up under its own part of the feed; above the array from left to right half of S, half of B, A, half of B, half of S, each part with its base resistor on a TopMetal2 strap and its bypass straight above, so each base net's bypass sits at the centre of its group's spines; gndc pin on the joined bottom plates |
| Steer node | the S collectors' cs spines down to a strap along the shared dummy row, the 20 pF bypass right of the array with its top plate on the strap, the 20 ohm feed below it, the gnds pin on the bypass's bottom-plate bar |
| Collector snubbers | right of the cascode array: c2's resistor hangs from the end of the c2 strap with its capacitor below, cs's resistor stands on the steer bypass's top plate with its capacitor above; the two bottom plates meet between them and rise on Metal5 to the bottom plate of the right bypass of S, so both snubbers close on gndc beside the bypasses |
| Replica chains | two tiers of seven rhigh segments below the left of the array, all the same way up, R2 in the even and R1 in the odd columns of each tier, so both chains have their centroid at the bank's centre; R1's links run on Metal3 and R2's on Metal2 |
| Bias | r_b right of the upper tier of the bank, its top straight into the base strap, its bottom and the top of R1's chain on a ref track above the bank; replica bypass and pin bypass on the left |
| Supply bypass | lower left corner with its damping resistor, vcc along the bottom to the steer feed and up the right side to the cascode feeds |

The deck refuses a MIM over 5625 um2, so each capacitor above 5000 um2 is drawn as parallel strips of equal area,
which LVS merges. The core's pins feedb, feeds, vbb and vbs lead to the switch cell fagel_steer. The pins of the linearity mode end at the bottom edge of the
core.

| Pin | Metal | Route |
|---|---|---|
| ref | Metal4 | down the left of the replica chains, to fagel_bias_switch |
| chain2 | Metal2 | from the top of R2's chain down the left of the bank, to fagel_bias_switch |
| lin | Metal2 | from the gate resistor right to x = 150 um, then down right of the DC block, from the logic's buffer |

The switched MIM, the NMOS (width, length and fingers), the gate resistor and the drain bias resistor are
constants like the passives. The layout leaves room for the switched MIM from 0.5 to 1.0 pF, the NMOS from 120 to
320 um at 5 um a finger, the fixed MIM from 0.45 to 1.05 pF and the DC block from 12 to 16 pF, besides the 7 pF
of the build signed off. Builds with every
one of these at its low end, and with every one at its high end, passed DRC and LVS (`signoff run
signoff/core.toml -j 2 --only drc,lvs` in copies whose schematic was changed to match).

The Metal1 vss rail under the dummies is 0.35 um wide and keeps 0.25 um from the cascode base pads beside it in
the two mixed rows, where M1.e asks 0.22 um beside a line wider than 0.3 um. The kit's deck, as the sign-off runs
it, checks that rule, Mn.e and the .f rules as a separation between a metal and its own wide part with KLayout's
default shielding, and a two-rectangle case of a 0.4 um line 0.2 um from a wider pad gets no marker from it. So
the four drawn cells were also run through the kit's deck with every separation between polygon layers made
transparent: KLayout 0.30.8, run_drc.py with its main and extra rules and --no_density, on the GDS that `make gds`
builds at commit 2800feb. It found nothing in any of the four. The range builds above were not run that way.
This run was made by hand and is not part of CI; the project's DRC gate is the sign-off's.

The extraction is capacitance only. `make gds` also writes the strap lengths and widths, and scripts/straps.py
turns them into the series resistance and an inductance estimate of each loop, which `make straps` copies to
runs/straps.csv and spice/straps.sp for the top cell; the sign-off's rebuilt check compares the committed copies
with the ones made from the GDS, so no bench runs on stale straps. The sized linearity mode leaves the input base
and emitter paths as they were (the DC block's tab keeps its 20 x 12 um), and `make straps` on the layout of this
section gives the figures below unchanged.

| Loop | Resistance | Inductance |
|---|---|---|
| Emitter, array to the e pin | 0.28 ohm | 15 pH |
| Input base, DC block to the array | 0.71 ohm | 28 pH |
| Cascode base of A, bases through the resistor and bypass to gndc | 0.70 ohm | 29 pH |
| Cascode base of B, through its two halves | 0.44 ohm | 23 pH |
| Cascode base of S, through its two halves | 0.54 ohm | 28 pH |
| Steer node, S collectors through cs to the bypass and the gnds pin | 0.78 ohm | 72 pH |

Every femtofarad from b to a net other than e lowers the input resistance, and the b-e part adds to the
base-emitter MIM. The extraction of the layout above (build/signoff/core/netlists/fagel_core.spice of `signoff run
signoff/core.toml`) gives the following capacitances on b, 363 fF in all, besides the MIMs themselves.

| Net | Capacitance to b |
|---|---|
| e | 176 fF |
| vss | 130 fF |
| c1 | 25 fF |
| rfin | 10 fF |
| rbase1 and rbase2 (replica bases) | 15 fF |
| ref | 3 fF |
| besw (switched MIM's bottom plate) | 3 fF |
| vcc | 0.6 fF |
| cs, gate, and all others | 1 fF |

The 0.6 fF to vcc is the vcc bar along the bottom edge, 5 um below the DC block. A build with that bar 21 um lower
extracted no capacitance from b to vcc at all, so the drain bias resistor and its link to vcc add none.

### Drawn switch cells and output network

The gain-step switch cell (fagel_steer), the output network (fagel_load) and the linearity mode's switch cell
(fagel_bias_switch) are drawn by layout/steer.py, layout/load.py and layout/bias_switch.py, which `make gds` runs
beside the core into build/gds/CELL.gds. Each script reads its device sizes from the cell's schematic in spice/,
so no size is written twice, and places the kit's nmos, pmos, rppd, cmim, ntap1 and ptap1 PCells with the wiring
drawn as rectangles. layout/draw.py holds the parts that the three share: the schematic reader, the cut arrays and
the device rows. Each cell has its own configuration (signoff/steer.toml, signoff/load.toml,
signoff/bias_switch.toml) that simulates its extraction inside the whole circuit, with the core and the other
blocks from their schematics. signoff/fagel.toml simulates fagel_steer and fagel_load from their extractions
beside the extracted core. fagel_bias_switch is not yet used by the top cell.

Every MOS finger has its source and drain strips doubled on Metal2 with Via1 along the whole finger. Sources rise
to a bus on one side of the device and drains fall to a bus on the other. The gate fingers meet on a poly bar
under a Metal1 gate bar.

| Cell | Placement |
|---|---|
| fagel_steer | the switch of group B in a row below the middle and the switch of S mirrored above it, each row from left to right the gate inverter's NMOS and PMOS, the 10 um base pull-down and the 100 um feed PMOS; the two rows share their source buses in the middle, vss over the inverters' NMOS with the substrate tie, vccd over their PMOS with its well tie, gndc over the pull-downs, and vcc over the feed PMOS pair with its well tie, stacked to TopMetal2; feedb and feeds leave on Metal2-to-TopMetal2 buses along the outer edges, vbb and vbs on Metal2-to-TopMetal1 buses beside them |
| fagel_load | the 34 x 34 um output capacitor with c on a 5 um TopMetal1 bar along its left edge and out on a 5 um Metal5 bar along its right edge; the de-Q resistor leaves the c bar straight to the vcc pad, and the bleed leaves the out bar straight to the gndv pad; a ptap1 strip on vss under the cell gives the resistors' body terminal |
| fagel_bias_switch | the pull-down NMOS (source e) and the chain PMOS (source ref, its well tied to ref beside the source bus) side by side, their drains on one top bus below them and both gates on lin, with the substrate tie on vss at the left |

Substrate ties are on vss alone, so gndc, gndv and e never touch the substrate, and each NWell is tied to the net
of its PMOS bulk (vcc, vccd or ref).

The pictures are made by `make png`.

![fagel_steer](doc/layout_steer.png)
![fagel_load](doc/layout_load.png)
![fagel_bias_switch](doc/layout_bias_switch.png)

The figures below are from `signoff run signoff/steer.toml -j 2`, `signoff run signoff/load.toml -j 2` and
`signoff run signoff/bias_switch.toml -j 2` at commit a37403b on the GDS that `make gds` builds, each ending
SIGNOFF PASS. Their rows simulate the extracted cell with the core from its schematic.

| Cell | Size | Area | Extracted wiring capacitance | DRC | LVS |
|---|---|---|---|---|---|
| fagel_steer | 22.26 x 19.80 um | 440.7 um2 | 109.7 fF | no violation | 8 devices and 10 ports match |
| fagel_load | 59.46 x 37.63 um | 2,237.5 um2 | 38.6 fF | no violation | 3 devices and 5 ports match |
| fagel_bias_switch | 6.87 x 9.90 um | 68.0 um2 | 8.0 fF | no violation | 2 devices and 5 ports match |

| Row | Figure | typical | slow_hot | slow_cold | fast_cold | Limit |
|---|---|---|---|---|---|---|
| gain_step_steer | gain step at 1.8 GHz | 11.83 dB | 11.54 dB | 11.91 dB | 12.28 dB | 11 to 13 dB |
| s21_load | S21 at 1.8 GHz | 18.74 dB | 17.30 dB | 19.20 dB | 20.00 dB | at least 12 dB |
| idd_linearity_bias_switch | supply current in the linearity mode | 24.27 mA | 23.51 mA | 24.28 mA | 24.62 mA | at most 28 mA |

Inside the whole circuit with the extracted core, the drawn cells leave the figures at typical almost as they
were (`signoff sim signoff/fagel.toml gainstep --corner typical -j 2` and the same for sparam, before and after
fagel_steer and fagel_load got their layout in signoff/fagel.toml).

| Figure at typical | Schematic switch cell and load | Drawn switch cell and load |
|---|---|---|
| Gain step | 11.852 dB | 11.857 dB |
| Gain step under mismatch (10 samples) | 11.735 to 11.947 dB | 11.741 to 11.952 dB |
| S21, low-gain mode | 6.336 dB | 6.330 dB |
| Feed drop mismatch, vb against vbs | -0.034 mV | -0.034 mV |
| S21 | 18.188 dB | 18.187 dB |
| S11 | -13.789 dB | -13.796 dB |
| mu, 10 MHz to 20 GHz | 1.167 | 1.176 |
| NF - NFmin | 0.0717 dB | 0.0717 dB |

## Tools

The project needs these tools on the machine:

- `signoff`, the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending).
- ngspice 45 with d_cosim, and the IHP SG13G2 kit under $PDK_ROOT (its devices, standard cells and Liberty).
- Icarus Verilog for the mode logic, and the OpenROAD flow scripts in $FLOW_HOME with the kit's platform.
- KLayout and a Python with its module ($PYTHON_EXE, or KLAYOUT_PYTHON for make) for the layout.
- Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest (.ci/run installs them in a venv).

| Command | What it does |
|---|---|
| `make` | runs the noise, sparam, twotone and powerup benches at typical through `signoff sim` and prints the table |
| `make test` | the layout (`make gds`), the co-simulation build (`make cosim`), pytest, then `signoff run` on signoff/fagel.toml with the drawn blocks' configurations beside it, whose output follows |
| `make gds` | the core, fagel_steer, fagel_load and fagel_bias_switch layouts and the strap estimate, into build/gds/ |
| `make straps` | copies the strap estimate to runs/straps.csv and spice/straps.sp |
| `make png` | the layout picture, doc/layout.png |
| `make cosim` | the mode logic compiled for d_cosim, build/logic/fagel_mode_cosim.vvp |
| `make logic`, `make reset`, `make flow` | the logic bench, the reset test and the OpenROAD flow, as the sign-off runs them |
| `make modechange-back` | the way back from low to high gain at typical on the extracted core, runs/modechange_back.csv |
| `make linearity-change` | a linearity request through the logic at typical and slow_cold on the extracted core, runs/linearity_change.csv |
| `make reset-low` | a reset from the low-gain mode at typical and at the fast and hot crossing at 1.65 V, runs/reset_low_gain.csv |
| `make sweep` | the unit sweep, runs/unit_sweep.csv |
| `make findings` | the recorded runs of the design review on the schematic, runs/findings.csv |
| `make findings-gain-step` | the gain step's cases on the schematic with estimated loads, runs/findings_gain_step.csv |
| `make findings-gain-step-extracted` | the gain step's cases on the drawn core, runs/findings_gain_step_drawn.csv |
| `make findings-linearity` | the linearity mode's IIP3 attempts on the drawn core, runs/findings_linearity.csv |
| `make budget` | the noise budget in the three modes at typical and slow_hot, runs/noise_budget.csv |
| `make crossings` | the crossings on the extracted core, runs/crossings.csv |
| `make runs` | every bench run of the last `signoff run` with its CPU time and figures, runs/signoff_runs.csv |
| `make plots` | the S-parameter and unit-sweep plots in doc/ |
| `make model-records` | the model at every corner and its sweeps, runs/model*.csv and the S2P files |
| `make touchstone` | the model's S2P files with noise parameters, build/touchstone/ |
| `make model-check` | the model at typical against runs/model.csv (the model fault's own check) |
| `make compression` | the single-tone compression sweep on the extracted core, runs/compression.csv |
| `make settling` | IIP3 against settling time on the extracted core, runs/iip3_settling.csv |
| `make areas` | the drawn blocks' areas from build/gds/, runs/areas.csv |
| `make datasheet` | doc/datasheet.rst and its two plots from runs/ |

The test command is `make test`, which .ci/run calls after setting up the venv. The clean-clone .ci/run of
commit 6b10d0a, the sign-off run of Results, took 26.2 minutes on 8 cores with no other job running (167 CPU
minutes; the whole circuit's rows 21.6 minutes and its faults 3.7 minutes). Earlier ones took 23.3 minutes
(commit f3f3187) and 25.8 minutes (commit 0d7413d), so the design target of under 25 minutes is not held every
time, and it stays in signoff/pending (ci_time).
