Design failures
===============

Emitter downbond missing from every simulation
----------------------------------------------

The first input-impedance runs showed no change when the 0.15 nH emitter downbond was varied. ngspice treats a
node named ``gnd`` as ground, in subcircuits too, so the emitter return net shorted the downbond and LE was the
on-chip coil alone. The net and the top-level port are named ``gnde``.

Input resistance short of 50 ohm
--------------------------------

With LE = 50 ohm / (2 pi fT) the real part of the input impedance was 10 to 30 ohm, and it did not follow LE
upwards. It saturated near 35 to 45 ohm. Cbc of the 210-unit array is a shunt at the base that transforms the
degenerated input down, and the pad and ESD capacitance at rfin does the same. The cascode's emitter also looks
inductive, because the output current that Cbc of the cascode feeds into its base flows through the 10 ohm base
resistor, and through Cbc of the input array that gives a negative input conductance. The fix takes LE to
0.6 nH in all, adds 1 pF of base-emitter MIM capacitance so that less of the input capacitance belongs to the
HBTs, uses a 10 pF DC block, and sets the output network so that the collector impedance seen by Cbc of the
cascode stays low. At typical Re(Zin) at port 1 is 40.9 ohm and S11 is -18.7 dB.

The recorded runs show how much of the shortfall is the cascode base resistor's. With it shorted, Re(Zin) is
49.1 ohm and S11 -27.7 dB at typical. It stays at 10 ohm for stability margin, since with a 0.5 nH gndc return
mu is 1.00 at fast_cold with 10 ohm and 0.87 with 5 ohm. The 45 to 60 ohm that the sizing aimed at is not
reached.

Core current spread under mismatch
----------------------------------

The first mismatch run spread the vcc current from 12.6 to 14.3 mA over ten samples (sigma 4.2 %), against the
1.5 % that the replica's 42 units allow. The base-current drops on r_b and r_ref are about 60 mV, and the
mismatch of 1 um wide rhigh segments moves them by several millivolts, which the mirror turns into current.
The segments are 3 um wide at the same resistance, and the sigma is 1.6 %.

Mirror ratio off by the resistor heads
--------------------------------------

A single rhigh resistor drawn five times as long as r_b gave 24.6 kohm against 5.04 kohm, a ratio of 4.87,
because the contact heads do not scale with length. r_ref is five r_b segments in series, which keeps the
ratio exact at every corner.

Lumped coil inside a listed cell
--------------------------------

The load coil model sat inside fagel_load, and signoff refused the cell because its schematic did not carry the
coil's subcircuit. Coils are lumped models outside the cells, so the load coil is placed in the top cell beside
the emitter coil.

Instability through the iref pin
--------------------------------

With the replica node tied straight to the iref pin, the pin's 1 nH bond and its board capacitance load the
emitter through the 20 pF replica bypass. mu fell to -3.6 at typical with 5 pF on the pin, and S11 rose to
+7.4 dB with 10 pF. A 47 ohm rppd between the pin and the replica node damps the branch, and the board fixture
gives the pin its bond, pad and 0 to 10 pF of capacitance in every bench. r_b went down from 5 to 3.4 kohm to
keep the reference current's compliance above 0.25 V.

Gain peaking below the band
---------------------------

The first output network (5 nH load coil, 3 pF series capacitor) gave 19 dB at 1.8 GHz but 21 dB near
1.1 GHz, which would favour blockers below the band. The load coil is 3.5 nH and the series capacitor 1.7 pF,
with a 300 ohm de-Q resistor. The gain now peaks at 1.5 GHz, 0.7 dB above its value at 1.8 GHz, and S22 is
about -20 dB in band.

mu near 1.1 up to 1 GHz
-----------------------

With a 1 kohm output bleed, mu sat at 1.098 from 10 MHz to about 1 GHz, where it equals 1/abs(S22) behind the
DC blocks. The bleed is 450 ohm, which costs 0.3 dB of S21 and keeps mu at 1.23 or more at every corner.

Cascode overshoot at power-up
-----------------------------

With a 940 ohm feed into the 10 pF cascode-base bypass, the cascode base lagged the 20 ns supply ramp while its
collector followed vcc. Its collector-emitter voltage peaked at 1.37 V at fast_cold at the end of the ramp,
against about 0.8 V once settled. The feed is 280 ohm, and the peak is 0.97 V there.

Operating point stalled at slow_hot
-----------------------------------

After the bleed change, the sparam bench at slow_hot stopped in ngspice's dynamic gmin stepping and ran into
its time-out, with a singular matrix reported at the base nodes of two input units. Every simulation now runs
with gmin = 1e-10 (100 pS across each junction), and the operating point converges directly at every corner.

IM3 slope off 3 at the low tone level
-------------------------------------

With 5 ps steps the two-tone bench gave IM3 slopes from 2.6 to 3.5 and different intercepts at the two levels,
and tightening reltol to 1e-5 or 1e-7 moved them without bringing them together. The IM3 at -40 dBm a tone
lies about 80 dB below the tones, and the error of interpolating ngspice's uneven time points onto the
window's grid reached it. At 2.5 ps the slopes are 3.00 and 3.01 at typical and the two levels agree within
0.03 dB, while IIP3 moved from 1.33 to 0.88 dBm. The bench costs about 7 minutes a corner.

Farad-sized parts in the unit sweep
-----------------------------------

The unit sweep first used a 1 F DC block and 1 F / 1 H bias tees. At 1.8 GHz they moved the fitted Zopt by
about 3 % against ngspice's own noise parameters. They are 1 nF and 1 mH, and the block's reactance is
counted in the source impedance.

Input resistance with the drawn loads
-------------------------------------

With the loads that drawing was expected to add (100 fF on b, 25 fF from b to c1, 110 fF on e, and 0.1 nH of
cascode-base loop on chip), S11 at slow_hot fell to -9.9 dB and Re(Zin) to about 33 ohm. The array's input is
capacitive, so every shunt capacitance on b or rfin transforms the degenerated input resistance down, and a
longer LE hardly helps. A larger array (252 to 294 units) lowered Re(Zin) further and raised NF. The MIM was
halved to 0.5 pF, the cascode base resistor halved to 5 ohm, and LB moved to 4.6 nH, which left S11 at -11.4 dB
at worst with those loads (runs/findings.csv, cases L2 and F1).

Cascode base without its resistor
---------------------------------

Shorting the cascode base resistor raised Re(Zin) by about 5 ohm, but with 0.1 nH of on-chip loop in series
with the gndc downbond mu fell to 0.77 to 0.90. A resistor stays in series with the bases.

Undamped pin bypass
-------------------

A 10 pF bypass from the iref pin straight to vss held S11 within 0.3 dB over 0 to 10 pF on the pin, but it
resonates with the pin's bond wire and took mu from 1.20 to 1.10 at typical. A 20 ohm resistor in series with a
5 pF bypass keeps the S11 change at 0.13 dB, and mu at 1.13 with the drawn loads.

Supply current read before the core had settled
-----------------------------------------------

With the 10 to 1 mirror the reference current is 1.34 mA and r_b is 4.3 kohm, and at slow_cold the array only
turned on after about 170 ns, as r_b charges the DC block. The powerup bench read 11.3 mA in its 200 to 245 ns
window against 14.5 mA settled. The bench now reads the supply current from 300 to 345 ns and opens the tone
window at 500 ns.

Operating point stalled on the extracted core at slow_hot
---------------------------------------------------------

The extracted netlist runs every HBT with self-heating on. At slow_hot ngspice's gmin stepping stopped with a
singular matrix at the pin bypass node and the sparam runs ran into their time-out. The same netlist with
selft=0 converged in 8 s. Every simulation now runs with gmin = 1e-12, which converges at every corner.

Input match on the extracted core
---------------------------------

The first extractions of the drawn core put about 400 fF on the input base against the 100 fF that the schematic
had carried: 175 fF to e and 226 fF to other nets. Before the retune, with the 10 pF DC block and the 5 ohm
cascode base resistor, S11 at slow_hot was -8.4 dB on the extracted core. The base spines were narrowed, which
took the part to other nets to 193 fF. The DC block went to 5 pF, which halves its bottom plate, with LB taking
up the extra reactance, and the cascode base resistor to 2.5 ohm, which raises Re(Zin), while mu stays at 1.13 or
more. The base now carries 354 fF, 179 fF of it to nets other than e. S11 is -10.7 dB at worst on the extracted
core, which meets the limit but not the 3 dB margin that the plan asked for on the schematic (signoff/pending).

Probe lost in the extraction
----------------------------

The replica loop and power-up benches probed the replica node as ``xcore.xbias.ref``. The extraction flattens
fagel_core, so the node became ``xbias_ref`` and the replica loop's closed-loop measure failed on every corner.
ref is now a port of fagel_bias, so the node is ``ref`` in fagel_core in both the schematic and the extraction.

Two fault builds sharing one file
---------------------------------

The two replica-ratio fault entries each rebuild the GDS with ``make gds``, and they ran at the same time. The
kit's via PCell writes its code to a fixed file name in the temporary folder, and one build read the other's
half-written file. ``make gds`` gives KLayout a TMPDIR inside the build folder of its own copy.

Transients over their time-out on the extracted core
----------------------------------------------------

With the extracted core the two-tone and power-up benches ran past their 25 and 15 minute time-outs in a whole
sign-off run. The extraction has about 5,150 equations and 552 HBTs with self-heating on, and a time point cost
about 17 ms. In a 60 ns power-up at typical, self-heating off would save 30 % and dropping the 111 dummy units
11 %, but the extraction keeps self-heating and the plan keeps the dummies. The KLU solver saves 20 % and is set
in the two transient benches (.noise refuses it). The two-tone window opens after 75 ns instead of 150 ns, since
the DC block is now 5 pF, and IIP3 moved by under 0.01 dB at typical on the schematic. The two-tone bench has
30 minutes and the power-up bench 25.

Model S11 off with the pads outside the die
-------------------------------------------

The first model held the whole board fixture as analytic networks, pads and downbonds included, and fitted the
die between the bond-wire ends. Its worst S11 in the band read -13.99 dB at typical against -13.19 dB from the
transistors. The pads, the downbonds and the supply and reference pins return through the die's ground nets,
which the output current shares, so they are not two-ports in cascade with the die. Only LB, the input bond wire
and the output bond wire are analytic now, and the die block keeps the rest. The model's S11 then equals the
sparam bench's to 0.01 dB.

Model noise read from the wrong plot
------------------------------------

The wide model run (71 noise frequencies) failed with no vector inoise_spectrum. With more than one frequency,
.noise adds an integrated-noise plot after the spectrum and makes it the current one, and the block deck wrote
from the current plot. Each noise run now starts with no plots, and the deck selects the spectrum (noise1) before
writing.

Model IIP3 with the second-order products
-----------------------------------------

The model's IIP3 from the input stage's cubic term is -5.1 dBm at typical, against -1.7 dBm from the two-tone
bench on the transistors. The second-order products at the tone difference and at twice the tone frequency feed
back to the base-emitter voltage and partly cancel the cubic term. They were added from a test current in
parallel with the array's collector current (between c2 and the array's emitter, since c1 is inside the drawn
core), with the die as a three-port and the board's terminations. That gave +1.9 dBm on the lower side and
-2.7 dBm on the upper side (the transistors give -1.5 and -1.7 dBm). The a3 term (69 A/V^3) and the fed-back
term (about 80 A/V^3) nearly cancel, so the result follows the small imaginary part of the feedback at 40 MHz,
and the base current of the second-order product, which flows through the base network (about 700 ohm at
40 MHz), is missing because the array's base cannot be driven from outside the drawn core. The model keeps the
cubic term alone, which reads 3.4 dB below the transistors at typical, so its IIP3 is a lower bound.

Gain step a decibel over the area ratio
---------------------------------------

With group A at 53 units (20 log10(210 / 53) = 11.96 dB) the schematic gave a step of 12.7 to 13.4 dB over the
corners, at the edge of the 13 dB limit, and 7.8 dB at 200 MHz. In the high-gain mode the cascode bases carried
0.19 V of RF against 6.7 V at c2, because the cascodes' Cbc feeds the output swing into base nodes whose bypass
and downbond are about 7 ohm at 1.8 GHz, and vcc carried about 1 V. That feedback lifts the high-gain mode more
than the low-gain mode, whose collector swing is a quarter as large. With 1 nF from each cascode base to ground
the step fell to 12.3 dB, and with vcc held as well to 12.1 dB (runs/findings_gain_step.csv holds the first). An
ideal steer node moved it by under 0.1 dB at 1.8 GHz. Group A is 60 units and B and S 150 each, which centres
the step: 11.57 to 12.30 dB on the extracted core, where 53 units give 12.8 to 13.6 dB on the schematic with the
estimated loads.

mu under 1 near 8 GHz with the split cascode
--------------------------------------------

With the wire loads expected of the taller cascode array, mu fell to 0.92 at fast_cold and 0.97 at typical,
near 8 GHz. c1's capacitance to vss, about 0.5 pF in the estimate, meets the cascode's emitter impedance, which
the base return's inductance makes negative in its real part at high frequency. Doubling the cascode bypasses
made it worse (0.88), as the design review's R1 expected, and the base resistors only helped at a cost in NF
(6 ohm in all gave 1.00). gndc now has two exposed-paddle downbonds, 0.1 nH together, which gives mu of at least
1.15 on the extracted core in both modes at no cost in NF. The drawn c1 has 300 fF to vss, not 0.5 pF.

Noise spectrum missing after a reset
------------------------------------

The first gainstep deck ran the high-gain mode, then `alterparam` and `reset`, then .noise, and `setplot noise1`
failed because the plot names had moved on. The deck runs the low-gain mode first, so that its noise spectrum is
the first noise plot.

Mode logic stuck at zero in ngspice
-----------------------------------

Compiled without a timescale, the RTL ran in Icarus at 1 s a unit, so d_cosim never advanced it and every output
stayed at zero. The co-simulation wrapper (tests/logic/fagel_mode_cosim.sv) sets 1 ps. d_cosim also runs no RTL at
the operating point and holds every output at zero there, while the high-gain operating point needs en_b high.
The wrapper passes en_b inverted and its bridge inverts it back, so the held zero reads as the reset level. The
modechange bench prints en_b and en_s before the request (1.498 V and 2.7 mV at typical on the schematic).

Mode-change record refused at 20 ps
-----------------------------------

With 20 ps time steps the mode-change figures moved by under 0.011 dB against 10 ps, for a third less CPU, but the
spectrum code refused the record: the source's fit residual was 1.9e-3 against its 1e-3 limit, from the linear
interpolation between points, and the halves of the window drifted by 0.013 dB. The bench keeps 10 ps steps, and
the record checks are unchanged.

Operating point stalled at slow_hot with the gain step in place
---------------------------------------------------------------

With the split cascode on the extracted core, a clean-clone CI run timed out at slow_hot. The model deck's first
operating point fell through gmin and source stepping to ngspice's transient operating point and ran past its
time-out, and the sparam bench did the same on the copies with the replica fault (the array at 4 mA) and with
the cascode ground fault, so neither fault was caught. In every such log the plain Newton iteration fails first,
and gmin stepping then starts from the state where it stopped. gmin = 1e-11 or 1e-10 rescued some decks and
stalled others; at fast_cold with 1e-11 one clean sparam operating point took 64 s. With
ngspice's noopiter option the operating point starts with gmin stepping at once: the stalled decks (the model at
slow_hot at 1.34 and 0.25 mA of reference, and the sparam bench under either fault) converge in 6 to 8 s with
gmin = 1e-12, and the clean sparam operating point at fast_cold in 3 s. Both configurations set noopiter with
gmin = 1e-12. The next sign-off run then stalled in the model deck at slow_hot, at the first point of the DC
sweep that fits the array's polynomial: at its tolerances (reltol 1e-7, vntol 1e-10) dynamic gmin stepping failed
and true gmin stepping crept past the bench's 10 minutes. The deck turns the plain iteration back on for that
sweep alone (ngspice's optran command), and the sweep converges in 38 s.

Reference headroom in the linearity mode
----------------------------------------

With R2 off, the array's base current rises by 1.75 and drops across r_b, and on the schematic the reference
kept 0.13 V at slow_hot (linop bench), where the bench's source loses 1 % of its current. Halving the pin
isolation to 50 ohm gave the headroom back (0.20 V), but it let the iref pin's network load the emitter through
the replica bypass again (design review F3): S11 fell by 0.9 dB at typical and 0.4 dB at slow_hot in runs on the
gain step's extraction with the new devices added to its netlist by hand (scratch runs, not kept). The isolation
stays at 100 ohm, and r_b is 3.2 kohm instead of 4.3 kohm, with the replica chains scaled with it. That leaves
0.20 V at slow_hot and slow_cold for 0.03 dB of NF, and S11 does not move.

Switched capacitance loading the input in the normal mode
---------------------------------------------------------

The switch of the base-emitter capacitance is an NMOS in the substrate, so when it is off its drain junction hangs
on b through the 0.75 pF MIM as capacitance to vss, which is the shunt that bounds the input resistance (design
review K1). With a 240 um switch the normal mode's S11 fell by about 1.3 dB at typical and 0.8 dB at slow_hot in the
scratch runs above, and a smaller fixed MIM did not give it back. The switch is 160 um, the width that keeps the
linearity mode within 0.3 dB of the normal mode's NF at typical, and its drain is pulled up to vcc
through about 50 kohm while it is off, which shrinks the junction capacitance (0.3 dB of S11 at slow_hot in the scratch
runs).

On-resistance noise of the switch
---------------------------------

The first switch, 40 um wide, cost 0.54 dB of NF in the linearity mode at typical on the schematic, where an ideal
switch cost 0.18 dB: the on-resistance in series with the MIM is a noisy shunt of about Q^2 Ron on the base. At
160 um the switch is 9 % of the added noise at typical in the linearity mode (runs/noise_budget.csv).

Linearity mode's IIP3 short of its row
--------------------------------------

The raised current lifts IIP3 by 1.9 to 3.3 dB over the corners, not the 3 dB at every corner that the plan
expected, and the linearity mode stays under the +2 dBm of its own row: +1.16 dBm at typical and -0.54 dBm at
fast_cold. Its IM3 slope is 3.3 to 3.5 at typical and the slow corners, so the cubic term is already partly
cancelled there and the higher tone level reads the lower IIP3. ``make findings-linearity``
(runs/findings_linearity.csv) records three attempts on the drawn core:

.. list-table::
   :header-rows: 1

   * - Case
     - IIP3, typical
     - IIP3, fast_cold
     - Cost
   * - As built
     - +1.16 dBm
     - -0.54 dBm
     -
   * - 14 pF DC block, LB 3.4 nH
     - +2.01 dBm
     - +0.99 dBm
     - worst S11 of the normal mode -10.09 dB at slow_hot, against -10.58 dB
   * - 20 pF DC block, LB 3.25 nH
     - +2.45 dBm
     - +1.64 dBm
     - S11 of the normal mode -9.58 dB at slow_hot, past the limit
   * - Switched MIM 1.5 pF
     - +1.82 dBm
     - -0.23 dBm
     - NF in the linearity mode 2.73 dB at slow_hot
   * - Mirror ratio 19.1 (the reference raised by 9 %)
     - +1.40 dBm
     - -0.25 dBm
     - about 2 mA more supply current, estimated from the ratio

The DC block sets the base's impedance at the 40 MHz tone spacing, where the second-order products feed back into
the third-order ones, and it moves IIP3 most. Its larger plates add capacitance on b, which the weakest row of the
specification (S11) cannot spare. The row stays in signoff/pending with the as-built figures.

Model's polynomial sweep in the linearity mode
----------------------------------------------

At reltol 1e-7 the first point of the model's DC sweep in the linearity mode failed every operating-point method
and ran into ngspice's transient operating point until the bench's time-out. At 1e-6 it converges, and the fitted
a3 of the high-gain mode moved by 0.003 %.

Sign-off over its time budget
-----------------------------

With the linearity mode's rows the clean-clone CI took 41 minutes on 8 cores, and the whole circuit's sign-off
alone 40 minutes, against 25. Most of it was the transients: eight two-tone runs at 2.5 ps steps of about 16
minutes of CPU each, and powerup and modechange at 10 ps. The steps were that small only because ngspice's
linearize puts a record on the spectrum code's grid by straight lines, whose error lands in the IM3 bins 80 dB
below the tones. The benches now write the simulator's own time points, and the spectrum code puts them on its
grid through a cubic spline. twotone runs at 10 ps, where the high level's IIP3 agrees with 5 and 20 ps runs
within 0.03 dB at typical and 0.07 dB at fast_cold in the linearity mode, and powerup and modechange run at 20 ps,
where the tone gain, the step and the settling moved by under 0.03 dB and 0.02 ns at typical and slow_cold. The
drawn blocks' configurations, which run mostly one-core tools, now run beside the whole circuit's.

The straight-line interpolation had also biased the low level. At 2.5 ps it gave the low level's IIP3 0.4 dB
above the high level's at typical and an IM3 slope of 3.21, where the spline gives 0.2 dB and 3.09, so the
normal mode's IIP3 at typical reads -1.14 dBm instead of -1.05 dBm (the row takes the lower of the two levels).

Model check against a record of the earlier circuit
---------------------------------------------------

The model fault's own check (``make model-check``) failed on the clean copy in CI, so the fault could not be
judged: runs/model.csv still held the records of the core before the linearity mode, with no linearity-mode
columns. The record was written again by ``make model-records`` on the core as built.

Model records in three modes
----------------------------

With the linearity mode added, ``make model-records`` first wrote no figures at all: it read the model bench's
figures from signoff's one-line summary, which is cut short once three modes print. It now reads them from the
bench's own log in the run folder. The slow_hot runs then passed the model bench's 10 minutes. Separate runs of
the model deck outside the records stalled in the linearity mode's DC sweep at slow_hot, where gmin and source
stepping fail at the nominal reference (a sweep started at 0.15 mA of reference finished in 100 s), so the
linearity mode, not the load of four workers, is the likely cause. The records lack slow_hot and two points of
the current sweep there. They stay listed in signoff/pending, and the script is back at two workers.

mu under 1 near 8 to 10 GHz with the package at its stated Q
------------------------------------------------------------

Every bench built the bond wires, downbonds and LB with fagel_coil, whose parallel resistor holds Q at 1.8 GHz
alone and lowers it above the band, to about 9 at 8 GHz and under 4 at 20 GHz for Q 20. With each package coil
held at its stated Q at every frequency (the board fixture's constant_q), the sparam deck on the core before the
snubbers gave mu under 1 in every mode at every corner, least at 8 to 10 GHz: 0.85 to 0.94 in the high-gain mode,
0.78 to 0.87 in the linearity mode and 0.68 to 0.98 in the low-gain mode (gain_low = 1), 0.68 at slow_cold. There
the inductance of the cascode groups' base return turns their emitter impedance negative, and the package's
parallel resistors had been what held mu above 1 (1.14 to 1.26). With the gndc downbonds at zero inductance mu
was 1.05 at typical, so the return is the cause.

What-if runs on copies of that deck, with elements added to the extracted netlist, showed what does not serve, at
typical unless named. A third of the cascode units, at three times the density, gave 0.64. A fifth of the cascode
bypasses gave 1.04 for 2 dB of S21 and 1.5 dB of S11. Twice the cascode base resistors gave 0.95, and three times,
beside a snubber from c2 to vcc, 1.05 in the high-gain mode but 1.4 dB more NF in the low-gain mode, where those
resistors' noise is partition noise. A 5 ohm and 8 pF series RC from c1 gave 1.05 for 0.35 dB of NF. Snubbers from
c2 to vcc gave 0.94 to 0.96, and to vcc or vss 0.87 to 0.88 in the linearity mode at fast_cold, since their
current still returns through the supply bond or a downbond. Snubbers from c2 and cs to gndc lift every mode,
because the collectors' current above the band then closes on the bases' own return. With the collector snubbers
drawn (20 ohm and 0.5 pF from c2, 10 ohm and 1 pF from cs) the sign-off's rows give mu of at least 1.05, least at
20 GHz, for 0.6 dB of S21. A 0.5 pF snubber on cs let the steer node's own loop ring near 7 GHz (1.01 in the
linearity mode at fast_cold). LB went from 3.85 to 3.9 nH, which gives the low-gain mode's S11 at fast_cold back
the margin that the snubbers took.

A package whose loss grows more slowly than its reactance above the band is damped less still. With a constant
series resistance set for the stated Q at 1.8 GHz, the same what-if runs give mu of 0.91 (linearity mode,
fast_cold, 6.8 GHz) to 1.01 with the snubbers, against -1.1 to 0.70 without them; no row holds that package.

Constant-Q coils in ngspice
---------------------------

A series resistance of 2 pi f L / Q written with ngspice's hertz makes ngspice solve the operating point again at
every frequency point, about a second each on the extracted core, so one sweep to 20 GHz would take minutes. The
fixture's constant_q coil is a ladder of R-L sections instead, whose resistances grow as omega^alpha. The first
ladder had no DC resistance, and the extracted core's operating point at slow_hot then met a singular matrix at
the pin bypass, fell through to true gmin stepping and ran past the bench's time-out. Each ladder now keeps its
wire's DC resistance (fagel_coil's series part) in series, bypassed above 10 kHz, and converges as fast as the
usual coils.

Operating points with the snubbers turned round
-----------------------------------------------

With each snubber's resistor on its collector, the rppd sits at the collector's DC potential with the node
between resistor and capacitor held only through it, and the extracted core's operating point takes longer at
slow_hot than without snubbers (two operating points in 43 s against 9 s; the sparam runs 123 to 140 s of CPU
against 41 s), within the bench's 5 minutes. Turned round, with each capacitor on its collector and each resistor
on gndc, two operating points took 9 s again, but a whole sign-off run then met two runs that never converged:
the model bench at fast_cold stalled in its polynomial's DC sweep, in ``make model-records`` as well, and gainstep
at slow_hot with constant_q = 1 stalled in the operating point before its noise run. Both are the same series RC;
the extracted core's operating point, with self-heating on, turns on small changes. The resistors stay on the
collectors, the orientation whose sign-off run converged in every run.

Crossings whose operating point did not converge
------------------------------------------------

``make crossings`` on the blocks with the snubbers' resistors on the collectors gave every figure of 127 of its
131 runs, but four stopped at the 5-minute time-out in dynamic gmin stepping: gainstep at fast and hot at 1.35 V,
gainstep with constant_q = 1 at fast and hot at 1.65 V and with slow HBTs and fast passives at 85 C, and sparam
with constant_q = 1 with fast HBTs and slow passives at 85 C. Each stopped in a later analysis of its deck,
after an operating point of the same deck had converged (ngspice recomputes it for every .noise and .sp). Run
again alone, with two workers, the same three stopped at the time-out again and the fourth gave every figure in
319 s, so that one ran out of time beside the other jobs. No fix is built, and the three runs' rows stay unjudged at those crossings
(crossing_convergence in signoff/pending).

Model records left behind a design change
-----------------------------------------

The .ci/run of the commit that put the snubbers back on the collectors failed after 21 minutes; only the end of
its output was kept, past the whole circuit's verdict. The model fault's clean check runs the model at typical
against runs/model.csv and allows 0.5 dB of gain, and that commit's runs/model.csv still held the core before the
snubbers, 18.12 dB against the 17.54 dB that the model gives on the blocks as built, so the check fails there.
``make model-records`` rerun on the blocks as built brought the record to the design, and the next clean-clone
.ci/run's clean check moved by 0.000 dB. Every change to the blocks is followed by ``make model-records`` before
the commit.

Metal1 rail too close to the cascode base pads
----------------------------------------------

In the two mixed cascode rows, the Metal1 vss rail under the dummies runs the length of the row. It was 0.4 um
wide and 0.2 um below the base pad of each of the 24 cascode units in those rows, over the pad's 2.45 um. M1.e
asks for 0.22 um beside a line wider than 0.3 um over a run of more than 1 um. The kit's deck, as the sign-off
runs it, gives no marker there. It checks M1.e, and Mn.e and the .f rules alike, as a separation between the
metal and its own wide part, with KLayout's default shielding. A two-rectangle case of this geometry gives no
marker with the shielding and two without it. The rail is now 0.35 um wide (RAIL in layout/core.py), 0.25 um from
the pads.
