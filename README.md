# Fagel

Fagel is a 1.8 GHz low-noise amplifier IP on IHP SG13G2 for the antenna port of a multimode cellular receiver
(1.75 to 1.85 GHz). It is a single-ended cascode of npn13G2 arrays with inductive emitter degeneration. The
input array is biased at Fukui's optimum current density and sized so that its optimum source resistance is
50 ohm, so one input network, an off-chip LB with the input bond wire, gives both the noise match and the power
match. Every block is hand-written SPICE on the kit's devices. The core (input array, cascode, bias and
bypass capacitors) is drawn by a KLayout script, and every row of the sign-off runs on its extraction inside the
whole circuit and board fixture.

```
 board and package (benches/board.sp)   |  die (spice/fagel.sp; fagel_core drawn, the rest lumped or schematic)
                                        |
 port 1 -- LB 4.6 nH -- bond 1 nH --+-- rfin -- 5 pF --+-- b -- input array, 210 npn13G2 -- e -- LE coil 0.3 nH -- gnde -- downbond 0.15 nH
                                    |                  |     0.5 pF b-e MIM             |
                              pad 100 fF      r_b 4.3 k from ref                        c1
                                                                                        |
                                        vb -- 2.5 ohm -- cascode, 210 npn13G2           vb bypass 10 pF -- gndc -- own downbond 0.15 nH
                                                                                        |
 port 2 -- bond 1 nH --+-- rfout -- 1.7 pF --+------------------------------------ c2 -- load coil 3.5 nH || 300 ohm -- vcc -- bond 1 nH -- supply
                       |       |                                                                  |
                  pad 100 fF  450 ohm bleed to gndv                         20 pF + 10 ohm bypass to vss, 280 ohm feed to vb
 iref pin (bond 1 nH, pad, 0 to 10 pF) -+- 100 ohm -- ref -- replica, 21 npn13G2 through ten r_b segments, emitters on e; 20 pF ref to e
                                        +- 20 ohm + 5 pF to vss
```

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst) (`make datasheet`), gives every figure at each corner from the schematic, the extracted core and the model, with the pins, the operating conditions, the main curves and the long records. The table below is the short form.

Two runs give the figures. The extracted column is `signoff run signoff/fagel.toml` of 2026-12-23, 12:34 UTC,
on the core drawn by `make gds` (runs/signoff_runs.csv, written by `make runs`, holds every bench run of it). The
schematic column is `make findings` (runs/findings.csv, case "schematic, as built"), the same benches with the
schematic core and no wire capacitance, where a figure exists there. The limits are those of the specification;
the rows nf_match, s11_match and idd_mismatch are the project's own.

| Figure | Schematic, typical | Schematic, worst | Extracted, typical | Extracted, worst | Limit |
|---|---|---|---|---|---|
| NF at 1.8 GHz | 0.86 dB | 1.31 dB (slow_hot) | 0.94 dB | 1.43 dB (slow_hot) | at most 2.8 dB |
| NF - NFmin at 1.8 GHz | 0.093 dB | 0.144 dB (slow_hot) | 0.086 dB | 0.164 dB (slow_hot) | at most 0.1 dB, typical |
| S21 at 1.8 GHz | 19.8 dB | 18.5 dB (slow_hot) | 18.9 dB | 17.5 dB (slow_hot) | at least 12 dB |
| S11, 1.75 to 1.85 GHz | -14.2 dB | -8.8 dB (fast_cold) | -13.2 dB | -10.7 dB (fast_cold) | at most -10 dB |
| S11 with 0 to 10 pF on the iref pin | -14.1 dB (0 pF) | -8.7 dB (fast_cold, 0 pF) | -13.2 dB | -10.7 dB (fast_cold, 1 fF) | at most -10 dB |
| S11 at typical, beside the noise match | -14.2 dB | | -13.2 dB | | at most -15 dB (stretch) |
| IIP3, tones at 1.80 and 1.84 GHz | -1.8 dBm | | -1.7 dBm | -2.2 dBm (fast_cold) | at least -12 dBm |
| mu, 10 MHz to 20 GHz | 1.21 | 1.18 (slow_cold) | 1.14 | 1.13 (slow_cold) | above 1 |
| Supply current, with the 1.34 mA reference | 14.5 mA | | 14.5 mA | | at most 28 mA, typical |
| Largest collector-emitter voltage, power-up and tone | 1.03 V | 1.02 V (slow_cold, the one other corner run) | 1.00 V | 1.16 V (slow_cold) | below 1.5 V |
| Tone gain after power-up | 19.8 dB | | 18.9 dB | 17.5 dB (slow_hot) | at least 12 dB |
| NF, S21, S11 under mismatch (10 samples at typical, worst) | | | 0.94 dB, 18.8 dB, -13.2 dB | | as above |
| Supply current under mismatch (10 samples at typical) | | | 14.31 to 14.68 mA | | at most 28 mA |
| Replica loop phase margin, 0 to 10 pF on the iref pin | | | 76 deg | 67 deg (fast_cold, 1 fF) | at least 45 deg |
| IREF compliance below vcc | 0.51 V | 0.25 V (slow_cold) | 0.51 V | 0.25 V (slow_cold) | design target 0.25 V |

Every row of the specification that has a bench is met on the extracted core at the four corners. With the model
bench in place, .ci/run on a clean clone of 2026-12-23 (16:35 to 16:47 UTC) ends `signoff run signoff/fagel.toml`
with SIGNOFF PASS: the spec rows met, model_nf included, and the four faults caught. `signoff run
signoff/core.toml` ends SIGNOFF PASS as well: DRC clean, LVS matched, the core's own NF row 1.43 dB at worst, and
the layout fault caught.

The S11 margin is thin. The input was retuned with the extracted base load in place (354 fF on b, see Layout),
so the schematic without that load is detuned at fast_cold and misses -10 dB there (-8.8 dB); the schematic is not
what the specification judges. The extracted core has 0.7 dB of margin at fast_cold and 0.8 dB at slow_hot,
against the 3 dB that the plan asked for on the schematic. S11 at typical is -13.2 dB, not the -15 dB that the
noise match aimed at. Both are open in signoff/pending with the attempts in doc/design_review.rst (F1, F6).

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

The first two lines are runs (the ratio 5 from the first cut's sign-off, the ratio 10 from the runs above). The
ratio 25 is the plan review's estimate and was not run. At 10 the supply current falls by 1.6 mA, the freed
compliance goes to a longer r_b (less noise) and to a larger pin isolation, and the spread under mismatch is 14.31
to 14.68 mA over ten samples.

### Input match and noise match

LE is 0.45 nH in all (0.3 nH on chip and the 0.15 nH downbond), with 0.5 pF of base-emitter MIM, set from the
simulated input impedance. The noise match is within 0.1 dB of NFmin at typical (0.086 dB extracted). The
optimum source and the power match both move with the HBTs' capacitance, and the shunt capacitance on the drawn
base holds Re(Zin) near 32 ohm. The 5 pF DC block, LB at 4.6 nH and the 2.5 ohm cascode base resistor were set on
the extracted core for the best S11 at the corners. doc/design_review.rst (F1, F3, F6, L2) and doc/failures.rst
give the runs.

### Noise budget

`make budget` (runs/noise_budget.csv) splits the added noise at 1.8 GHz at typical and slow_hot by contributor,
twice: from ngspice's .noise device summary of the whole circuit, and from the model (see Model), whose die
contributors come from the same device summary in its six die runs, each fitted against the source admittance
and taken at the admittance that LB and the input bond wire present. Both run on the schematic core, since the
extraction renames the devices. NF there is 0.86 and 1.31 dB, and the model's shares add up to the same NF.
Every contributor above 5 % is kept, for the reasons below.

| Contributor | Typical, transistors | Typical, model | slow_hot, transistors | slow_hot, model | Reason it stays |
|---|---|---|---|---|---|
| Input array | 35.4 % | 35.4 % | 49.0 % | 49.0 % | the array's own noise at the noise match; the density is 0.015 dB above the NFmin floor |
| LB | 21.6 % | 21.6 % | 16.1 % | 16.1 % | off-chip, Q 30 by the specification |
| r_b | 14.1 % | 14.1 % | 9.8 % | 9.8 % | 4.3 kohm is the longest that the IREF compliance allows at slow_cold (0.25 V left) |
| Drawn straps | 7.8 % | 7.8 % | 5.9 % | 5.9 % | base and emitter strap resistance (0.71 and 0.28 ohm); wider straps add capacitance on b, which S11 cannot spare |
| Input bond wire | 5.4 % | 5.4 % | 4.0 % | 4.0 % | package, Q 20 by the specification |
| Cascode base resistor | 2.9 % | 2.9 % | 3.0 % | 3.0 % | 2.5 ohm, down from 10 ohm; with none mu falls to 0.8 |

The two columns agree to the 0.1 % of rounding. The one difference is in the naming: the model holds the output
bond wire as its own two-port (0.1 %), while the transistors' summary counts it with the other bonds and
downbonds. LB and the input bond wire are analytic in the model, and their shares there are Re Z / 50 ohm at the
corner's temperature, scaled to 290 K.

## Model

The Python model (model/lna.py, with model/blocks.py for the block simulations) describes Fagel as three noisy
two-ports in cascade in scikit-rf: LB with the input bond wire, the die, and the output bond wire. The two board
networks are analytic, with the fagel_coil equations of spice/lumped.sp and the values read from
benches/board.sp, and their thermal noise at the corner's temperature. The die holds everything else, the drawn
core, fagel_load, the lumped coils, the pads, the downbonds and the supply and reference pins, because those
return through the die's ground nets. It comes from one ngspice run at the same corner:

| Block simulation | Gives |
|---|---|
| .sp between 50 ohm ports, with the board's series coils shorted | the die's S-parameters |
| .noise at six source impedances (25 to 100 ohm, 2.8 to 8.4 nH) | the die's noise parameters, fitted by model/noise.py |
| DC sweep of the reference from 0.7 to 1.3 times its value | the array's collector current against its base-emitter voltage, a fifth-order fit giving a1, a2 and a3 |
| .ac from each die port in turn | the base-emitter voltage per port voltage, for the IM3 products' transfer |
| .op and .noise of the whole circuit, as the noise bench | the transistors' NF, which the model is held to |

The model bench (`model`, a command bench on fagel_core, `python3 -m model.bench`) runs this deck through the
sign-off's header and netlist, so it fits the extracted core at each corner and mismatch sample, and prints the
model's NF, NFmin, gain, S11 and IIP3 beside the transistors' NF. It exits non-zero when a simulation, a file or
a fit fails. The figures below are `make model-records` (runs/model.csv), on the extracted core from `make gds`.

| Corner | NF, model | NF, transistors | Gain, model | S11 worst in band, model | IIP3, model (cubic term) | IIP3, twotone bench |
|---|---|---|---|---|---|---|
| typical | 0.937 dB | 0.937 dB | 18.92 dB | -13.19 dB | -5.1 dBm | -1.7 dBm |
| slow_hot | 1.433 dB | 1.433 dB | 17.52 dB | -10.81 dB | -3.6 dBm | -2.0 dBm |
| slow_cold | 0.769 dB | 0.769 dB | 19.47 dB | -12.98 dB | -4.3 dBm | -1.6 dBm |
| fast_cold | 0.595 dB | 0.595 dB | 20.21 dB | -10.71 dB | -6.7 dBm | -2.2 dBm |

The NF error is under 1e-6 dB at every corner (limit 0.5 dB, design target 0.2 dB): a linear circuit is exactly a
noisy two-port, and the fit of four noise parameters from six runs leaves only round-off. The row therefore holds
the fit and the cascade code to the transistors rather than an approximation of the circuit. Over the 20 mismatch
samples at typical of the clean-clone CI run above, the model's gain has a sigma of 0.040 dB (stretch row
model_gain_spread, at most 0.1667 dB). The twotone column is the bench's worst side in the sign-off run of
runs/signoff_runs.csv.

The model's IIP3 comes from the cubic term alone, carried to the output as the fundamental current is. The
second-order products fed back at the tone difference and at twice the tone frequency partly cancel it in the
transistors, and the model leaves them out (doc/failures.rst), so its IIP3 reads 1.6 to 4.5 dB below the
two-tone bench at the four corners and is a lower bound. The same holds for the model's compression, where the
cubic term of a bipolar array expands the gain rather than compressing it; the transistor-level compression
sweep gives the real figure.

| Command | Record |
|---|---|
| `make model-records` | runs/model.csv, runs/model_sweep.csv (NF, NFmin, S-parameters and mu from 0.5 to 4 GHz), runs/model_mu.csv (mu from 10 MHz to 20 GHz), runs/model_iip3.csv (IIP3 against tone spacing and tone frequency), runs/model_compression.csv, runs/model_current.csv (the reference current swept), and the S2P files |
| `make touchstone` | build/touchstone/fagel_CORNER.s2p, S-parameters and noise parameters of the whole LNA between 50 ohm ports |
| `make model-check` | the model at slow_hot against runs/model.csv; fails on a gain moved by over 0.5 dB or an NF moved by over 0.2 dB |

The reference-current sweep answers the design review's R4. By the model's cubic IIP3, a lower bound, the -12 dBm
limit needs 2.2 mA of array current at typical, and at slow_hot IIP3 stays above it down to 1.45 mA. The array
runs at 13.2 mA because the noise match needs it (Rs-opt = 50 ohm at the design density), not because of IIP3.

### Transient records

Two records run transients of the extracted core outside CI, through `signoff sim` with a configuration of their
own in build/.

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

Each block is one subcircuit under spice/. fagel_core and fagel_load are the leaf cells of the sign-off
configuration; fagel_core is drawn and extracted, fagel_load stays schematic.

| Cell | Ports | Contents |
|---|---|---|
| fagel_core | rfin e c2 vcc iref gndc vss | fagel_input, fagel_cascode, fagel_bias, fagel_cbias and fagel_decap |
| fagel_input | in b c e vss | 5 pF DC block, 0.5 pF base-emitter MIM, 210 npn13G2 (Nx = 1) |
| fagel_cascode | e c vb vss | 2.5 ohm rppd in series with the bases, 210 npn13G2 |
| fagel_bias | iref ref b e vss | fagel_bias_feed and fagel_replica |
| fagel_bias_feed | iref ref b e vss | 100 ohm pin isolation, 20 ohm + 5 pF pin bypass, 20 pF replica bypass to e, r_b 4.3 kohm |
| fagel_replica | c top e vss | r_ref as ten r_b segments, 21 npn13G2 |
| fagel_cbias | vcc vb gndc vss | 280 ohm feed from vcc, 10 pF bypass to gndc |
| fagel_decap | vcc vss | 20 pF supply bypass with a 10 ohm damping resistor |
| fagel_load | vcc c out gndv vss | 300 ohm de-Q resistor, 1.7 pF output capacitor, 450 ohm bleed to gndv |
| fagel (top) | rfin rfout vcc iref gnde gndc gndv vss | fagel_core, the strap model (spice/straps.sp), fagel_load and the lumped emitter and load coils |

Every npn13G2 in the schematic is its own instance line with selft=0, since the kit's self-heating stalls at
zero current and at -40 C while the rise here is under 1 K. The extracted netlist writes every HBT without
selft=0, so every extracted figure above has self-heating on, the cold power-ups included (slow_cold and
fast_cold). On the schematic, self-heating moves the supply current at typical by 0.05 % (runs/findings.csv,
R5). The coils and bond wires are lumped models with their loss split between series and parallel resistance,
so that Q holds at 1.8 GHz, and with a winding capacitance for their self-resonance.

| Port | Function |
|---|---|
| rfin | RF input, from port 1 through LB and the input bond wire |
| rfout | RF output into 50 ohm |
| vcc | supply, 1.35 to 1.65 V |
| iref | reference current input, 1.34 mA, from a source on the supply |
| gnde | emitter return, to the board by an exposed-paddle downbond |
| gndc | cascode-bias ground, by its own downbond |
| gndv | output bleed and pad ground, by its own downbond |
| vss | substrate and supply bypass, sharing the gndv downbond |

## Benches

Every bench is a plain ngspice deck around the top cell and the board fixture (benches/board.sp). The fixture
holds LB (4.6 nH, Q 30), the 1 nH bond wires (Q 20), the 0.15 nH downbonds (Q 20), 100 fF of pad and ESD
capacitance on each pin, and 5 pF of board capacitance on the iref pin (1 fF to 10 pF in the rows that name
cext_iref). The reference is a current source hung from the supply, whose current falls off as its headroom goes
(tanh of the headroom over 50 mV), so at power-up it cannot hold the pin above the supply. All simulations run
with gmin at 1e-12, which the extracted core with self-heating needs at slow_hot.

| Bench | Analysis | Prints |
|---|---|---|
| noise | .op and .noise at 1.8 GHz, noiseless 50 ohm ports, F = 1 + S_added / (4 k 290 K 50 ohm) | nf_db, idd_op_ma, vcc_op_ma |
| sparam | .sp over the band in 5 MHz steps with noise parameters, and from 10 MHz to 20 GHz at 100 points a decade | s21_db, s11_db, nfmin_db, nf_minus_nfmin_db, zopt, zin, mu_min, mu_10meg |
| twotone | transient at 2.5 ps steps, tones at -40 and -35 dBm, 25 ns coherent window after 75 ns | iip3_dbm, IM3 slopes, gain_db, drift_db |
| powerup | transient, supply and IREF ramped in 20 ns from 10 mV and 10 uA, supply current read from 300 to 345 ns, tone at -35 dBm from 350 ns, window from 500 ns | idd_ma, vce_max_v, iref_compliance_v, gain_db, drift_db |
| replica_loop | .ac with the replica mirror opened between the replica collectors and ref (voltage and current injection), beside the closed circuit, at 1 fF, 5 pF and 10 pF on the pin | loop_gain_db, phase_margin_deg, both operating points |

The replica loop's open copy is built from the schematic sub-blocks, since the extraction flattens the core, and
the closed circuit beside it is the extracted one; the two operating points agree within 13 uA of supply current.
The two transients use ngspice's KLU solver and take 7 and 12 minutes a corner on the extracted core. The
spectrum code (model/spectrum.py) fits the tones by least squares over a whole number of cycles and refuses a
record whose fundamental moves by more than 0.01 dB between the two halves of the window.

## Crossings

`make crossings` (runs/crossings.csv, run on 2026-12-23 on the core of the runs above) runs the noise, sparam and
replica_loop benches, and powerup where the collector-emitter voltage peaks, on the extracted core outside the
four corners: slow and cold at 1.65 V, fast and hot at 1.35 and 1.65 V, and the HBTs at one extreme with the
resistors and capacitors at the other, at -40, 27 and 85 C. Every row holds at every crossing.

| Figure | Worst crossing | Value |
|---|---|---|
| NF | slow HBTs, fast passives, 85 C | 1.44 dB |
| S21 | slow HBTs, fast passives, 85 C | 17.1 dB |
| S11 | slow HBTs, fast passives, 85 C | -11.5 dB |
| mu | fast HBTs, slow passives, -40 C | 1.11 |
| Replica loop phase margin | fast and hot, 1.35 V, 1 fF on the pin | 70.6 deg |
| Largest collector-emitter voltage | fast and hot, 1.65 V | 1.20 V |
| Tone gain after power-up | fast and hot, 1.65 V | 18.6 dB |

The first run of the crossings, on the schematic core before the input was retuned, missed S11 with fast HBTs,
slow passives and -40 C (-9.7 dB); the retuned extracted core gives -11.8 dB there.

## Planted faults

| Fault | Patch | Configuration | Must fail | Caught in the runs above by |
|---|---|---|---|---|
| Replica base resistor left at one r_b instead of ten, drawn and written | tests/faults/replica_ratio.patch | fagel, rebuilt with `make gds` | spec:s11 | S11 -5.1 dB at slow_hot |
| the same, second entry | tests/faults/replica_ratio.patch | fagel, rebuilt with `make gds` | spec:s21 | S21 11.1 dB at slow_hot |
| the same, seen by the model | tests/faults/replica_ratio.patch | fagel, rebuilt with `make gds`, command `make model-check` | model gain moved | model gain 11.1 dB against 17.5 dB at slow_hot (make model-check on a patched copy; caught again in the clean-clone CI run) |
| gndc bonded by a 1 nH wire instead of its downbond | tests/faults/cascode_ground_wire.patch | fagel | spec:mu | mu 0.33 at slow_cold |
| One replica unit's emitter left unconnected in the layout | tests/faults/replica_emitter_open.patch | core, rebuilt with `make gds` | lvs | LVS mismatch |

## Layout

The core (fagel_core) is drawn by layout/core.py, which `make gds` runs into build/gds/fagel_core.gds. It places
the kit's fixed npn13G2 cell (6.7 x 7.11 um) from sg13g2_pr.gds and the kit's cmim, rppd, rhigh and ptap1 PCells,
and draws the wiring as rectangles. The passive sizes are constants at the top of the script, one line a device.
The core is 123,574 um2 with 2,630 fF of extracted wiring capacitance (signoff run signoff/core.toml).

![layout](doc/layout.png)

| Part | Placement |
|---|---|
| Input array | 11 rows x 21 columns at the cell pitch, 210 input units and 21 replica units, one replica in each column, point-symmetric about the centre unit |
| Cascode array | 10 rows x 21 columns directly above, on the same columns, so that each c1 column runs straight up on Metal5 |
| Dummy units | a ring round both arrays with one row shared between them, every terminal on vss (LVS drops them as shorted devices; the extraction keeps all 111) |
| Substrate ties | ptap1 strips beside the two dummy columns, the only substrate contacts, on vss |
| Emitter | Metal2 and Metal3 rows, four TopMetal1 spines down to a strap below the array, e pin at its centre |
| Base | Metal2 rows below the emitter rows, three TopMetal2 spines down to a strap that the DC block and the base-emitter MIM feed at its centre, away from c1 |
| DC block | below the array, top plate on b, bottom plate on rfin |
| Cascode base | Metal3 rows, three TopMetal2 spines up to the 2.5 ohm resistor and the 10 pF bypass centred above the array, gndc pin on the bypass's bottom plate |
| Bias | r_b in the middle of the ten r_ref segments, all the same way up, below the array; replica bypass and pin bypass on the left |
| Replica wiring | ref and rbase on Metal3 rows at the top and bottom of each input row, fed from the left and ending at the row's last replica unit |
| Supply bypass | lower left corner with its damping resistor, vcc taken round the right side to the cascode feed |

The deck refuses a MIM over 5625 um2, so each capacitor above 5000 um2 is drawn as parallel strips of equal area,
which LVS merges.

The extraction is capacitance only. `make gds` also writes the strap lengths and widths, and scripts/straps.py
turns them into the series resistance and an inductance estimate of the emitter path (0.28 ohm, 15 pH), the input
base path (0.71 ohm, 28 pH) and the cascode-base loop (0.65 ohm, 35 pH). `make straps` copies them to
runs/straps.csv and spice/straps.sp, which the top cell uses; the sign-off's rebuilt check compares the committed
copies with the ones made from the GDS, so no bench runs on stale straps.

Every femtofarad from b to a net other than e lowers the input resistance, and the b-e part adds to the
base-emitter MIM. The extraction in the run above gives the following capacitances on b, 354 fF in all.

| Net | Capacitance to b |
|---|---|
| e | 175 fF |
| vss | 126 fF |
| c1 | 26 fF |
| rbase (replica bases) | 15 fF |
| rfin | 7 fF |
| ref | 3 fF |
| others | 2 fF |

## Tools

The project needs these tools on the machine:

- `signoff`, the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending).
- ngspice 45 and the IHP SG13G2 kit under $PDK_ROOT.
- KLayout and a Python with its module ($PYTHON_EXE, or KLAYOUT_PYTHON for make) for the layout.
- Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest (.ci/run installs them in a venv).

| Command | What it does |
|---|---|
| `make` | runs each bench at typical through `signoff sim` and prints the table |
| `make test` | the layout (`make gds`), pytest, then `signoff run` on every configuration in signoff/ |
| `make gds` | the core layout and the strap estimate, into build/gds/ |
| `make straps` | copies the strap estimate to runs/straps.csv and spice/straps.sp |
| `make png` | the layout picture, doc/layout.png |
| `make sweep` | the unit sweep, runs/unit_sweep.csv |
| `make findings` | the recorded runs of the design review on the schematic, runs/findings.csv |
| `make budget` | the noise budget at typical and slow_hot, runs/noise_budget.csv |
| `make crossings` | the crossings on the extracted core, runs/crossings.csv |
| `make runs` | every bench run of the last `signoff run` with its CPU time and figures, runs/signoff_runs.csv |
| `make plots` | the S-parameter and unit-sweep plots in doc/ |
| `make model-records` | the model at every corner and its sweeps, runs/model*.csv and the S2P files |
| `make touchstone` | the model's S2P files with noise parameters, build/touchstone/ |
| `make model-check` | the model at slow_hot against runs/model.csv (the model fault's own check) |
| `make compression` | the single-tone compression sweep on the extracted core, runs/compression.csv |
| `make settling` | IIP3 against settling time on the extracted core, runs/iip3_settling.csv |
| `make datasheet` | doc/datasheet.rst and its plots from runs/ (`make datasheet-twotone` first renews the two-tone spectrum) |

The test command is `make test`, which .ci/run calls after setting up the venv. .ci/run took 12 minutes on 8
cores in a clean clone on 2026-12-23 (62 minutes of CPU), most of it the two transients on the extracted core.
