Design review
=============

Fagel's plan went through a design review before any design work, and a second review of the plan added three
cases (S1 to S3). The first cut was then reviewed on its own runs (F1 to F6), and the plan for the drawn core had
a review of its own (L1 to L6). Each finding is kept below with the fix in the design and the run that covers
it. "signoff run" means ``signoff run signoff/fagel.toml`` as ``make test`` runs it (runs/signoff_runs.csv),
which simulates the extracted core inside the whole circuit and board fixture. "findings" means ``make findings``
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
     - The cascode-base bypass returned through a 1 nH gndc bond wire makes the cascode base inductive, and mu
       falls below 1.
     - blocking
     - gndc has its own 0.15 nH exposed-paddle downbond, 10 ohm of rppd sits in series with the cascode bases,
       the cascode runs at the input array's density, and every coil model carries its winding capacitance.
     - Row mu in the signoff run, at 100 points a decade to 20 GHz, is 1.23 at worst (slow_hot). The findings
       sweep the gndc return at typical and fast_cold. 0.3 nH keeps mu at 1.17, 0.5 nH gives 1.00 and 1 nH
       gives 0.72, so the cascode needs the downbond.
   * - R2
     - The ground slip of "Low noise amplifier lecture notes: multi-mode LNA design, broadband LNA design,
       bipolar LNA design" (section "Practical considerations", cascode bypass ground) cannot be told from the
       undamped design, and the damped design may survive it.
     - blocking
     - The mu fault bonds gndc by a 1 nH wire (tests/faults/cascode_ground_wire.patch). Shorting the 10 ohm base
       resistor alone keeps mu at 1.09 or more at every corner (findings), so it is not the fault.
     - The fault entry fails spec:mu, 0.58 at slow_cold in the signoff run. The ground slip (bypass on gnde) is
       in the findings: mu 1.25 at typical and 1.26 at fast_cold, S11 -22.0 and -11.5 dB, so the damped
       design survives it.
   * - R3
     - LE from 50 ohm / (2 pi fT) is smaller than the downbond, and the shunts at the input bring the input
       resistance well below 50 ohm.
     - blocking
     - LE was set from the simulated input impedance with the cascode, pad, DC block and downbond in place, to
       0.6 nH in all with 1 pF of added base-emitter capacitance.
     - sparam prints Re(Zin) at port 1. The findings sweep the on-chip coil at typical. 0.15, 0.3, 0.45 and
       0.6 nH give 29, 37, 41 and 42 ohm and S11 of -7.9, -12.8, -18.7 and -15.6 dB. The 45 to 60 ohm aimed at
       is not reached, and the design failures document ("Input resistance short of 50 ohm") gives the cause.
       Row s11 is -11.8 dB at worst (slow_hot).
   * - R4
     - The NFmin minimum may lie at 23 to 50 uA, where the array current is too low for IIP3.
     - serious
     - J_opt is 26 uA a unit. The design density is 64 uA, 0.015 dB above the floor, and M = 210 for 50 ohm.
     - runs/unit_sweep.csv (``make sweep``), and row iip3 at every corner (0.0 dBm at worst, slow_hot). The findings
       run the added capacitance at 0, 0.5 and 1 pF with LE and LB as built: NF 0.99, 1.05 and 1.19 dB, S11
       -8.7, -13.7 and -18.7 dB, S21 20.2, 19.1 and 18.0 dB, and IIP3 -0.8, 0.0 and 0.9 dBm. No run yet shows how much
       current the IIP3 limit needs.
   * - R5
     - The kit's HBT self-heating stalls at zero current and at -40 C.
     - blocking
     - Every npn13G2 sets selft=0, and the supply and IREF ramps start from 10 mV and 10 uA.
     - The signoff run completes powerup at all four corners and noise at both cold corners. In the findings
       the vcc current at typical is 13.389 mA with self-heating off and 13.379 mA with it on (0.07 %), and
       with IREF left at 10 uA through power-up the largest collector-emitter voltage at fast_cold is 0.94 V.
       Whether an extracted netlist keeps selft=0 is not run yet, since no layout exists.
   * - R6
     - The matched input's natural gain clips the output at 1.35 V, and IM3 is misread.
     - serious
     - S21 is set near 18 dB at typical by the 300 ohm de-Q resistor and the output network. Tones are -40 and
       -35 dBm.
     - twotone prints the IM3 slope over the two levels, 2.98 to 3.12 at the four corners. The compression sweep
       as a make target is not built yet.
   * - R7
     - A window opened just after the tones start sees the base bias still settling.
     - serious
     - The window opens after 150 ns, about 14 time constants of the 10 pF DC block with r_b and the array's
       r_pi. model/spectrum.py refuses a record whose fundamental moves by more than 0.01 dB between the
       window's halves.
     - pytest refuses a 1 % drift and passes 0.05 %. The signoff run prints drift_db under 0.001 dB.
       The sweep of IIP3 against settling time as a make target is not built yet.
   * - R8
     - Transients of 300 to 800 HBT instances may take minutes a corner.
     - serious
     - 462 instances of Nx = 1. Bench minutes were set from the first timed runs.
     - runs/signoff_runs.csv gives the CPU time of every run. twotone takes 4 to 4.5 minutes a corner at 2.5 ps
       steps, powerup 2.5 to 3 minutes, and noise and sparam about 1 s. .ci/run takes about 9 minutes on 8
       cores.
   * - R9
     - vss on gnd returns the cascode's substrate current through the emitter downbond, and a replica bypass
       on vss shunts the emitter coil.
     - serious
     - vss shares the gndv downbond, and the replica bypass returns to e.
     - Findings at typical: S11 -18.7 dB with vss on gndv and -14.0 dB with vss on gnde.
   * - R10
     - The mirror fault hardly moves S21 while the gain is high, but fails S11 at slow_hot.
     - serious
     - The fault has two entries, one on spec:s11 and one on spec:s21.
     - Both entries are caught in the signoff run. In the findings the fault gives S11 of -10.2, -5.7, -8.6 and
       -16.8 dB and S21 of 15.1, 11.7, 14.9 and 18.2 dB at typical, slow_hot, slow_cold and fast_cold,
       against -18.7, -11.8, -16.1 and -12.0 dB and 18.0, 16.6, 18.6 and 19.3 dB clean. S21 fails at slow_hot
       alone, by 0.3 dB. The model run of this fault waits on the model (signoff/pending).
   * - R11
     - The bias feed resistor's noise allocation needs more resistance than the IREF compliance allows.
     - minor
     - r_b is 3.4 kohm, traded against the 47 ohm pin isolation within the compliance. The replica bypass is
       20 pF.
     - powerup prints the compliance, 0.27 V at slow_cold and 0.32 V at slow_hot. The nf rows hold its noise.
   * - R12
     - Behind the DC blocks mu tends to 1/abs(S22) at low frequency and passes only by rounding.
     - minor
     - A 450 ohm bleed from rfout to gndv.
     - sparam prints mu at 10 MHz, 1.23 to 1.28, and mu stays above 1.2 from 100 MHz up.
   * - R13
     - A one-row array's straps add inductance and base resistance that a capacitance-only extraction misses.
     - serious
     - The core will be a compact two-dimensional common-centroid array fed from its centre.
     - Not run yet, since no layout exists (signoff/pending).
   * - S1
     - The iref pin's bond and board capacitance reach the emitter through the replica bypass and resonate
       with LE.
     - blocking
     - 47 ohm of rppd between the pin and the replica node. The board fixture gives the pin a 1 nH bond, its
       pad and 5 pF, and the rows mu_iref_pin and s11_iref_pin of signoff/fagel.toml hold 0 to 10 pF.
     - Findings with the resistor shorted: mu -3.6 at typical with 5 pF, and S11 +7.4 dB with 10 pF. As built
       the two rows give mu 1.23 and S11 -11.5 dB at worst.
   * - S2
     - S21, S11 and mu are never held on the extracted core, and the drawn core loses its wire loads.
     - serious
     - The analog configuration must run the whole circuit and board fixture with the extracted core at every
       corner and gate NF, S21, S11, mu and the model's NF error there, with IIP3 on the schematic.
     - Not built yet, since no layout exists (signoff/pending, core_extracted_rows).
   * - S3
     - The VCC bypass sits in the load and would be left out of the drawn core.
     - serious
     - The bypass and its damping resistor are a cell of their own, fagel_decap, returned to vss, which shares
       the gndv downbond. It belongs to the drawn core.
     - Not drawn yet. The schematic carries it in every bench.
