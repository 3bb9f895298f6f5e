# Fagel

Fagel is a 1.8 GHz low-noise amplifier IP on IHP SG13G2 for the antenna port of a multimode cellular receiver
(1.75 to 1.85 GHz). It is a single-ended cascode of npn13G2 arrays with inductive emitter degeneration. The
input array is biased at Fukui's optimum current density and sized so that its optimum source resistance is
50 ohm, so one input network, an off-chip LB with the input bond wire, gives both the noise match and the power
match. Every block is hand-written SPICE on the kit's devices, and every figure below comes from ngspice on
transistors.

## Block diagram

```
 board and package (benches/board.sp)       |  die (spice/fagel.sp)
                                            |
 port 1 -- LB 5 nH (Q 30) -- bond 1 nH --+-- rfin -- 10 pF --+-- b -- input array, 210 x npn13G2 -- e -- LE coil 0.45 nH (Q 6) -- gnde -- downbond 0.15 nH -- board
                                         |                   |     (1 pF b-e MIM)      |
                                   pad 100 fF         r_b 3.4 k from bias             c1
                                                                                        |
                                             vb -- 10 ohm -- cascode, 210 x npn13G2     vb bypass 10 pF -- gndc -- own downbond 0.15 nH -- board
                                                                                        |
 port 2 -- bond 1 nH --+-- rfout -- 1.7 pF --+--------------------------------------- c2 -- load coil 3.5 nH (Q 6) || 300 ohm -- vcc -- bond 1 nH -- supply
                       |       |             |                                                                      |
                  pad 100 fF  1 k bleed to gndv                                              20 pF + 10 ohm bypass to vss (bonded with gndv)
 iref pin (bond 1 nH, pad, 0 to 10 pF) -- 47 ohm -- replica, 42 x npn13G2 (emitters on e, 20 pF to e) -- r_b -- b
```

## Design

The unit sweep (`make sweep`, runs/unit_sweep.csv) runs one npn13G2 (Nx = 1) at Vce = 0.6 V and fits its noise
parameters at 1.8 GHz from .noise runs at six source impedances.

| Quantity | Value |
|---|---|
| J_opt (least NFmin) | 0.42 mA/um2, 26 uA a unit, NFmin 0.217 dB |
| Design density | 1.02 mA/um2, 64 uA a unit, NFmin 0.232 dB (0.015 dB above the floor, for linearity) |
| Rs-opt of a unit at the design density | 10.53 kohm (Xs-opt 6.8 kohm) |
| fT and beta of a unit there | 66 GHz, 800 |
| M | 210 (the sweep gives 210.6; 210 units are 50.1 ohm and an exact 5:1 mirror with 42 replica units) |
| Array current | 13.4 mA, reference current 2.7 mA |

LE was set from the simulated input impedance with the cascode, pad, DC block and downbond in place. The real
part saturates near 40 ohm because of the array's Cbc, the pad and the cascode's inductive emitter, so LE is
0.6 nH in all (0.45 nH on chip) and 1 pF of base-emitter MIM capacitance lowers the share of HBT capacitance in
the input. doc/failures.rst has the details, and doc/design_review.rst covers each finding of the design
review.

![unit sweep](doc/unit_sweep.png)

## Blocks

Each block is one subcircuit under spice/, and each is a leaf cell of the sign-off configuration.

| Cell | Ports | Contents |
|---|---|---|
| fagel_input | in b c e vss | 10 pF DC block, 1 pF base-emitter MIM, 210 npn13G2 (Nx = 1) |
| fagel_cascode | e c vb vss | 10 ohm rppd in series with the bases, 210 npn13G2 |
| fagel_bias | iref b e vss | 47 ohm pin isolation, 20 pF replica bypass to e, r_b 3.4 kohm, r_ref as five r_b segments, 42 npn13G2 |
| fagel_cbias | vcc vb gndc vss | 940 ohm feed from vcc, 10 pF bypass to gndc |
| fagel_load | vcc c out gndv vss | 300 ohm de-Q resistor, 1.7 pF output capacitor, 1 kohm bleed to gndv |
| fagel_decap | vcc vss | 20 pF supply bypass with a 10 ohm damping resistor |
| fagel (top) | rfin rfout vcc iref gnde gndc gndv vss | the blocks, the lumped emitter and load coils, estimated wire loads |

Every npn13G2 is its own instance line with selft=0, since the kit's self-heating stalls at zero current and at
-40 C while the rise here is under 1 K (the core current moves by 0.04 % with it on, runs/findings.csv).

| Port | Function |
|---|---|
| rfin | RF input, from port 1 through LB and the input bond wire |
| rfout | RF output into 50 ohm |
| vcc | supply, 1.35 to 1.65 V |
| iref | reference current input, 2.7 mA |
| gnde | emitter return, to the board by an exposed-paddle downbond |
| gndc | cascode-bias ground, by its own downbond |
| gndv | output bleed and pad ground, by its own downbond |
| vss | substrate and supply bypass, bonded with gndv |

## Results

All figures are from `signoff run signoff/fagel.toml` (the schematic, with estimated wire loads) on
2026-12-23. The rows of the specification are in signoff/fagel.limits.toml. No layout is drawn yet, so no
figure is extracted.

| Figure | Typical | Worst corner | Limit |
|---|---|---|---|
| NF at 1.8 GHz | 1.18 dB | 1.83 dB (slow_hot) | at most 2.8 dB |
| S21 at 1.8 GHz | 18.3 dB | 16.8 dB (slow_hot) | at least 12 dB |
| S11, 1.75 to 1.85 GHz | -18.4 dB | -11.6 dB (slow_hot) | at most -10 dB |
| S11 with 0 to 10 pF on the iref pin | | -11.3 dB (slow_hot, 10 pF) | at most -10 dB (own row) |
| IIP3, tones at 1.80 and 1.84 GHz | 1.2 dBm | -0.3 dBm (fast_cold) | at least -12 dBm |
| mu, 10 MHz to 20 GHz | 1.098 | 1.088 (slow_hot) | above 1 |
| Supply current | 16.1 mA | | at most 28 mA, typical |
| Largest collector-emitter voltage, power-up and tone | 1.32 V | 1.37 V (fast_cold) | below 1.5 V |
| Tone gain after power-up | 18.3 dB | 16.8 dB (slow_hot) | at least 12 dB |
| NF, S21, S11 under mismatch (10 samples, typical) | 1.20 dB, 18.1 dB, -17.9 dB (worst samples) | | as above |
| IREF compliance below vcc | 0.53 V | 0.27 V (slow_cold) | design target 0.25 V |

Every row of the specification that has a bench is met. S11 at slow_hot and fast_cold (-11.6 and -12.0 dB) is
short of the plan's -12 dB target at every corner, because the HBTs' input capacitance moves with process and
temperature. The model row (model_nf) is open, because the Python model is not built yet. signoff/pending lists
every open item with its reason.

![S-parameters](doc/sparam.png)

## Tools

The project needs these tools on the machine:

- `signoff`, the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 and the IHP SG13G2 kit under $PDK_ROOT.
- Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest (.ci/run installs them in a venv).

| Command | What it does |
|---|---|
| `make` | runs each bench at typical through `signoff sim` and prints the table |
| `make test` | pytest, then `signoff run` on every configuration in signoff/ |
| `make sweep` | the unit sweep, writes runs/unit_sweep.csv |
| `make findings` | the recorded runs of the design review, writes runs/findings.csv |
| `make runs` | every bench run of the last `signoff run` with its CPU time and figures, writes runs/signoff_runs.csv |
| `make plots` | the PNG plots in doc/ |

The test command is `make test`, which .ci/run calls after setting up the venv.

## Benches

Every bench is a plain ngspice deck around the top cell and the board fixture (benches/board.sp), which holds LB
(Q 30), the 1 nH bond wires (Q 20), the 0.15 nH downbonds (Q 20), 100 fF of pad and ESD capacitance on each pin,
and the iref pin's board capacitance (5 pF, 0 to 10 pF in the own rows).

| Bench | Analysis | Prints |
|---|---|---|
| noise | .op and .noise at 1.8 GHz, noiseless 50 ohm ports, F = 1 + S_added / (4 k 290 K 50 ohm) | nf_db, idd_op_ma |
| sparam | .sp over the band (5 MHz steps) and from 10 MHz to 20 GHz at 100 points a decade | s21_db, s11_db, mu_min, mu_10meg |
| twotone | transient, tones at -40 and -35 dBm, 25 ns coherent window after 150 ns | iip3_dbm, im3 slopes, gain_db, drift_db |
| powerup | transient, supply and IREF ramped in 20 ns from 10 mV and 10 uA, tone at -35 dBm from 250 ns, window from 400 ns | idd_ma, vce_max_v, iref_compliance_v, gain_db, drift_db |

The spectrum code (model/spectrum.py) fits the tones by least squares over a whole number of cycles and refuses a
record whose fundamental drifts by more than 0.01 dB between the two halves of the window.

## Planted faults

| Fault | Patch | Must fail |
|---|---|---|
| Replica base resistor left at one r_b instead of five | tests/faults/replica_ratio.patch | spec:s11, and spec:s21 in a second entry |
| gndc bonded by a 1 nH wire instead of its downbond | tests/faults/cascode_ground_wire.patch | spec:mu |

Shorting the 10 ohm cascode base resistor alone leaves mu at 1.04 or more at every corner, because the gndc
downbond keeps the base grounded, so that slip is not used as the mu fault.

## Layout

Not drawn yet. The drawn core will hold fagel_input, fagel_cascode, fagel_bias, fagel_cbias and fagel_decap.
Once it is drawn, the analog configuration must run the whole circuit and board fixture with the extracted core
at every corner and gate NF, S21, S11, mu and the model's NF error there, while IIP3 stays on the schematic.
