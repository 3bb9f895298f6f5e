Design review
=============

Fagel's plan went through a design review before any design work, and a second review of the plan added three
cases (S1 to S3). The first cut was then reviewed on its own runs (F1 to F6), and the plan for the drawn core had
a review of its own (L1 to L6). Each finding is kept below with the fix in the design and the run that covers
it. In those rows "signoff run" means ``signoff run signoff/fagel.toml`` of 2026-12-23, 12:34 UTC on the core
before the gain step (runs/signoff_runs.csv as committed in 74500c5), which simulates the extracted core inside the
whole circuit and board fixture at the four corners, and the figures are that core's. The gain step's review
(G1 to G4), the review of the gain step as built (H1 to H6) and the linearity mode's review (M1 to M5, K1 to
K3) follow the first table with their own runs. "findings" means ``make findings``
(runs/findings.csv), whose cases each edit one thing in a copy of the project and run the schematic
(``signoff sim --schematic``), without wire loads unless the case adds the drawn loads of L2.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and result
   * - R1
     - The cascode-base bypass returned through a 1 nH gndc bond wire makes the cascode base inductive, and mu falls
       below 1.
     - blocking
     - gndc has its own 0.15 nH exposed-paddle downbond, the bypass is fed at the centre of the cascode array (35 pH
       of loop on chip by the strap estimate), 2.5 ohm of rppd sits in series with the bases, and every coil model
       carries its winding capacitance.
     - Row mu in the signoff run, to 20 GHz at 100 points a decade: 1.13 at worst (slow_cold). The findings sweep the
       gndc return: 0.3, 0.5 and 1 nH give mu 0.94, 0.80 and 0.48 at typical and 0.86, 0.67 and 0.44 at fast_cold, so
       the cascode needs the downbond.
   * - R2
     - The ground slip of "Low noise amplifier lecture notes: multi-mode LNA design, broadband LNA design, bipolar
       LNA design" (section "Practical considerations", cascode bypass ground) cannot be told from the undamped
       design, and the damped design may survive it.
     - blocking
     - The mu fault bonds gndc by a 1 nH wire (tests/faults/cascode_ground_wire.patch).
     - The fault entry fails spec:mu, 0.33 at slow_cold in the signoff run. In the findings the ground slip itself
       (bypass on gnde) keeps mu at 1.18 at typical and 1.17 at fast_cold, so the damped design survives it. Shorting
       the 2.5 ohm base resistor gives mu 1.04 at typical and 0.99 at fast_cold without wire loads, and 0.89 and 0.83
       with the L2 loads.
   * - R3
     - LE from 50 ohm / (2 pi fT) is smaller than the downbond, and the shunts at the input bring the input
       resistance well below 50 ohm.
     - blocking
     - LE was set from the simulated input impedance with the cascode, pads, DC block and downbond in place: 0.45 nH
       in all (0.3 nH on chip), with 0.5 pF of added base-emitter capacitance.
     - sparam prints Re(Zin) at port 1. The findings sweep the on-chip coil at typical without wire loads: 0.15, 0.3
       and 0.45 nH give 37, 46 and 51 ohm and S11 of -15.9, -14.2 and -10.7 dB. On the extracted core Re(Zin) is 30
       to 34 ohm, and row s11 is -10.7 dB at worst (fast_cold).
   * - R4
     - The NFmin minimum may lie at 23 to 50 uA, where the array current is too low for IIP3.
     - serious
     - J_opt is 26 uA a unit. The design density is 64 uA, 0.015 dB above the floor, and M = 210 for 50 ohm.
     - runs/unit_sweep.csv (``make sweep``), and row iip3 at every corner: -2.2 dBm at worst (fast_cold), 10 dB above
       the limit. The findings run the added base-emitter capacitance at 0, 0.5 and 1 pF at typical: NF 0.81, 0.86
       and 0.97 dB, S11 -9.1, -14.2 and -21.4 dB, IIP3 -2.6, -1.8 and -1.0 dBm. The model's reference-current
       sweep (runs/model_current.csv, ``make model-records``) reaches -12 dBm at 2.2 mA of array current at typical,
       and at slow_hot stays above it down to 1.45 mA, by its cubic IIP3, which reads below the transistors.
   * - R5
     - The kit's HBT self-heating stalls at zero current and at -40 C.
     - blocking
     - Every schematic npn13G2 sets selft=0, the supply and IREF ramps start from 10 mV and 10 uA, and every
       simulation runs with gmin at 1e-12.
     - The extraction keeps self-heating on in every HBT, and the signoff run completes powerup at all four corners
       on it, slow_cold and fast_cold included (largest collector-emitter voltage 1.16 and 1.04 V). In the findings
       the supply current at typical is 14.549 mA with self-heating off and 14.542 mA with it on, and with IREF left
       at 10 uA through power-up the largest collector-emitter voltage at fast_cold is 1.11 V.
   * - R6
     - The matched input's natural gain clips the output at 1.35 V, and IM3 is misread.
     - serious
     - S21 is set near 19 dB at typical by the 300 ohm de-Q resistor and the output network. Tones are -40 and -35
       dBm.
     - twotone prints the IM3 slope over the two levels, 2.93 to 3.08 at the four corners in the signoff run. The
       compression sweep (runs/compression.csv, ``make compression``) gives an input P1dB of -14.2 dBm at typical
       and -13.5 dBm at slow_hot, 21 dB above the -35 dBm tone, and the gain at -40 dBm is 0.011 dB under S21.
   * - R7
     - A window opened just after the tones start sees the base bias still settling.
     - serious
     - The two-tone window opens after 75 ns, about 14 time constants of the 5 pF DC block with r_b and the array's
       r_pi. model/spectrum.py refuses a record whose fundamental moves by more than 0.01 dB between the window's
       halves.
     - pytest refuses a 1 % drift and passes 0.05 %. The signoff run prints drift_db of 0.002 dB at most. On the
       schematic at typical, opening the window at 150 ns instead moved IIP3 by under 0.01 dB. On the extracted
       core (runs/iip3_settling.csv, ``make settling``) the 75 ns window is within 0.007 dB of the 150 ns one at
       slow_hot and fast_cold, and IIP3 needs about 35 to 50 ns. A 5 ns window drifts by only 0.0026 dB at slow_hot
       yet reads 3.5 dB off, so the window start, not the drift limit, keeps IIP3 right.
   * - R8
     - Transients of 300 to 800 HBT instances may take minutes a corner.
     - serious
     - The extracted core has 552 HBTs (111 of them dummies) and about 5,150 equations. The transients use the KLU
       solver, and the bench minutes were set from timed runs (twotone 30, powerup 25).
     - runs/signoff_runs.csv gives the CPU time of every run: twotone 426 to 435 s a corner, powerup 685 to 732 s,
       sparam up to 90 s and noise up to 40 s. The whole signoff run took 17.5 minutes on 8 cores.
   * - R9
     - vss on gnd returns the cascode's substrate current through the emitter downbond, and a replica bypass on vss
       shunts the emitter coil.
     - serious
     - vss shares the gndv downbond, and the replica bypass returns to e.
     - Findings at typical: S11 -14.2 dB and Re(Zin) 46 ohm with vss on gndv, -16.1 dB and 40 ohm with vss on gnde.
   * - R10
     - The mirror fault hardly moves S21 while the gain is high, but fails S11 at slow_hot.
     - serious
     - The fault has two entries, one on spec:s11 and one on spec:s21, and it is drawn as well as written (L1).
     - Both entries are caught in the signoff run on the extracted core: S11 -5.1 dB and S21 11.1 dB at slow_hot. On
       the schematic the fault gives S21 of 16.3, 12.5, 15.9 and 19.6 dB at typical, slow_hot, slow_cold and
       fast_cold, so S21 fails only once the drawn loads are in. The third entry runs the model at slow_hot on the
       patched copy (``make model-check``), where the model's gain falls from 17.5 to 11.1 dB and its NF rises by
       0.52 dB. With the gain step in place the check runs at typical, the quickest corner, and the sign-off run
       named in the README gives a gain of 14.2 against 18.2 dB there.
   * - R11
     - The bias feed resistor's noise allocation needs more resistance than the IREF compliance allows.
     - minor
     - With the 10:1 mirror r_b is 4.3 kohm beside 100 ohm of pin isolation. The replica bypass is 20 pF to e.
     - powerup prints the compliance: 0.25 V at slow_cold and 0.28 V at slow_hot in the signoff run. r_b is 14 % of
       the added noise at typical (runs/noise_budget.csv), and the nf rows hold it.
   * - R12
     - Behind the DC blocks mu tends to 1/abs(S22) at low frequency and passes only by rounding.
     - minor
     - A 450 ohm bleed from rfout to gndv.
     - sparam prints mu at 10 MHz: 1.23 to 1.28 in the signoff run.
   * - R13
     - A one-row array's straps add inductance and base resistance that a capacitance-only extraction misses.
     - serious
     - The core is an 11 by 21 array of input and replica units with the cascode above it, fed by spines from straps
       at the centre. The strap resistance and inductance are estimated from the drawn lengths by ``make gds`` and
       sit in the top cell (spice/straps.sp).
     - The strap estimate: emitter 0.28 ohm and 15 pH, base 0.71 ohm and 28 pH, cascode-base loop 0.65 ohm and 35 pH.
       The rebuilt check of the signoff run holds spice/straps.sp to the GDS. The straps are 7.8 % of the added noise
       at typical.
   * - S1
     - The iref pin's bond and board capacitance reach the emitter through the replica bypass and resonate with LE.
     - blocking
     - A 100 ohm rppd between the pin and ref, and a 20 ohm plus 5 pF bypass on the pin side. The board fixture gives
       the pin a 1 nH bond, its pad and 5 pF, and the rows mu_iref_pin, s11_iref_pin and replica_pm hold 1 fF to 10
       pF.
     - Findings with the isolation shorted and 5 pF on the pin: mu -3.0 at typical and S11 -6.3 dB. In the signoff
       run the rows give mu 1.13 and S11 -10.7 dB at worst.
   * - S2
     - S21, S11 and mu are never held on the extracted core, and the drawn core loses its wire loads.
     - serious
     - fagel_core is listed with its layout, so every row of signoff/fagel.toml runs on its extraction inside the
       whole circuit and board fixture at every corner.
     - The signoff run. signoff/core.toml runs DRC, LVS, extraction and the core's NF row on the drawn core alone
       (SIGNOFF PASS on 2026-12-23).
   * - S3
     - The VCC bypass sits in the load and would be left out of the drawn core.
     - serious
     - The bypass and its damping resistor are a cell of their own, fagel_decap, inside fagel_core, returned to vss.
     - Drawn in the lower left corner of the core, and in the LVS of the signoff run of signoff/core.toml.
   * - F1
     - NF 1.15 dB against NFmin 0.92 dB at typical in the first cut, the optimum source capacitive of the power match
       at every corner.
     - serious
     - The gap came from the cascode base resistor, whose noise reaches the input through Cbc of the input array and
       whose inductive emitter pulls Re(Zin) down, and from r_b. The base resistor went from 10 to 2.5 ohm, r_b from
       3.4 to 4.3 kohm with the 10:1 mirror, the added base-emitter capacitance from 1 to 0.5 pF, and LE to 0.45 nH.
       Attempts with the L2 loads (findings, F1 cases): the base resistor at 10, 5 and 0 ohm (NF - NFmin 0.105, 0.091
       and 0.078 dB, but mu 0.83 at fast_cold with none); 252 and 294 units (0.54 dB, worse); no added capacitance
       (0.10 dB, S11 -9.0 dB); a 10 pF DC block (0.13 dB, S11 -16.0 dB at typical but -11.2 dB at fast_cold).
     - Row nf_match (NF - NFmin at most 0.1 dB at typical) in the signoff run: 0.086 dB, with NF 0.94 dB. The S11 of
       -15 dB at typical that went with it is not reached: -13.2 dB, printed by the stretch row s11_match and open in
       signoff/pending.
   * - F2
     - r_b and the cascode base resistor were 15 % and 10 % of the added noise at typical.
     - serious
     - The base resistor is 2.5 ohm, and r_b is as long as the IREF compliance allows. Every contributor above 5 % is
       kept with its reason in the README.
     - ``make budget`` (runs/noise_budget.csv), schematic: array 35 %, LB 22 %, r_b 14 %, drawn straps 8 %, input
       bond 5 % and base resistor 3 % at typical, NF 0.86 dB; at slow_hot the array is 49 % and NF 1.31 dB. The
       design targets of 1.0 and 1.5 dB hold on the extracted core too (0.94 and 1.43 dB).
   * - F3
     - The iref pin's capacitance shunts LE through the replica bypass, and 0 to 10 pF moved S11 by 4.6 dB at
       typical.
     - serious
     - 100 ohm of pin isolation and a damped 20 ohm plus 5 pF pin bypass on the pin side, at no compliance cost.
     - Rows s11_iref_pin and mu_iref_pin in the signoff run: between 1 fF and 10 pF S11 moves by 0.05, 0.06, 0.06 and
       0.09 dB at typical, slow_hot, slow_cold and fast_cold. The findings without the pin bypass move it by 0.5 dB
       at typical.
   * - F4
     - The replica took 2.7 of 16.1 mA, and r_b had been cut to 3.4 kohm for the compliance.
     - serious
     - A 10:1 mirror with 21 replica units and a 1.34 mA reference, chosen on compliance, supply current and current
       spread (README, "Mirror ratio").
     - Supply current 14.5 mA at typical, compliance 0.25 V at slow_cold, and row idd_mismatch: 14.31 to 14.68 mA
       over the ten mismatch samples in the signoff run.
   * - F5
     - The bench's ideal reference current held the iref pin at 0.73 V with the supply at 10 mV.
     - minor
     - Every bench's reference is a source hung from the supply, whose current falls as tanh of its headroom over 50
       mV.
     - powerup at every corner in the signoff run, compliance 0.25 V at worst.
   * - F6
     - S11 -11.8 and -12.0 dB at slow_hot and fast_cold before any drawn wiring, with no room for the drawn loads.
     - serious
     - Three attempts: the DC block's bottom plate put on rfin and the base spines narrowed, which took b's
       capacitance to nets other than e from 226 to 193 fF (179 fF with the 5 pF block); the pin isolation and pin bypass variants (F3); and the 5
       pF DC block with LB at 4.6 nH and the 2.5 ohm base resistor, tuned on the extraction.
     - Not met. The row s11 holds on the extracted core, -10.7 dB at fast_cold and -10.8 dB at slow_hot, but the 3 dB
       of margin is not reached, because the drawn base carries 354 fF and Re(Zin) stays near 32 ohm
       (signoff/pending, s11_margin).
   * - L1
     - The replica-ratio patch edited only the schematic, so on the drawn core it would not move the rows.
     - blocking
     - The patch edits layout/core.py as well, and both entries rebuild the GDS (build = "make gds").
     - Both entries caught in the signoff run (R10).
   * - L2
     - The drawn loads on b, b to c1 and e cost S11 more than the plan allowed.
     - serious
     - The core was settled with 100 fF on b, 25 fF from b to c1, 110 fF on e and 0.1 nH of cascode-base loop, then
       retuned on the extraction. The DC block's bottom plate faces rfin, and b runs on TopMetal2 away from c1.
     - Findings case L2 (estimated loads): S11 -13.2, -13.6, -13.3 and -9.0 dB at typical, slow_hot, slow_cold and
       fast_cold. The extraction gives b 175 fF to e, 126 fF to vss and 26 fF to c1 (README, Layout), and the signoff
       run's s11 row is -10.7 dB at worst.
   * - L3
     - The extraction has no inductance, and the cascode-base loop at 0.35 to 0.45 nH brings mu near 1 at fast_cold.
     - serious
     - The cascode bypass is fed at the centre of the cascode array, and the loop's estimate from the drawn lengths
       sits in series with the gndc downbond in every bench.
     - Strap estimate 35 pH on chip for the loop, under the 0.1 nH asked; row mu 1.13 at worst in the signoff run;
       the rebuilt check holds the estimate to the GDS.
   * - L4
     - Pin isolation and r_b compete for the IREF compliance.
     - serious
     - The pin side of the isolation is bypassed on chip (20 ohm plus 5 pF), so the isolation stays at 100 ohm, and
       r_b keeps its share of the budget with its reason.
     - Compliance 0.25 V at slow_cold in the signoff run, and the F3 rows.
   * - L5
     - LB moves Zopt and the conjugate of Zin alike, so F1 cannot be closed at the input network.
     - serious
     - F1 was closed in the core (base resistor, MIM, LE, r_b), with the L2 loads in place, and the S11 trade is
       recorded.
     - nf_minus_nfmin_db in every sparam run; F1.
   * - L6
     - The extracted netlist writes each HBT without selft=0, so every figure of the drawn core has self-heating on.
     - minor
     - Said in the README. The operating point at slow_hot needed gmin at 1e-12 (doc/failures.rst).
     - powerup at slow_cold and fast_cold on the extracted core in the signoff run: largest collector-emitter voltage
       1.16 and 1.04 V, gain 19.5 and 20.2 dB.

Gain step
---------

The plan's gain step was reviewed before it was built (G1 to G4). Its rows cite three records: "findings"
(``make findings-gain-step``, runs/findings_gain_step.csv), whose cases edit one thing in a copy of the project and
run the schematic with the wire loads expected of the split cascode (the 210-unit drawing's extraction with the
cascode's share scaled by its 18 rows against 10); "extracted findings" (``make findings-gain-step-extracted``,
runs/findings_gain_step_drawn.csv), the same on the drawn core; and the sign-off run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and result
   * - G1
     - S11 on the drawn core had 0.7 dB of margin, and the input resistance is capped near 35 ohm.
     - serious
     - Retuned on the redrawn core with the gain step in place: 0.8 pF base-emitter MIM, 7 pF DC block, LB 3.9 nH,
       emitter coil 0.3 nH. Three attempts at the -13 dB target are recorded: the base-emitter MIM from 0.5 to 2 pF
       with the emitter coil and LB retuned (findings), the cascode bypasses doubled (findings, R1 rows), and LB,
       the emitter coil and the DC block on the drawn core (extracted findings).
     - Not met. As built the extracted findings give S11 -13.8, -11.0, -13.7 and -11.6 dB in the high-gain mode at
       typical, slow_hot, slow_cold and fast_cold, and -15.1, -13.1, -14.9 and -10.8 dB in the low-gain mode. No
       recorded variant lifts the worst of the eight: LB 3.8 and 4.0 nH give -10.4 and -10.8 dB, a 0.35 nH coil
       with LB 4.2 nH -10.8 dB, a 0.25 nH coil with LB 3.6 nH -10.4 dB, and a 5 pF DC block with LB 4.3 nH -10.8 dB.
       The 2 pF MIM with a 0.6 nH coil reaches -11.6 dB on the schematic but takes NF - NFmin to 0.23 dB and the
       low-gain NF to 10.0 dB. Re(Zin) is 30 to 36 ohm, and its reactance spreads by about 25 ohm over the corners
       with the HBTs' diffusion capacitance (temperature 11 ohm, HBT process 9.5 ohm, passives 4 ohm at typical
       on the schematic). signoff/pending, s11_margin.
   * - G2
     - Connecting a discharged switched base onto vb pulls it down and saturates the input array.
     - blocking
     - Each group has its own feed from vcc (980 ohm for A, 376 ohm plus the 16 ohm switch for B and S) and its own
       bypass to gndc (2.86 and 7.14 pF), 2.8 ns each. The switch cell opens an off group's feed at the vcc end and
       pulls its base to gndc; no base is connected to another.
     - modechange at every corner in the sign-off run, rows mode_change_vce_input (at least 0.3 V) and
       mode_change_vb_droop (stretch, at most 30 mV). The feed drops of the on groups differ by under 0.04 mV
       (gainstep's feed_mismatch_mv in the extracted findings).
   * - G3
     - The low-gain mode adds partition noise, so its NF is far above the high-gain mode's.
     - serious
     - The specification's NF row is judged in the high-gain mode; the low-gain NF has its own row, at most 8 dB.
     - Row nf_low_gain: 5.94, 6.87, 5.98 and 5.22 dB at the four corners in the extracted findings.
   * - G4
     - The on groups load c1 differently in the two modes, so Zin moves with the mode.
     - serious
     - The input is tuned for the worse of the two modes, and the low-gain S11 has its own row. The step is set by
       area with group A at 60 units, not 53, because the cascode bases' feedback from the output adds 0.7 to 1.4
       dB to the area ratio (doc/failures.rst).
     - Rows s11_low_gain, gain_step and gain_step_mismatch. The extracted findings give steps of 11.85, 11.57,
       11.93 and 12.31 dB. In the findings, A at 53 units gives 12.62 to 13.36 dB, and 1 nF from each cascode base
       to ground 11.12 to 11.15 dB.
   * - R1
     - With the split cascode's c1 loads, mu fell under 1 near 8 GHz on one gndc downbond.
     - serious
     - gndc has two exposed-paddle downbonds, 0.1 nH together.
     - Findings, gndc on one downbond: mu 0.91 to 0.99; doubling the cascode bypasses makes it worse (0.85 to
       0.96). On the drawn core the sparam bench gives mu of at least 1.23 with two downbonds and the collector
       snubbers (the sign-off run), and the core before the snubbers gave 1.07 to 1.10 over the corners with one
       (extracted findings, least at fast_cold), with the low-gain mode at 1.22 or more either way.

Gain step as built
------------------

The gain step as built had a review of its own (H1 to H6), from its sources and the review's own runs, which the
project does not keep; the rows below give the project's runs that cover each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and result
   * - H1
     - The crossings did not run the gain step, so the step and the mode change were judged at the four corners
       alone.
     - serious
     - scripts/crossings.py runs the gainstep bench at every crossing, and modechange at slow and cold and at fast
       and hot, both at 1.65 V, where the collector-emitter voltages are least and greatest.
     - ``make crossings`` (runs/crossings.csv): every figure given meets its row; four runs stopped at the
       time-out unconverged (crossing_convergence in signoff/pending). The step is 11.64 to 12.15 dB, the
       low-gain S11 at most -12.3 dB and NF at most 6.71 dB, and the mode change at 1.65 V steps by 11.85 to
       11.93 dB and settles in at most 72.9 ns, with the input array's collector-emitter voltage at 0.77 V or
       more and vb within 12.8 mV.
   * - H2
     - A reset in the low-gain mode switches S off and B on in the same edge, so for a few nanoseconds only A
       carries the array current, against the make-before-break of the sequencer.
     - minor
     - Kept: the reset is asynchronous by the plan and must not wait for a clock. A is always on, so c1 keeps its
       path; the interval lasts until B's base has ramped (about 2.8 ns), and the review's run gave vb 27 mV low at
       the fast and hot crossing, within the 30 mV of the vb target. Said in the README (Mode logic).
     - The review's run only; no project bench resets the amplifier in the low-gain mode.
   * - H3
     - With both switched groups off, which a power-up without reset can leave, the sequencer waited for a request
       that never came and stayed with A alone.
     - serious
     - The make condition counts both off as a request (rtl/fagel_mode.sv), so the state is left through both on.
     - Rows logic_bench and logic_checks: 0 failures in 438,533 checks. The reset test drives every input unknown
       or random before reset, and gives 0 unknown outputs after it.
   * - H4
     - The logic bench's gain model still used the plan's 53 units for A.
     - minor
     - The bench's model uses 60, 150 and 150 units, the groups as built.
     - Row logic_bench, as above.
   * - H5
     - The mode-change bench's request fell just before a clock edge, so the synchroniser's longest wait was never
       run, and vb_droop_v mixed vb's overshoot with its droop.
     - minor
     - The request reaches the pad 0.3 ns after a clock edge (55.5 ns), and the bench prints vb_rise_v and vb_fall_v
       beside vb_droop_v, the larger of the two.
     - modechange at every corner in the sign-off run: rows mode_change_settle, mode_change_vce_input and
       mode_change_vb_droop (stretch), 72.7 to 73.4 ns, at least 0.47 V and at most 17.3 mV. en_s rises 29.8 ns
       after the request reaches the pad and en_b falls 69.7 ns after it, four 10 ns cycles apart.
   * - H6
     - The model's records held the high-gain mode alone, though the model bench fits both modes.
     - minor
     - ``make model-records`` writes the low-gain gain, the step, the low-gain NF (model and transistors) and the
       low-gain S11 into runs/model.csv.
     - runs/model.csv: the model's step 11.57 to 12.31 dB over the corners, its low-gain NF within 0.0001 dB of
       the transistors'.

Linearity mode
--------------

The linearity mode was reviewed as a plan (M1 to M5), together with three findings on the design as built (K1 to K3).
"The sign-off run" below is the run of Results in the README, on the extracted core at the four corners.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and result
   * - M1
     - The raised current moves the input impedance by 3 to 9 ohm of resistance and 12 to 27 ohm of capacitive
       reactance, and S11 fell to -6.8 dB at fast_cold on the schematic.
     - blocking
     - A 0.75 pF base-emitter MIM is switched in beside the fixed one by a 160 um LV NMOS to e, inside the drawn
       core, with its gate fed through about 20 kohm and its drain held up to vcc through about 50 kohm while it is
       off. The fixed MIM went from 0.8 to 0.75 pF and LB from 3.9 to 3.85 nH to absorb the off switch in the
       normal mode. The switch's width trades its on-resistance noise against its off capacitance on b
       (doc/failures.rst).
     - Row s11_linearity in the sign-off run: -16.2, -13.9, -15.4 and -11.4 dB at typical, slow_hot, slow_cold and
       fast_cold. Row nf_linearity: 1.27, 2.01, 1.11 and 0.76 dB, 0.25 dB above the normal mode at typical
       (1.02 dB). The switch is 9 % of the added noise in the linearity mode at typical and 1 % in the normal mode
       (runs/noise_budget.csv, ``make budget``).
   * - M2
     - The raised base current drops across r_b and leaves the reference 0.13 V at slow_hot.
     - serious
     - r_b is 3.2 kohm instead of 4.3 kohm, with both replica chains scaled with it, and the pin isolation stays at
       100 ohm, since halving it let the iref pin's network load the emitter again (doc/failures.rst).
     - Row iref_compliance_linearity (linop bench): 0.205 V at slow_hot and 0.202 V at slow_cold, 0.47 V at
       typical. Rows s11_iref_pin, mu_iref_pin and replica_pm hold over 0 to 10 pF on the pin in the normal mode:
       S11 -10.8 dB at worst (slow_hot, 10 pF) and a phase margin of 54 degrees at worst (fast_cold, 1 fF).
   * - M3
     - Applied in the low-gain mode, the linearity mode takes the step past 13 dB at fast_cold.
     - serious
     - The linearity mode is applied in the high-gain mode only (M4), so the locked step is measured between the
       normal modes.
     - Rows gain_step and gain_step_mismatch: 11.56 to 12.29 dB. The step from the linearity mode's high gain to
       the low-gain mode (gainstep's step_lin_db in the sign-off run) is 12.69, 12.51, 12.62 and 12.99 dB at
       typical, slow_hot, slow_cold and fast_cold.
   * - M4
     - Applied in the low-gain mode, the linearity mode takes the low-gain NF past 8 dB at slow_hot.
     - serious
     - rtl/fagel_mode.sv drives lin_on only while the high-gain mode is applied alone. It drops at the first edge
       of a change to the low-gain mode, and a pending request is applied again once the high-gain mode is back.
       The benches' settled buffers follow the same rule.
     - Rows logic_bench and logic_checks: 0 failures in 774,213 checks, with random requests on both inputs and
       resets in mid-sequence, and a check on every cycle that the linearity outputs are active only while the
       high-gain mode is applied alone. The planted fault linearity_in_low_gain (lin_on without the gain state)
       fails the logic bench.
   * - M5
     - The plan expected about +3 dB of IIP3 from 1.75 times the current, short of a +4 dBm target.
     - minor
     - The target is +3 dBm with an own row at +2 dBm, and the two-tone bench in the linearity mode at typical and
       fast_cold set the design.
     - Not met. Row iip3_linearity in the sign-off run: +1.20, +1.33, +1.84 and -0.51 dBm at typical, slow_hot,
       slow_cold and fast_cold, against -1.12, -1.06, -1.37 and -2.44 dBm in the normal mode, so the current gives
       1.9 to 3.2 dB. Three attempts on the drawn core are recorded (runs/findings_linearity.csv,
       ``make findings-linearity``), and the row stays in signoff/pending with its best figure.
   * - K1
     - S11 stays near -11 dB at the worst corners after three recorded attempts, and the input resistance does
       not rise above 30 to 36 ohm.
     - minor
     - No requirement moves. The README's input match section states the bound of a shunt capacitance at b on the
       transformed resistance, near 1 / (2 a omega Cp), about 32 ohm for Cp near 1 pF, as an estimate.
     - The sparam bench's Re(Zin) in the sign-off run. Rows s11 and s11_low_gain: -10.8 dB at worst in the
       high-gain mode (slow_hot) and -10.7 dB in the low-gain mode (fast_cold); s11_margin stays in
       signoff/pending.
   * - K2
     - No project bench ran the asynchronous reset from the low-gain mode, which switches S off and B on in one
       edge.
     - minor
     - ``make reset-low`` runs the mode-change bench with the reset at its pad after the low-gain mode has
       settled (reset_low = 1), at typical and at the fast and hot crossing at 1.65 V.
     - runs/reset_low_gain.csv: the tone gain returns from 5.65 to 17.48 dB at typical and from 5.40 to 17.25 dB at the
       crossing, within 0.2 dB 10.2 and 7.9 ns after rst_n reaches its pad, since the reset needs no clock. vb
       moves by 14.3 and 17.5 mV at most (vb target 30 mV), and the input array keeps at least 0.64 and 0.86 V of
       collector-emitter voltage.
   * - K3
     - With the bond wires, downbonds and LB at their stated Q at every frequency, mu fell to 0.68 near 9 GHz.
     - serious
     - Snubbers from c2 and cs to gndc (doc/failures.rst).
     - Rows mu_constant_q, mu_constant_q_low_gain and mu_constant_q_linearity: at least 1.05.
