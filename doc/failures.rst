Design failures
===============

Each entry is a failure met while designing Fagel, with its cause and the fix that is in the design now.

Emitter downbond missing from every simulation
----------------------------------------------

The first input-impedance runs showed no change when the 0.15 nH emitter downbond was varied. ngspice treats a
node named ``gnd`` as ground, in subcircuits too, so the emitter return net shorted the downbond and LE was the
on-chip coil alone. The net and the top-level port are named ``gnde``.

Input resistance short of 50 ohm
--------------------------------

With LE = 50 ohm / (2 pi fT) the real part of the input impedance was 10 to 30 ohm, and it did not follow LE
upwards: it saturated near 35 to 45 ohm. Three effects add up. Cbc of the 210-unit array is a shunt at the base
that transforms the degenerated input down, the pad and ESD capacitance at rfin does the same, and the
cascode's emitter looks inductive (its base resistance times jw/wT, raised by the output current that Cbc of
the cascode feeds into its base), which through Cbc of the input array gives a negative input conductance.
The fix takes LE to 0.6 nH in all, adds 1 pF of base-emitter MIM capacitance so that less of the input
capacitance belongs to the HBTs, uses a 10 pF DC block, and sets the output network so that the collector
impedance seen by Cbc of the cascode stays low. Re(Zin) is about 38 ohm at typical and S11 is about -17 dB.
The 45 to 60 ohm that the plan expected from the sizing is not reached.

Mirror ratio off by the resistor heads
--------------------------------------

A single rhigh resistor drawn five times as long as r_b gave 24.6 kohm against 5.04 kohm, a ratio of 4.87,
because the contact heads do not scale with length. r_ref is five r_b segments in series, which keeps the
ratio exact at every corner.

Core current spread under mismatch
----------------------------------

The first mismatch run spread the supply current from 15.3 to 17.0 mA over ten samples (sigma 3.5 %), against
the 1.5 % that the replica's 42 units allow. The base-current drops on r_b and r_ref are about 60 mV, and the
mismatch of 1 um wide rhigh segments moves them by several millivolts, which the mirror turns into current.
The segments are 3 um wide at the same resistance, and the sigma is 1.3 %.

Lumped coil inside a listed cell
--------------------------------

The load coil model sat inside fagel_load, and signoff refused the cell because its schematic did not carry the
coil's subcircuit. Coils are lumped models outside the cells, so the load coil is placed in the top cell beside
the emitter coil.

Instability through the iref pin
--------------------------------

With the replica node tied straight to the iref pin, the pin's 1 nH bond and 5 pF of board capacitance load
the emitter through the 20 pF replica bypass. In simulation mu fell to -1.9 at typical and S11 rose to +7 dB
with 10 pF on the pin. A 33 ohm rppd between the pin and the replica node damps the branch, and the board
fixture gives the pin its bond, pad and 0 to 10 pF of capacitance in every bench.

Gain peaking below the band
---------------------------

The first output network (5 nH load coil, 3 pF series capacitor) gave 19 dB at 1.8 GHz but 21 dB near
1.1 GHz, which would favour blockers below the band. The load coil is 3.5 nH and the series capacitor
1.7 pF, with a 300 ohm de-Q resistor, which centres the gain on the band and brings S22 to about -20 dB.

Farad-sized parts in the unit sweep
-----------------------------------

The unit sweep first used a 1 F DC block and 1 F / 1 H bias tees. At 1.8 GHz they moved the fitted Zopt by
about 3 % against ngspice's own noise parameters. They are 1 nF and 1 mH, and the block's reactance is
counted in the source impedance.
