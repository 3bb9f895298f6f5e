# Fagel

Fagel is a 1.8 GHz low-noise amplifier IP on IHP SG13G2 for the antenna port of a multimode cellular receiver
(1.75 to 1.85 GHz). It is a single-ended cascode of npn13G2 arrays with inductive emitter degeneration. The
input array is biased at Fukui's optimum current density and sized so that its optimum source resistance is
50 ohm, so one input network, an off-chip LB with the input bond wire, gives both the noise match and the power
match. Every block is hand-written SPICE on the kit's devices, and every figure below comes from ngspice on
transistors.

```
 board and package (benches/board.sp)    |  die (spice/fagel.sp)
                                         |
 port 1 -- LB 5 nH -- bond 1 nH --+-- rfin -- 10 pF --+-- b -- input array, 210 npn13G2 -- e -- LE coil 0.45 nH -- gnde -- downbond 0.15 nH
                                  |                   |     1 pF b-e MIM              |
                            pad 100 fF       r_b 3.4 k from the bias                  c1
                                                                                      |
                                         vb -- 10 ohm -- cascode, 210 npn13G2         vb bypass 10 pF -- gndc -- own downbond 0.15 nH
                                                                                      |
 port 2 -- bond 1 nH --+-- rfout -- 1.7 pF --+----------------------------------- c2 -- load coil 3.5 nH || 300 ohm -- vcc -- bond 1 nH -- supply
                       |       |                                                                  |
                  pad 100 fF  450 ohm bleed to gndv                            20 pF + 10 ohm bypass to vss
 iref pin (bond 1 nH, pad, 0 to 10 pF) -- 47 ohm -- replica, 42 npn13G2, emitters on e, 20 pF to e -- r_b -- b
```

## Results

All figures are from the schematic with estimated wire loads, in `signoff run signoff/fagel.toml` as run by
`make test` on 2026-12-23 (runs/signoff_runs.csv holds every bench run of it). No layout is drawn yet, so no
figure is extracted. The limits are those of the specification.

| Figure | Typical | Worst corner | Limit |
|---|---|---|---|
| NF at 1.8 GHz | 1.19 dB | 1.83 dB (slow_hot) | at most 2.8 dB |
| S21 at 1.8 GHz | 18.0 dB | 16.6 dB (slow_hot) | at least 12 dB |
| S11, 1.75 to 1.85 GHz | -18.7 dB | -11.8 dB (slow_hot) | at most -10 dB |
| S11 with 0 to 10 pF on the iref pin | -18.2 dB (10 pF) | -11.5 dB (slow_hot, 10 pF) | at most -10 dB |
| IIP3, tones at 1.80 and 1.84 GHz | 0.9 dBm | 0.0 dBm (slow_hot) | at least -12 dBm |
| mu, 10 MHz to 20 GHz | 1.25 | 1.23 (slow_hot) | above 1 |
| Supply current, including the 2.7 mA reference | 16.1 mA | | at most 28 mA, typical |
| Largest collector-emitter voltage, power-up and tone | 0.91 V | 1.00 V (slow_cold) | below 1.5 V |
| Tone gain after power-up | 18.0 dB | 16.6 dB (slow_hot) | at least 12 dB |
| NF, S21 and S11 under mismatch (10 samples at typical, worst) | 1.20 dB, 18.0 dB, -18.2 dB | | as above |
| Supply current under mismatch (10 samples at typical) | 15.8 to 16.4 mA | | |
| IREF compliance below vcc | 0.53 V | 0.27 V (slow_cold) | design target 0.25 V |

Every row of the specification that has a bench is met. The model row (model_nf) is open, because the Python
model is not built yet, and signoff/pending lists every open item with its reason. Against the design targets
the first cut falls short on NF and on S11 at the extreme corners. NF is 1.19 dB at typical and 1.83 dB at
slow_hot (targets 1.0 and 1.4 dB). S11 at slow_hot and fast_cold (-11.8 and -12.0 dB) misses the -12 dB target,
because the HBTs' input capacitance moves with process and temperature.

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
| M | 210 (the sweep gives 210.6, and 210 units are 50.1 ohm and an exact 5:1 mirror with 42 replica units) |
| Array current | 13.4 mA, reference current 2.7 mA |

The design density follows an IIP3 budget estimated before design (about 60 uA a unit). No run yet shows how
much current the IIP3 limit needs, and IIP3 is well above it at 64 uA.

LE was set from the simulated input impedance with the cascode, pad, DC block and downbond in place. The real
part saturates near 40 ohm, because of the array's Cbc, the pad, and the cascode's emitter, which the 10 ohm
base resistor makes inductive. LE is therefore 0.6 nH in all (0.45 nH on chip), and 1 pF of base-emitter MIM
capacitance lowers the share of HBT capacitance in the input. The design failures document ("Input resistance
short of 50 ohm") and the design review ("R3") give the runs.

![unit sweep](doc/unit_sweep.png)

## Blocks

Each block is one subcircuit under spice/, and each is a leaf cell of the sign-off configuration.

| Cell | Ports | Contents |
|---|---|---|
| fagel_input | in b c e vss | 10 pF DC block, 1 pF base-emitter MIM, 210 npn13G2 (Nx = 1) |
| fagel_cascode | e c vb vss | 10 ohm rppd in series with the bases, 210 npn13G2 |
| fagel_bias | iref b e vss | 47 ohm pin isolation, 20 pF replica bypass to e, r_b 3.4 kohm, r_ref as five r_b segments, 42 npn13G2 |
| fagel_cbias | vcc vb gndc vss | 280 ohm feed from vcc, 10 pF bypass to gndc |
| fagel_load | vcc c out gndv vss | 300 ohm de-Q resistor, 1.7 pF output capacitor, 450 ohm bleed to gndv |
| fagel_decap | vcc vss | 20 pF supply bypass with a 10 ohm damping resistor |
| fagel (top) | rfin rfout vcc iref gnde gndc gndv vss | the blocks, the lumped emitter and load coils, estimated wire loads |

Every npn13G2 is its own instance line with selft=0, since the kit's self-heating stalls at zero current and at
-40 C while the rise here is under 1 K. With it on, the vcc current at typical moves by 0.07 %
(runs/findings.csv). The coils and bond wires are lumped models with their loss split between series and
parallel resistance, so that Q holds at 1.8 GHz, and with a winding capacitance for their self-resonance.

| Port | Function |
|---|---|
| rfin | RF input, from port 1 through LB and the input bond wire |
| rfout | RF output into 50 ohm |
| vcc | supply, 1.35 to 1.65 V |
| iref | reference current input, 2.7 mA |
| gnde | emitter return, to the board by an exposed-paddle downbond |
| gndc | cascode-bias ground, by its own downbond |
| gndv | output bleed and pad ground, by its own downbond |
| vss | substrate and supply bypass, sharing the gndv downbond |

## Benches

Every bench is a plain ngspice deck around the top cell and the board fixture (benches/board.sp). The fixture
holds LB (Q 30), the 1 nH bond wires (Q 20), the 0.15 nH downbonds (Q 20), 100 fF of pad and ESD capacitance on
each pin, and 5 pF of board capacitance on the iref pin (0 to 10 pF in the rows mu_iref_pin and s11_iref_pin
of signoff/fagel.toml). All simulations run with gmin at 1e-10, because the operating point of 462 parallel HBTs
stalled in gmin stepping at slow_hot from the default start.

| Bench | Analysis | Prints |
|---|---|---|
| noise | .op and .noise at 1.8 GHz, noiseless 50 ohm ports, F = 1 + S_added / (4 k 290 K 50 ohm) | nf_db, idd_op_ma, vcc_op_ma |
| sparam | .sp over the band in 5 MHz steps and from 10 MHz to 20 GHz at 100 points a decade | s21_db, s11_db, zin_re_ohm, zin_im_ohm, mu_min, mu_10meg |
| twotone | transient at 2.5 ps steps, tones at -40 and -35 dBm, 25 ns coherent window after 150 ns | iip3_dbm, IM3 slopes, gain_db, drift_db |
| powerup | transient, supply and IREF ramped in 20 ns from 10 mV and 10 uA, tone at -35 dBm from 250 ns, window from 400 ns | idd_ma, vce_max_v, iref_compliance_v, gain_db, drift_db |

The spectrum code (model/spectrum.py) fits the tones by least squares over a whole number of cycles, and it
refuses a record whose fundamental moves by more than 0.01 dB between the two halves of the window.

## Planted faults

| Fault | Patch | Must fail |
|---|---|---|
| Replica base resistor left at one r_b instead of five | tests/faults/replica_ratio.patch | spec:s11, and spec:s21 in a second entry |
| gndc bonded by a 1 nH wire instead of its downbond | tests/faults/cascode_ground_wire.patch | spec:mu |

Shorting the 10 ohm cascode base resistor alone leaves mu at 1.09 or more at every corner (runs/findings.csv),
because the gndc downbond keeps the base grounded, so that slip is not used as the mu fault.

## Tools

The project needs these tools on the machine:

- `signoff`, the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 and the IHP SG13G2 kit under $PDK_ROOT.
- Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest (.ci/run installs them in a venv).
- KLayout and a Python with its module ($PYTHON_EXE, or KLAYOUT_PYTHON for make) for the layout.

| Command | What it does |
|---|---|
| `make` | runs each bench at typical through `signoff sim` and prints the table |
| `make test` | pytest, then `signoff run` on every configuration in signoff/ |
| `make sweep` | the unit sweep, writes runs/unit_sweep.csv |
| `make findings` | the recorded runs of the design review, writes runs/findings.csv |
| `make runs` | every bench run of the last `signoff run` with its CPU time and figures, writes runs/signoff_runs.csv |
| `make plots` | the PNG plots in doc/ |
| `make gds` | the core layout, writes build/gds/fagel_core.gds |
| `make straps` | the strap estimate from the layout, writes runs/straps.csv and benches/straps.sp |
| `make png` | the layout picture, writes doc/layout.png |

The test command is `make test`, which .ci/run calls after setting up the venv.

## Layout

The core (fagel_core) is drawn by layout/core.py, which `make gds` runs into build/gds/fagel_core.gds. It places
the kit's fixed npn13G2 cell (6.7 x 7.11 um) from sg13g2_pr.gds and the kit's cmim, rppd, rhigh and ptap1 PCells,
and draws the wiring as rectangles. The passive sizes are constants at the top of the script, one line a device.

| Part | Placement |
|---|---|
| Input array | 11 rows x 21 columns at the cell pitch, 210 input units and 21 replica units, one replica in each column, point-symmetric about the centre unit |
| Cascode array | 10 rows x 21 columns directly above, on the same columns, so that each c1 column runs straight up on Metal5 |
| Dummy units | a ring round both arrays with one row shared between them, every terminal on vss (LVS drops them as shorted devices) |
| Substrate ties | ptap1 strips beside the two dummy columns, the only substrate contacts, on vss |
| Emitter | Metal2 and Metal3 rows, four TopMetal1 spines down to a strap below the array, e pin at its centre |
| Base | Metal2 rows 0.3 um wide below the emitter rows, three TopMetal2 spines down to a strap that the dc block and the base-emitter MIM feed at its centre |
| Cascode base | Metal3 rows, three TopMetal2 spines up to the 5 ohm resistor and the 10 pF bypass centred above the array, gndc pin on the bypass's bottom plate |
| Bias | r_b in the middle of the ten r_ref segments, all the same way up, below the array; replica bypass and pin bypass on the left |
| Replica wiring | ref and rbase on Metal3 rows at the top and bottom of each input row, fed from the left and ending at the row's last replica unit |
| Supply bypass | lower left corner with its damping resistor, vcc taken round the right side to the cascode feed |

The deck refuses a MIM over 5625 um2, so each capacitor above 5000 um2 is drawn as parallel strips of equal area,
which LVS merges. The core is 125,400 um2 (doc/layout.png).

`make straps` reads the strap lengths and widths that the script writes beside the GDS and gives the series
resistance and an inductance estimate of the emitter path, the input base path and the cascode base loop in
runs/straps.csv and as .param lines in benches/straps.sp. Magic extracts no inductance, so these values are the
only record of the straps' inductance.

The extracted netlist (`signoff extract signoff/core.toml fagel_core`) writes every npn13G2 without selft=0, and it
keeps the 111 dummy units, whose terminals are all on vss.

Every femtofarad from b to a net other than e lowers the input resistance, and the b-e part adds to the base-emitter
MIM. The extraction gives the following coupling capacitances on b.

| Net | Capacitance to b |
|---|---|
| e | 175 fF |
| vss | 131 fF |
| c1 | 26 fF |
| rbase | 16 fF |
| rfin | 15 fF |
| ref | 3 fF |
| others | 2 fF |

About half of the vss part comes from the base stacks, the dc block's top plate and the tab, and the rest from
the rows and the units' own base contacts. The rfin part is the dc block's top plate fringing onto its own bottom
plate.
