# Fagel

Fagel is a 1.8 GHz low-noise amplifier IP on IHP SG13G2 for the antenna port of a multimode cellular receiver
(1.75 to 1.85 GHz). It is a single-ended cascode of npn13G2 arrays with inductive emitter degeneration. The
input array is biased at Fukui's optimum current density and sized so that its optimum source resistance is
50 ohm, so one input network, an off-chip LB with the input bond wire, gives both the noise match and the power
match. A second gain step of 12 dB steers part of the array's signal current away from the load at the cascode,
switched make-before-break by a small mode logic on its own supply. Every block is hand-written SPICE on the
kit's devices, and the mode logic is SystemVerilog. The core (input array, split cascode, bias, steer node and
bypass capacitors) is drawn by a KLayout script, and every row of the sign-off runs on its extraction inside the
whole circuit and board fixture.

```
 board and package (benches/board.sp)   |  die (spice/fagel.sp; fagel_core drawn, the rest lumped or schematic)
                                        |
 port 1 -- LB 3.9 nH -- bond 1 nH --+-- rfin -- 7 pF --+-- b -- input array, 210 npn13G2 -- e -- LE coil 0.3 nH -- gnde -- downbond 0.15 nH
                                    |                  |     0.8 pF b-e MIM             |
                              pad 100 fF      r_b 4.3 k from ref                        c1
                                                                                        |
            cascode A, 60 units, always on -------- vb  -- 980 ohm from vcc, 2.86 pF to gndc --+-- collectors to c2
            cascode B, 150 units, high gain ------- vbb -- 376 ohm + switch from vcc, 7.14 pF --+-- collectors to c2
            cascode S, 150 units, low gain -------- vbs -- 376 ohm + switch from vcc, 7.14 pF --+-- collectors to cs
                 gndc: two downbonds, 0.1 nH      cs: 20 ohm from vcc, 20 pF to gnds, own downbond 0.15 nH
                                                                                        |
 port 2 -- bond 1 nH --+-- rfout -- 1.7 pF --+------------------------------------ c2 -- load coil 3.5 nH || 300 ohm -- vcc -- bond 1 nH -- supply
                       |       |                                                                  |
                  pad 100 fF  450 ohm bleed to gndv                                    20 pF + 10 ohm bypass to vss
 iref pin (bond 1 nH, pad, 0 to 10 pF) -+- 100 ohm -- ref -- replica, 21 npn13G2 through ten r_b segments, emitters on e; 20 pF ref to e
                                        +- 20 ohm + 5 pF to vss
 vccd (bond 1 nH from the supply) -- fagel_steer: B and S feed switches (16 ohm PMOS at vcc) and base pull-downs to gndc, on en_b, en_s
 clk, rst_n, gain_low (bonds, pads) -- mode logic fagel_mode on vccd -- en_b, en_s, mode_ack through sg13g2_buf_2
```

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst) (`make datasheet`), gives every figure of the high-gain mode
at each corner from the schematic, the extracted core and the model, with the pins, the operating conditions, the
main curves and the long records. The table below is the short form, in both modes.

Every figure in the table is from `signoff run signoff/fagel.toml` in the clean-clone .ci/run of 2026-12-24 (05:06
to 05:26 UTC), on the core drawn by `make gds`: the whole circuit and board fixture with the extracted core at the
four corners (runs/signoff_runs.csv, written by `make runs`, holds every bench run of it with its CPU time). The
limits are those of the specification; the rows mu_iref_pin, s11_iref_pin, replica_pm, nf_match, s11_match,
idd_mismatch, nf_low_gain, s11_low_gain, gain_step_mismatch, mode_change_settle, mode_change_vce_input,
mode_change_vb_droop and logic_checks are the project's own.

| Figure | High gain, typical | High gain, worst | Low gain, typical | Low gain, worst | Limit |
|---|---|---|---|---|---|
| NF at 1.8 GHz | 0.96 dB | 1.48 dB (slow_hot) | 5.94 dB | 6.87 dB (slow_hot) | high gain at most 2.8 dB; low gain at most 8 dB |
| NF - NFmin at 1.8 GHz | 0.072 dB | | | | at most 0.1 dB, typical |
| S21 at 1.8 GHz | 18.2 dB | 16.8 dB (slow_hot) | 6.34 dB | 5.19 dB (slow_hot) | at least 12 dB (high gain) |
| Gain step at 1.8 GHz | 11.85 dB | 11.57 dB (slow_hot), 12.31 dB (fast_cold) | | | 11 to 13 dB |
| Gain step under mismatch (10 samples at typical) | 11.73 to 11.95 dB | | | | 11 to 13 dB |
| S11, 1.75 to 1.85 GHz | -13.8 dB | -11.0 dB (slow_hot) | -15.1 dB | -10.8 dB (fast_cold) | at most -10 dB |
| S11 with 0 to 10 pF on the iref pin | -13.8 dB | -11.0 dB (slow_hot, 10 pF) | | | at most -10 dB |
| S11 at typical, beside the noise match | -13.8 dB | | | | at most -15 dB (stretch) |
| IIP3, tones at 1.80 and 1.84 GHz | -0.4 dBm | -1.0 dBm (fast_cold) | | | at least -12 dBm |
| mu, 10 MHz to 20 GHz | 1.17 | 1.15 (slow_cold) | 1.25 | 1.23 (slow_hot) | above 1 |
| Supply current, with the 1.34 mA reference | 14.5 mA | | 14.5 mA | | at most 28 mA, typical |
| Largest collector-emitter voltage, power-up and tone | 1.00 V | 1.16 V (slow_cold) | | | below 1.5 V |
| Tone gain after power-up | 18.2 dB | 16.8 dB (slow_hot) | | | at least 12 dB |
| Mode change, tone step through the logic | 11.85 dB | 11.57 dB (slow_hot), 12.30 dB (fast_cold) | | | 11 to 13 dB |
| Mode change, settling within 0.2 dB after the request | 72.9 ns | 73.4 ns (slow_cold) | | | at most 100 ns |
| Mode change, least collector-emitter voltage of the input array | 0.69 V | 0.47 V (slow_cold) | | | at least 0.3 V |
| Mode change, vb excursion | 9.3 mV | 17.3 mV (fast_cold) | | | at most 30 mV (stretch) |
| NF, S21, S11 under mismatch (10 samples at typical, worst) | 0.97 dB, 18.1 dB, -13.6 dB | | | | as above |
| Supply current under mismatch (10 samples at typical) | 14.35 to 14.77 mA | | | | at most 28 mA |
| Replica loop phase margin, 0 to 10 pF on the iref pin | 76 deg | 67 deg (fast_cold, 1 fF) | | | at least 45 deg |
| IREF compliance below vcc | 0.51 V | 0.25 V (slow_cold) | | | design target 0.25 V |
| Logic bench, failed and made checks | 0 and 438,533 | | | | at most 0; at least 400,000 |
| Unknown logic outputs after reset | 0 | | | | at most 0 |
| Routed logic, worst setup and hold slack at 100 MHz | 4.655 and 0.270 ns (slow) | 4.840 and 0.101 ns (fast) | | | at least 0 ns |
| Routed logic, routing DRC violations | 0 | | | | at most 0 |

Every row of the specification and every own row is met on the extracted core at the four corners, in both modes
where the row applies, except the stretch row s11_match, which gates nothing. That .ci/run ended `signoff run
signoff/fagel.toml` with SIGNOFF PASS, its five faults caught, and `signoff run signoff/core.toml` with SIGNOFF
PASS: DRC clean, LVS matched, the core's own NF row 1.48 dB at worst and the layout fault caught. signoff/pending
holds s11_match, s11_margin and logic_lvs, which are the project's own keys and gate nothing in the sign-off.

The S11 margin is the weakest row. The design review asked for S11 of at most -13 dB at every corner in both
modes (G1, G4); the extracted core reaches -11.0 dB in the high-gain mode at slow_hot and -10.8 dB in the low-gain
mode at fast_cold, against the -10 dB limit, and three recorded attempts did not lift the worst of the eight
(doc/design_review.rst, G1). S11 at typical is -13.8 dB, not the -15 dB that the noise match aimed at. Both stay
open in signoff/pending (s11_margin, s11_match).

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
falls by 1.6 mA, and the freed compliance goes to a longer r_b (less noise) and to a larger pin isolation. With
the gain step in place the supply current is 14.5 mA at typical and spreads from 14.35 to 14.77 mA over ten
mismatch samples (Results).

### Input match and noise match

LE is 0.45 nH in all (0.3 nH on chip and the 0.15 nH downbond), with 0.8 pF of base-emitter MIM, a 7 pF DC block
and LB at 3.9 nH, set on the extracted core with the gain step in place for the best worst-case S11 over the
corners in both modes. The noise match is within 0.1 dB of NFmin at typical (0.072 dB extracted). The optimum
source and the power match both move with the HBTs' capacitance, and the shunt capacitance on the drawn base holds
Re(Zin) at 30 to 36 ohm over the corners, so S11 stays short of the -13 dB that the design review asked for at
every corner in both modes (G1, signoff/pending s11_margin). doc/design_review.rst (F1, F3, F6, L2, G1) and
doc/failures.rst give the runs.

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
| gndc | two exposed-paddle downbonds, 0.1 nH together | with one, mu falls to 1.07 in the high-gain mode on the extracted core (R1) |

The off group's base-emitter junction is reverse biased by c1, by 0.49 V at slow_cold to 0.81 V at fast_cold
(gainstep's vbe_off_v in the sign-off run), and by 0.93 V at the fast and hot crossing at 1.65 V (Crossings). The
kit's npn13G2 model card sets vbe_max = 1.6 V, the limit of ngspice's safe-operating-area check, and the model's
stated valid range covers forward bias only (0.65 to 0.96 V); a search of the kit's files on this machine for an
emitter-base breakdown figure (BVebo) found none, so 1.6 V is the rating taken here, 0.67 V above the worst case.

The low-gain mode pays in partition noise: the low-gain NF is 5.2 to 6.9 dB over the corners (own row
nf_low_gain, at most 8 dB), while the specification's NF row is judged in the high-gain mode (G3).

### Noise budget

`make budget` (runs/noise_budget.csv) splits the added noise at 1.8 GHz by contributor in both gain modes at
typical and slow_hot, twice: from ngspice's .noise device summary of the whole circuit (the noise bench, with the
mode's gain_low given by `--at`), and from the model (see Model), whose die contributors come from the same device
summary in its six die runs of the same mode, each fitted against the source admittance and taken at the
admittance that LB and the input bond wire present. Both run on the schematic core with the gain step, since the
extraction renames the devices. NF there is 0.87 and 1.33 dB in the high-gain mode and 5.66 and 6.44 dB in the
low-gain mode, and the model's shares add up to the same NF in every case. Every contributor above 5 % is kept,
for the reasons below.

| Contributor | Typical, transistors | Typical, model | slow_hot, transistors | slow_hot, model | Reason it stays |
|---|---|---|---|---|---|
| Input array | 39.0 % | 39.0 % | 51.9 % | 51.9 % | the array's own noise at the noise match; the density is 0.015 dB above the NFmin floor |
| LB | 18.2 % | 18.2 % | 13.4 % | 13.4 % | off-chip, Q 30 by the specification |
| r_b | 12.8 % | 12.8 % | 8.7 % | 8.7 % | 4.3 kohm is the longest that the IREF compliance allows at slow_cold (0.25 V left) |
| Drawn straps | 7.7 % | 7.7 % | 5.7 % | 5.7 % | base and emitter strap resistance (0.71 and 0.28 ohm); wider straps add capacitance on b, which S11 cannot spare |
| Input bond wire | 5.3 % | 5.3 % | 3.9 % | 3.9 % | package, Q 20 by the specification |
| Cascode HBTs | 3.2 % | 3.2 % | 4.2 % | 4.2 % | A and B, the groups on in the high-gain mode, below the input array |
| Cascode base resistors | 2.8 % | 2.8 % | 2.9 % | 2.9 % | 2.5 ohm for the on groups; with none mu falls to 0.8 |

The low-gain mode's added noise is partition noise. A and S share the array's current like a differential pair on
c1, so the thermal noise of their base resistors (about 8.8 and 3.5 ohm, against emitter resistances of about 7
and 3 ohm at 3.8 and 9.4 mA) and the groups' own shot noise move current between them. That current reaches the
load at full weight, while 60 / 210 of the signal does.

| Contributor, low-gain mode | Typical, transistors | Typical, model | slow_hot, transistors | slow_hot, model | Reason it stays |
|---|---|---|---|---|---|
| Cascode base resistors | 43.8 % | 43.8 % | 39.5 % | 39.5 % | partition noise; the resistors are the on groups' share of the 2.5 ohm that mu needs |
| Cascode HBTs | 38.3 % | 38.3 % | 41.1 % | 41.1 % | partition noise, set by the split of A against S that gives the step |
| Cascode bias feed | 5.2 % | 5.2 % | 3.4 % | 3.4 % | A's and S's feeds (980 ohm, and 376 ohm with the switch) behind their 2.86 and 7.14 pF bypasses, sized for the 2.8 ns ramp of an incoming base (design review G2) |
| Input array | 3.2 % | 3.2 % | 5.4 % | 5.4 % | the same array noise as in the high-gain mode, small beside the partition noise |

In both modes the two columns agree to the 0.1 % of rounding. The steer node's feed adds 0.5 to 0.6 %, the switch
cell 0.1 % in the low-gain mode and nothing in the high-gain mode, and the logic's buffers nothing. The one
difference is in the naming: the model holds the output bond wire as its own two-port (0.1 %), while the
transistors' summary counts it with the other bonds and downbonds. LB and the input bond wire are analytic in the
model, and their shares there are Re Z / 50 ohm at the corner's temperature, scaled to 290 K.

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
the board deck as written (gain_low = 0), and the low-gain mode sets gain_low = 1 by alterparam before the first
analysis. Every block simulation runs in every mode, each mode in a folder of its own below the run folder, so a
further mode is one more entry in MODES once the board deck has its parameter. A mode that names a parameter the
board deck does not define is refused. The die's S-parameters from the two drives agreed with an .sp run of the
same die to 2e-5 in one run at typical, the size of the 1 mohm port resistors of the .sp run.

The model bench (`model`, a command bench on fagel_core, `python3 -m model.bench`) runs the decks through the
sign-off's header and netlist, so it fits the extracted core at each corner and mismatch sample. It prints the same
figures in each mode: nf_db, nfmin_db, transistor_nf_db, nf_error_db, gain_db, s11_db, iip3_dbm (with
iip3_lower_dbm and iip3_upper_dbm), array_current_ma and idd_op_ma. In the low-gain mode the mode follows the
quantity (nf_low_db, nf_low_error_db, gain_low_db, iip3_low_dbm and so on), and step_db is gain_db less
gain_low_db. The bench exits non-zero when a simulation, a file or a fit fails.

The operating point comes from the DC sweep, and the S-parameters from the two drives that the probes need anyway,
so the bench with both modes took 68.0 s of CPU in one run at typical (`signoff sim signoff/fagel.toml model
--corner typical`, extraction included, 48.8 s of it in ngspice), against 63.2 s for the bench that fitted the
low-gain mode without its polynomial and probes.

The figures below are `make model-records` (runs/model.csv and runs/model_mu.csv) on the extracted core from `make
gds`. The transistors' NF is the model bench's own whole-circuit run, and the two-tone IIP3 is the twotone bench of
the sign-off run in Results (runs/signoff_runs.csv).

| Corner | Mode | NF, model | NF, transistors | Gain, model | Step, model | S11 worst in band, model | IIP3, model (cubic term) | IIP3, twotone bench | mu, model |
|---|---|---|---|---|---|---|---|---|---|
| typical | high | 0.963 dB | 0.963 dB | 18.19 dB | | -13.79 dB | -4.5 dBm | -0.4 dBm | 1.17 |
| typical | low | 5.940 dB | 5.940 dB | 6.34 dB | 11.85 dB | -15.13 dB | -5.0 dBm | not run | 1.25 |
| slow_hot | high | 1.482 dB | 1.482 dB | 16.77 dB | | -11.02 dB | -3.0 dBm | -0.8 dBm | 1.17 |
| slow_hot | low | 6.866 dB | 6.866 dB | 5.19 dB | 11.57 dB | -13.10 dB | -3.5 dBm | not run | 1.23 |
| slow_cold | high | 0.793 dB | 0.793 dB | 18.75 dB | | -13.71 dB | -3.7 dBm | -0.7 dBm | 1.15 |
| slow_cold | low | 5.981 dB | 5.981 dB | 6.82 dB | 11.93 dB | -14.92 dB | -4.3 dBm | not run | 1.23 |
| fast_cold | high | 0.600 dB | 0.600 dB | 19.52 dB | | -11.60 dB | -6.2 dBm | -1.0 dBm | 1.17 |
| fast_cold | low | 5.220 dB | 5.220 dB | 7.21 dB | 12.31 dB | -10.79 dB | -6.6 dBm | not run | 1.26 |

The NF error is under 1e-6 dB at every corner in both modes (limit 0.5 dB, design target 0.2 dB): a linear
circuit is exactly a noisy two-port, and the fit of four noise parameters from six runs leaves only round-off. The
row therefore holds the fit and the cascade code to the transistors rather than an approximation of the circuit.
The model's gain, step and S11 lie within 0.001 dB of the sparam and gainstep benches of the sign-off run, and its
least mu within 0.001 of theirs. Over the 20 mismatch samples at typical of that sign-off run (Results), the
model's gain has a sigma of 0.042 dB (stretch row model_gain_spread, at most 0.1667 dB).

The model's IIP3 comes from the cubic term alone, carried to the output as the fundamental current is. The
second-order products fed back at the tone difference and at twice the tone frequency partly cancel it in the
transistors, and the model leaves them out (doc/failures.rst), so its IIP3 reads 2.2 to 5.1 dB below the
two-tone bench at the four corners and is a lower bound. The array keeps its operating point in both modes, and
the model's low-gain IIP3 lies 0.5 to 0.6 dB below its high-gain figure at every corner. No bench runs two tones in the
low-gain mode, so this lower bound is the only low-gain intercept recorded. The same holds for the model's
compression, where the cubic term of a bipolar array expands the gain rather than compressing it; the
transistor-level compression sweep gives the real figure.

| Command | Record |
|---|---|
| `make model-records` | runs/model.csv (every figure that the model bench prints, both modes in one row a corner), and with a mode column runs/model_sweep.csv (NF, NFmin, S-parameters and mu from 0.5 to 4 GHz), runs/model_mu.csv (mu from 10 MHz to 20 GHz), runs/model_iip3.csv (IIP3 against tone spacing and tone frequency), runs/model_compression.csv and runs/model_current.csv (the reference current swept), and the S2P files |
| `make touchstone` | build/touchstone/fagel_CORNER_MODE.s2p, S-parameters and noise parameters from 0.5 to 4 GHz of the whole LNA between 50 ohm ports, one file for each corner and mode |
| `make model-check` | the model at typical against runs/model.csv; fails on a gain moved by over 0.5 dB or an NF moved by over 0.2 dB in either mode |

The reference-current sweep answers the design review's R4. By the model's cubic IIP3, a lower bound, IIP3 stays
above the -12 dBm limit in the high-gain mode down to the sweep's least array current, 1.48 mA at typical and
1.45 mA at slow_hot. In the low-gain mode it reaches -12 dBm at an array current of 1.59 mA at typical and stays above it down to
1.45 mA at slow_hot. The array runs at 13.2 mA because the noise match needs it (Rs-opt = 50 ohm at the
design density), not because of IIP3.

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

Each block is one subcircuit under spice/, and the mode logic is rtl/fagel_mode.sv. fagel_core, fagel_load and
fagel_steer are the leaf cells of the sign-off configuration; fagel_core is drawn and extracted, fagel_load and
fagel_steer stay schematic.

| Cell | Ports | Contents |
|---|---|---|
| fagel_core | rfin e c2 vcc iref gndc vss feedb feeds vbb vbs gnds | fagel_input, fagel_cascode, fagel_bias, fagel_cbias, fagel_steer_node and fagel_decap |
| fagel_input | in b c e vss | 7 pF DC block, 0.8 pF base-emitter MIM, 210 npn13G2 (Nx = 1) |
| fagel_cascode | e c cs vb vbb vbs vss | groups A (60 units, to c), B (150, to c) and S (150, to cs), each with its base resistor |
| fagel_bias | iref ref b e vss | fagel_bias_feed and fagel_replica |
| fagel_bias_feed | iref ref b e vss | 100 ohm pin isolation, 20 ohm + 5 pF pin bypass, 20 pF replica bypass to e, r_b 4.3 kohm |
| fagel_replica | c top e vss | r_ref as ten r_b segments, 21 npn13G2 |
| fagel_cbias | vcc feedb feeds vb vbb vbs gndc vss | A's feed from vcc, B's and S's feeds from the switch cell, one bypass to gndc a group |
| fagel_steer_node | vcc cs gnds vss | 20 ohm feed from vcc, 20 pF bypass to gnds |
| fagel_decap | vcc vss | 20 pF supply bypass with a 10 ohm damping resistor |
| fagel_steer | vcc vccd en_b en_s feedb feeds vbb vbs gndc vss | two fagel_switch cells on the kit's LV MOS: gate inverter on vccd, 16 ohm PMOS feed switch, NMOS base pull-down |
| fagel_load | vcc c out gndv vss | 300 ohm de-Q resistor, 1.7 pF output capacitor, 450 ohm bleed to gndv |
| fagel (top) | rfin rfout vcc vccd iref en_b en_s gnde gndc gnds gndv vss | fagel_core, the strap model (spice/straps.sp), fagel_load, fagel_steer and the lumped emitter and load coils |
| fagel_mode (RTL) | clk rst_n gain_low en_b en_s mode_ack | two-flop synchroniser, make-before-break sequencer, mode_ack |

Every npn13G2 in the schematic is its own instance line with selft=0, since the kit's self-heating stalls at
zero current and at -40 C while the rise here is under 1 K. The extracted netlist writes every HBT without
selft=0, so every extracted figure has self-heating on, the cold power-ups included (slow_cold and fast_cold).
The coils and bond wires are lumped models with their loss split between series and parallel resistance, so that
Q holds at 1.8 GHz, and with a winding capacitance for their self-resonance.

| Port | Function |
|---|---|
| rfin | RF input, from port 1 through LB and the input bond wire |
| rfout | RF output into 50 ohm |
| vcc | supply, 1.35 to 1.65 V |
| vccd | the mode logic's and switch cell's supply, its own bond wire from the same board supply |
| iref | reference current input, 1.34 mA, from a source on the supply |
| en_b, en_s | switch enables from the mode logic's output buffers, on vccd; en_b high and en_s low in the high-gain mode |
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
iref pin (1 fF to 10 pF in the rows that name cext_iref). The reference is a current source hung from the supply,
whose current falls off as its headroom goes (tanh of the headroom over 50 mV), so at power-up it cannot hold the
pin above the supply. The small-signal benches set the mode with the logic's output buffers (sg13g2_buf_2, at
transistor level) held at their settled levels, gain_low = 0 or 1. benches/board_logic.sp puts the mode logic
itself there instead: its RTL runs in Icarus inside ngspice by d_cosim (build/logic/fagel_mode_cosim.vvp, `make
cosim`), fed with clk, rst_n and gain_low through bond wires and pads with 300 ps edges from 50 ohm drivers.
All simulations run with gmin at 1e-12, which the extracted core with self-heating needs at slow_hot, except the
sparam and model decks, which set 1e-11 (doc/failures.rst).

| Bench | Analysis | Prints |
|---|---|---|
| noise | .op and .noise at 1.8 GHz, noiseless 50 ohm ports, F = 1 + S_added / (4 k 290 K 50 ohm) | nf_db, idd_op_ma, vcc_op_ma |
| sparam | .sp over the band in 5 MHz steps with noise parameters, and from 10 MHz to 20 GHz at 100 points a decade | s21_db, s11_db, nfmin_db, nf_minus_nfmin_db, zopt, zin, mu_min, mu_10meg |
| gainstep | .op and .sp in both modes, .noise in the low-gain mode, mu from 10 MHz to 20 GHz in the low-gain mode | step_db, s21_low_db, s11_low_db, nf_low_db, mu_min, vce_steer_v, vbe_off_v, feed_mismatch_mv |
| twotone | transient at 2.5 ps steps, tones at -40 and -35 dBm, 25 ns coherent window after 75 ns | iip3_dbm, IM3 slopes, gain_db, drift_db |
| powerup | transient on the logic board, supply and IREF ramped in 20 ns from 10 mV and 10 uA with rst_n held low until 40 ns, supply current read from 300 to 345 ns, tone at -35 dBm from 350 ns, window from 500 ns | idd_ma, vce_max_v, iref_compliance_v, gain_db, drift_db, the switch drives |
| modechange | transient on the logic board from the high-gain operating point, -35 dBm tone, one low-gain request at 55.5 ns, just after a clock edge so the synchroniser waits its longest; 250 ns, 10 ps steps | step_db, settle_ns, vce_input_min_v, vb_rise_v, vb_fall_v, vb_droop_v, the logic's edge times |
| replica_loop | .ac with the replica mirror opened between the replica collectors and ref (voltage and current injection), beside the closed circuit, at 1 fF, 5 pF and 10 pF on the pin | loop_gain_db, phase_margin_deg, both operating points |
| logic | Icarus: the self-checking bench tests/logic/fagel_mode_tb.sv, at settle delays of 4 and 7 cycles | failures, checks |
| reset | Icarus: tests/logic/fagel_mode_reset.sv, every input unknown or random before reset | unknown outputs after reset |
| flow | the kit's stock OpenROAD flow on the logic (scripts/flow.py) | setup and hold slack at slow and fast, routing DRC violations, cells, area |

The modechange bench measures the tone gain in windows of whole cycles (model/spectrum.py): the step between the
windows before the request and at the end, and settle_ns, the time from the request at the gain_low pad until the
gain stays within 0.2 dB of its final value. vb_droop_v is the larger of vb's rise and fall about its mean before
the request. The logic bench's reference sequencer and its real-number model of the amplifier's gain in each
switch state (the area ratios of A, B and S) check the order and the gain on every cycle, with random requests
against the clock and resets in mid-sequence; it prints failures and checks, and exits non-zero if it could not
run. The way back from low to high gain at typical on the extracted core (`make modechange-back`,
runs/modechange_back.csv) steps the tone gain from 6.32 to 18.17 dB and settles within 0.2 dB 72.9 ns after the
request, with the input array's collector-emitter voltage at 0.69 V or more.

The replica loop's open copy is built from the schematic sub-blocks, since the extraction flattens the core, and
the closed circuit beside it is the extracted one. The transients use ngspice's KLU solver. The spectrum code
(model/spectrum.py) fits the tones by least squares over a whole number of cycles and refuses a record whose
fundamental moves by more than 0.01 dB between the two halves of the window.

## Crossings

`make crossings` (runs/crossings.csv, run on 2026-12-24 on the core as built) runs the noise, sparam, gainstep and
replica_loop benches, and powerup and modechange where the collector-emitter voltages are least and greatest, on
the extracted core outside the four corners: slow and cold at 1.65 V, fast and hot at 1.35 and 1.65 V, and the
HBTs at one extreme with the resistors and capacitors at the other, at -40, 27 and 85 C. Every row holds at every
crossing.

| Figure | Worst crossing | Value |
|---|---|---|
| NF | slow HBTs, fast passives, 85 C | 1.46 dB |
| S21 | slow HBTs, fast passives, 85 C | 16.5 dB |
| S11, high gain | slow HBTs, fast passives, 85 C | -11.8 dB |
| S11, low gain | fast HBTs, slow passives, -40 C | -12.6 dB |
| mu, high gain | fast HBTs, slow passives, -40 C | 1.14 |
| mu, low gain | fast HBTs, slow passives, 85 C | 1.23 |
| Gain step | fast HBTs, slow passives, 85 C; slow HBTs, fast passives, -40 C | 11.63 dB; 12.20 dB |
| Low-gain NF | slow HBTs, fast passives, 85 C | 6.57 dB |
| Replica loop phase margin | fast HBTs, slow passives, -40 C, 1 fF on the pin | 70.4 deg |
| Largest collector-emitter voltage | fast and hot, 1.65 V | 1.20 V |
| Tone gain after power-up | fast and hot, 1.65 V | 17.8 dB |
| Mode change, step and settling | fast and hot, 1.65 V; slow and cold, 1.65 V | 11.87 to 11.97 dB, at most 72.9 ns |
| Mode change, least collector-emitter voltage of the input array | slow and cold, 1.65 V | 0.77 V |
| Mode change, vb excursion | fast and hot, 1.65 V | 14.3 mV |
| Reverse base-emitter voltage of the off group | fast and hot, 1.65 V | 0.93 V |

The first run of the crossings, on the schematic core before the input was retuned, missed S11 with fast HBTs,
slow passives and -40 C (-9.7 dB); the core as built gives -12.9 dB there in the high-gain mode.

## Planted faults

| Fault | Patch | Configuration | Must fail | Caught in the sign-off runs of Results by |
|---|---|---|---|---|
| Replica base resistor left at one r_b instead of ten, drawn and written | tests/faults/replica_ratio.patch | fagel, rebuilt with `make gds` | spec:s11 | S11 -5.0 dB at slow_hot |
| the same, second entry | tests/faults/replica_ratio.patch | fagel, rebuilt with `make gds` | spec:s21 | S21 10.1 dB at slow_hot |
| the same, seen by the model | tests/faults/replica_ratio.patch | fagel, rebuilt with `make gds`, command `make model-check` | model gain moved | model gain 14.2 dB against 18.2 dB at typical, NF up by 0.24 dB |
| gndc bonded by a 1 nH wire instead of its downbonds | tests/faults/cascode_ground_wire.patch | fagel | spec:mu | mu -0.01 at slow_cold, under 1 at every corner |
| Sequencer disabling the outgoing group on the cycle that it enables the incoming one | tests/faults/break_before_make.patch | fagel | spec:logic_bench | 54,355 failed checks |
| One replica unit's emitter left unconnected in the layout | tests/faults/replica_emitter_open.patch | core, rebuilt with `make gds` | lvs | LVS mismatch |

## Layout

The core (fagel_core) is drawn by layout/core.py, which `make gds` runs into build/gds/fagel_core.gds. It places
the kit's fixed npn13G2 cell (6.7 x 7.11 um) from sg13g2_pr.gds and the kit's cmim, rppd, rhigh, nmos and ptap1
PCells, and draws the wiring as rectangles. The device sizes are constants at the top of the script, one line a
device. At the sized linearity mode the core is 218,746 um2 with 3,947 fF of extracted wiring capacitance
(`signoff run signoff/core.toml -j 2` on the layout of this section, which ended SIGNOFF PASS).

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
| DC block | below the array, right of the replica chains and r_b, in two strips; top plate on b and joined to the base strap by a 20 um TopMetal1 tab under its centre, bottom plate on rfin |
| Cascode bases | each group's base rows on Metal2, its spines up under its own part of the feed; above the array from left to right half of S, half of B, A, half of B, half of S, each part with its base resistor on a TopMetal2 strap and its bypass straight above, so each base net's bypass sits at the centre of its group's spines; gndc pin on the joined bottom plates |
| Steer node | the S collectors' cs spines down to a strap along the shared dummy row, the 20 pF bypass right of the array with its top plate on the strap, the 20 ohm feed below it, the gnds pin on the bypass's bottom-plate bar |
| Replica chains | two tiers of seven rhigh segments below the left of the array, all the same way up, R2 in the even and R1 in the odd columns of each tier, so both chains have their centroid at the bank's centre; R1's links run on Metal3 and R2's on Metal2 |
| Bias | r_b right of the upper tier of the bank, its top straight into the base strap, its bottom and the top of R1's chain on a ref track above the bank; replica bypass and pin bypass on the left |
| Supply bypass | lower left corner with its damping resistor, vcc along the bottom to the steer feed and up the right side to the cascode feeds |

The deck refuses a MIM over 5625 um2, so each capacitor above 5000 um2 is drawn as parallel strips of equal area,
which LVS merges. The switch cell fagel_steer is not drawn: it stays a schematic leaf cell beside fagel_load, and
the core's pins feedb, feeds, vbb and vbs lead to it. The pins of the linearity mode end at the bottom edge of the
core.

| Pin | Metal | Route |
|---|---|---|
| ref | Metal4 | down the left of the replica chains, to fagel_bias_switch |
| chain2 | Metal2 | from the top of R2's chain down the left of the bank, to fagel_bias_switch |
| lin | Metal2 | from the gate resistor right to x = 150 um, then down right of the DC block, from the logic's buffer |

The switched MIM, the NMOS (width, length and fingers), the gate resistor and the drain bias resistor are
constants like the passives. The layout leaves room for the switched MIM from 0.5 to 1.0 pF, the NMOS from 120 to
320 um at 5 um a finger, the fixed MIM from 0.45 to 1.05 pF and the DC block from 12 to 16 pF. Builds with every
one of these at its low end, and with every one at its high end, passed DRC and LVS (`signoff run
signoff/core.toml -j 2 --only drc,lvs` in copies whose schematic was changed to match).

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
base-emitter MIM. The extraction of the layout above (`signoff extract signoff/core.toml fagel_core`) gives the
following capacitances on b, 377 fF in all, besides the MIMs themselves. The larger DC block adds 8 fF to rfin,
which only adds to the block, and 6 fF to vss along the edges of its two strips.

| Net | Capacitance to b |
|---|---|
| e | 176 fF |
| vss | 136 fF |
| c1 | 25 fF |
| rfin | 18 fF |
| rbase1 and rbase2 (replica bases) | 15 fF |
| ref | 3 fF |
| besw (switched MIM's bottom plate) | 3 fF |
| vcc | 1 fF |
| cs, gate, and all others | 1 fF |

The 1 fF to vcc is the vcc bar along the bottom edge, 5 um below the DC block. A build with that bar 21 um lower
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
`signoff run signoff/bias_switch.toml -j 2 --only drc,lvs,pex` on the GDS that `make gds` builds. Their rows
simulate the extracted cell with the core from its schematic.

| Cell | Size | Area | Extracted wiring capacitance | DRC | LVS |
|---|---|---|---|---|---|
| fagel_steer | 22.26 x 19.80 um | 440.7 um2 | 109.7 fF | no violation | 8 devices and 10 ports match |
| fagel_load | 59.46 x 37.63 um | 2,237.5 um2 | 38.6 fF | no violation | 3 devices and 5 ports match |
| fagel_bias_switch | 6.87 x 9.90 um | 68.0 um2 | 8.0 fF | no violation | 2 devices and 5 ports match |

| Row | Figure | typical | slow_hot | slow_cold | fast_cold | Limit |
|---|---|---|---|---|---|---|
| gain_step_steer | gain step at 1.8 GHz | 11.82 dB | 11.55 dB | 11.88 dB | 12.22 dB | 11 to 13 dB |
| s21_load | S21 at 1.8 GHz | 18.91 dB | 17.62 dB | 19.49 dB | 20.03 dB | at least 12 dB |

The steer run took 56 s of CPU (28 s on two workers) and the load run 35 s (19 s), measured with `time`
around the commands above. DRC and LVS of fagel_bias_switch (`--only drc,lvs`) took 17 s of CPU.

signoff/bias_switch.toml holds DRC and LVS only, since its row comes with the linearity mode's operating-point
bench. Until that row is written, a whole run of it fails on its spec check.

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
| `make test` | the layout (`make gds`), the co-simulation build (`make cosim`), pytest, then `signoff run` on every configuration in signoff/ |
| `make gds` | the core layout and the strap estimate, into build/gds/ |
| `make straps` | copies the strap estimate to runs/straps.csv and spice/straps.sp |
| `make png` | the layout picture, doc/layout.png |
| `make cosim` | the mode logic compiled for d_cosim, build/logic/fagel_mode_cosim.vvp |
| `make logic`, `make reset`, `make flow` | the logic bench, the reset test and the OpenROAD flow, as the sign-off runs them |
| `make modechange-back` | the way back from low to high gain at typical on the extracted core, runs/modechange_back.csv |
| `make sweep` | the unit sweep, runs/unit_sweep.csv |
| `make findings` | the recorded runs of the design review on the schematic, runs/findings.csv |
| `make findings-gain-step` | the gain step's cases on the schematic with estimated loads, runs/findings_gain_step.csv |
| `make findings-gain-step-extracted` | the gain step's cases on the drawn core, runs/findings_gain_step_drawn.csv |
| `make budget` | the noise budget at typical and slow_hot, runs/noise_budget.csv |
| `make crossings` | the crossings on the extracted core, runs/crossings.csv |
| `make runs` | every bench run of the last `signoff run` with its CPU time and figures, runs/signoff_runs.csv |
| `make plots` | the S-parameter and unit-sweep plots in doc/ |
| `make model-records` | the model at every corner and its sweeps, runs/model*.csv and the S2P files |
| `make touchstone` | the model's S2P files with noise parameters, build/touchstone/ |
| `make model-check` | the model at typical against runs/model.csv (the model fault's own check) |
| `make compression` | the single-tone compression sweep on the extracted core, runs/compression.csv |
| `make settling` | IIP3 against settling time on the extracted core, runs/iip3_settling.csv |
| `make datasheet` | doc/datasheet.rst and its plots from runs/ (`make datasheet-twotone` first renews the two-tone spectrum) |

The test command is `make test`, which .ci/run calls after setting up the venv. .ci/run took 21 minutes on 8 cores
in a clean clone on 2026-12-24 (146 minutes of CPU), most of it the three transients and the model's 24 runs on
the extracted core.
