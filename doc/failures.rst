==========================
kavringtune design failures
==========================

Each note gives a failure met while the design was built, its cause and the
fix that was made.

1 Bottom plates never reached ground
====================================

The first array run converted nothing: Ca's bottom plate fell from 0.60 V to
0.56 V in P1 instead of to ground. The pair subcircuit named its ground
switch's gate port ``gnd``, which ngspice takes as the global ground, so the
gate was held at 0 V. The port is now ``tognd``.

2 Deep n-well diodes stalled the power-up transient
===================================================

With the kit's ``diode_pw2dn`` on the isolated p-wells of the bootstrap, the
array's transient stopped with "timestep too small" 8 ns into the supply ramp.
The wells are modelled by their estimated zero-bias junction capacitance to
VDD until the array is drawn and extracted.

3 No operating point for the array
==================================

The operating point of the array with its bootstraps failed in gmin and
source stepping. Every circuit bench now starts from zero with a supply ramp
and no operating point, as the top bench does.

4 Benches ten times slower than needed
======================================

ngspice takes the print step of ``.tran`` as its largest time step, so a
0.1 ns step forced ten points per nanosecond through every idle half cycle.
The benches give a maximum step of 2 ns, which cut the run time by half.

5 Bootstrap terminal voltage above the rating
=============================================

The first bootstrap lifted its capacitor's bottom plate through a fast
transmission gate before the switch gate had followed, so boot_top stood
2.0 V above the gate for a fraction of a nanosecond (weights bench, tt,
nominal seed). The transmission gate now has 0.5 um gates and the gate
connection is 1.5 um wide.

6 Bootstrap capacitor drained on alternate cycles
=================================================

The bit weights alternated around their ideal values, and the join switch's
gate reached 2.09 V in odd cycles and 1.59 V in even ones (weights bench, tt,
nominal seed). At the end of P2 the node x followed boot_bottom below
ground, so the gate connection stayed on while the gate was discharged and
boot_top was dragged down with it. A PMOS now lifts x to VDD as soon as P2
ends, and every cycle starts from a full capacitor.

7 Replica bootstrap drifted over microseconds
=============================================

Code 0, converted first, sat 0.5 LSB above its steady value, which showed as
a 0.5 LSB deficit in every bit weight. The replica's precharge PMOS worked as
a diode from VDD, so its capacitor slowly found a level that depended on
Cb's history and sometimes clamped Cb's top. Its precharge device now goes
to Cb's top, its capacitor floats, and two warm-up conversions precede the
kept levels.

8 Loop operating point lost to leakage
======================================

The loop deck's stand-in resistors of 10 TOhm were weaker than gmin and than
the off switches' subthreshold leakage, so the operating point missed the
transient's by 0.12 V to 0.9 V and the deck refused to print a margin. They
are now 100 MOhm, which leaves the operating point within 0.5 mV of the
transient and is still far above the capacitors' impedance at crossover.

9 Noise analysis without an operating point
===========================================

The noise deck's own operating point failed ("too many iterations") even
though op and ac at the same bias converged. It failed whenever the noise
input source was one of the ramped bench sources, and it runs with the
zero-volt probe source at the OTA input as the input reference.

10 Co-simulation time reversals voided the top bench
====================================================

The first whole-circuit run finished with the six codes within 0.22 LSB of
the endpoint line, but Icarus reported fifty "time reversal" errors, which
void the run. The sequencer wrapper held its 0.35 ns clock-to-output delay
in Verilog, so ngspice called the co-simulation back at a time that a
rejected analog step later took back. The delay now sits in the d_cosim
model, and the input bridges switch 100 ps after the threshold. A reduced
run of the sequencer with clkgen went from 31 reversals to none.

11 Control edges collapsed late in the weights run
==================================================

Five of the twenty mismatch seeds showed one weight of bit 6, 7 or 8 far off
(64 read as 542 LSB in one), always in a conversion that runs past 10 us. The bench wrote its PWL times
in seconds to five digits, so from 10 us on the two points of a 0.5 ns edge
fell 1 ns apart or on the same time, and ngspice warned of non-increasing
PWL points and bent the edge. The times are now written in nanoseconds to
0.1 ps, and the bench refuses a PWL whose points do not increase.

12 Phase margin at ss_cold and a memory of the previous output
==============================================================

The charge-transfer loop had 26 deg of phase margin at ss_cold in
acquisition. The output-phase transmission gates (0.5/1 um) sit inside the
loop with the output near mid rail, and their resistance put a pole near
crossover. At 4/8 um the margin is 70 deg, but the top bench at tt then put
code 512 1.1 LSB below the endpoint line, and a run that saved the OTA
inputs showed every code pulled by about 1e-3 of the code before it. The
leaving pair's top gates opened before its bottom-plate switch, so their
channel charge, which follows the output voltage, reached the OTA input.
The bottom-plate switches now take their own phase from the undelayed
output-phase request and open two delay stages ahead of the top gates, and
code 512 lies 0.49 LSB off the line.

13 Weights decks not settled at the bench tolerance
===================================================

The full weights deck and the array-only deck disagreed by 0.03 LSB in
carry DNL at tt, more than the two drives could explain. Run again at
tighter tolerances on the nominal seed, each deck moved by itself, as the
table below gives (carry DNL in LSB).

.. list-table::
   :header-rows: 1

   * - Deck and corner
     - reltol 3e-4
     - 1e-4
     - 3e-5
     - 1e-5
     - 3e-6
   * - full, tt
     - 0.243
     - 0.188
     - 0.214
     -
     -
   * - array only, tt
     - 0.214
     - 0.239
     - 0.200
     - 0.192
     -
   * - full, ss_cold
     - 4.18
     -
     - 4.03
     - 4.12
     -
   * - array only, ss_cold
     - 4.36
     -
     - 4.27
     - 4.34
     - 4.44

The largest bootstrap terminal voltage of the full deck at tt rose from
1.93 V at 3e-4 to 2.05 V at 3e-5, and at ff_hot from 2.05 V to 2.12 V. At
ss_cold the unfinished P2 share leaves about 3e-3 of each step, and the
DNL, about 1024 times that fraction, scatters by 0.1 LSB with the tolerance
in both decks. The array-only deck now runs at reltol 3e-5. The full deck
still runs at 3e-4, since a run at 3e-5 takes 10 to 12 minutes a seed
instead of 5.
