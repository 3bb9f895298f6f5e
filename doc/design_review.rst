Design review
=============

The plan was reviewed before design work began, and a second review of the plan added three cases. The table
keeps each finding with the fix in the design and the test or run that covers it. Figures are from the
schematic with estimated wire loads. "signoff run" is ``signoff run signoff/fagel.toml``, and "findings" is
``make findings`` (runs/findings.csv). A run that has not been made yet is named as such.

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
     - Row mu in the signoff run, 100 points a decade to 20 GHz: 1.088 at worst (slow_hot). Findings sweep the
       gndc return: 0.3 nH keeps mu at 1.105, 0.5 nH gives 0.915 and 1 nH gives 0.58 at fast_cold. Only a
       downbond keeps the cascode stable.
   * - R2
     - The lecture's ground slip cannot be told from the undamped design, and the damped design may survive
       it.
     - blocking
     - The mu fault bonds gndc by a 1 nH wire (tests/faults/cascode_ground_wire.patch). A short of the 10 ohm
       base resistor alone was simulated and kept mu at 1.04 or more, so it is not the fault.
     - The fault entry fails spec:mu (0.45 at slow_cold in the signoff run). The ground slip (bypass on gnde)
       is recorded in findings: mu 1.098 at typical and 1.11 at fast_cold, S11 -21.4 and -11.4 dB, so the
       damped design survives it.
   * - R3
     - LE from 50 ohm / (2 pi fT) is smaller than the downbond, and the shunts at the input bring the input
       resistance well below 50 ohm.
     - blocking
     - LE was set from the simulated input impedance with the cascode, pad, DC block and downbond in place:
       0.6 nH in all, with 1 pF of added base-emitter capacitance.
     - Row s11 at every corner: -18.4 dB at typical, -11.6 dB at slow_hot. Re(Zin) saturates near 40 ohm, so
       the 45 to 60 ohm check that the plan asked of the sizing is not met (doc/failures.rst).
   * - R4
     - The NFmin minimum may lie at 23 to 50 uA, where the array current is too low for IIP3.
     - serious
     - J_opt is 26 uA a unit. The design density is 64 uA, 0.015 dB above the floor, and M = 210 for 50 ohm.
     - runs/unit_sweep.csv (``make sweep``), and row iip3 at every corner (-0.29 dBm at worst). The sweep of
       the added capacitance (0, 0.5 and 1 pF) as a make target is not built yet.
   * - R5
     - The kit's HBT self-heating stalls at zero current and at -40 C.
     - blocking
     - Every npn13G2 sets selft=0, and the supply and IREF ramps start from 10 mV and 10 uA.
     - The signoff run completes powerup at all four corners and noise at both cold corners
       (runs/signoff_runs.csv). Findings at typical: 16.091 mA with self-heating off and 16.081 mA with it on.
       Whether an extracted netlist keeps selft=0 is not run yet, since no layout exists.
   * - R6
     - The matched input's natural gain clips the output at 1.35 V, and IM3 is misread.
     - serious
     - S21 is set near 18 dB at typical by the 300 ohm de-Q resistor and the output network. Tones are -40 and
       -35 dBm.
     - twotone prints the IM3 slope over the two levels: 2.85 to 3.01 at the four corners. The compression
       sweep as a make target is not built yet.
   * - R7
     - A window opened just after the tones start sees the base bias still settling.
     - serious
     - The window opens after 150 ns, more than ten time constants of the 10 pF DC block with the base
       resistance. model/spectrum.py refuses a record whose fundamental moves by more than 0.01 dB between the
       window's halves.
     - pytest refuses a 1 % drift and passes 0.05 %. The signoff run prints drift_db under 0.002 dB. The
       sweep of IIP3 against settling time as a make target is not built yet.
   * - R8
     - Transients of 300 to 800 HBT instances may take minutes a corner.
     - serious
     - 462 instances of Nx = 1. Bench minutes were set from the first timed runs.
     - runs/signoff_runs.csv (``make runs``) from the signoff run: twotone about 2 minutes and powerup about 2.5
       minutes a corner, noise and sparam about 1 s. The whole signoff run takes under 5 minutes on 8 cores.
   * - R9
     - vss on gnd returns the cascode's substrate current through the emitter downbond, and a replica bypass
       on vss shunts the emitter coil.
     - serious
     - vss is bonded with gndv, and the replica bypass returns to e.
     - Findings at typical: S11 -18.4 dB with vss on gndv and -13.6 dB with vss on gnde.
   * - R10
     - The mirror fault hardly moves S21 while the gain is high, but fails S11 at slow_hot.
     - serious
     - The fault has two entries, one on spec:s11 and one on spec:s21.
     - Both entries are caught in the signoff run. Findings at the four corners: S11 -10.1, -5.7, -8.6 and
       -16.7 dB and S21 15.4, 12.0, 15.2 and 18.5 dB against -18.4, -11.6, -15.8 and -12.0 dB and 18.3, 16.8,
       18.9 and 19.6 dB clean. The model run of this fault waits on the model (signoff/pending).
   * - R11
     - The bias feed resistor's noise allocation needs more resistance than the IREF compliance allows.
     - minor
     - r_b is 3.4 kohm, traded against the 47 ohm pin isolation within the compliance. The replica bypass is
       20 pF.
     - powerup prints the compliance: 0.27 V at slow_cold and 0.32 V at slow_hot. The nf rows hold it.
   * - R12
     - Behind the DC blocks mu tends to 1/abs(S22) at low frequency and passes only by rounding.
     - minor
     - A 1 kohm bleed from rfout to gndv.
     - sparam prints mu at 10 MHz: 1.088 to 1.11.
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
     - Findings with the resistor shorted: mu -3.8 at typical with 5 pF, S11 +7.5 dB with 10 pF. As built the
       own rows give mu 1.088 and S11 -11.3 dB at worst.
   * - S2
     - S21, S11 and mu are never held on the extracted core, and the drawn core loses its wire loads.
     - serious
     - The analog configuration must run the whole circuit and board fixture with the extracted core at every
       corner and gate NF, S21, S11, mu and the model's NF error there, with IIP3 on the schematic.
     - Not built yet, since no layout exists (signoff/pending, core_extracted_rows).
   * - S3
     - The VCC bypass sits in the load and would be left out of the drawn core.
     - serious
     - The bypass and its damping resistor are their own cell, fagel_decap, returned to vss, which is bonded
       with gndv. It belongs to the drawn core.
     - Not drawn yet. The schematic carries it in every bench.
