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

13 Held level lifted by the replica bootstrap at ff_hot
================================================


In tracking at ff_hot the full scale fell short and code 512 sat 2.7 mV
high, so the top bench put it 2.66 LSB off the endpoint line. The top bench
now prints the change of every held unit (top plate less bottom plate) over
the wait phase and the drift of the OTA inputs over the output phase. In
the wait phase each Ca stayed within 0.04 mV, but each Cb rose by 11 to
35 mV in 2.5 us, most where its top plate sat lowest, so the differential
pair level moved by up to 11.6 mV. At tt the same units moved by at most
0.25 mV.

Cb's top carries a replica of the join switch's bootstrap, held on for
good. Its x-lift PMOS (0.84/0.15 um) sits with its gate and source at VDD
and reaches Cb's top through xxn and the transmission gate. A deck of one
pair in the wait phase showed this device carrying 6 to 11 nA at ff_hot
(about 0.06 nA at tt), and Cb did not move once the replica was taken out.
The kit's PMOS at 0.15 um leaks four decades more at ff_hot than at
0.3 um, and a 0.84/0.3 um device gave the figures below. The replica was
later rebuilt (note 21), and its charging paths now hang on a node that is
cut from VDD outside the accumulator reset, which removes this path at
every length.

The table below gives the top bench before and after the change
(``signoff sim signoff/kavringtune.toml top --corner C --at mode=M
--samples 0``, schematic). Droop is the worst change of the differential
pair level in the wait phase, and drift the worst change of VGP - VGN over
the last 18 cycles of the output phase.

.. list-table::
   :header-rows: 1

   * - Corner and mode
     - fit_err_lsb
     - settle_lsb
     - cm_err_mv
     - droop (mV)
     - drift (mV)
   * - ff_hot, tracking, before
     - 2.66
     - 0.94
     - 6.5
     - -11.65
     - 1.01
   * - ff_hot, tracking, after
     - 0.33
     - 0.41
     - 6.7
     - -0.50
     - 0.52
   * - ff_hot, acquisition, before
     - 0.21
     - 0.18
     - 1.3
     - 1.66
     - 0.15
   * - ff_hot, acquisition, after
     - 0.43
     - 0.09
     - 1.4
     - 0.26
     - -0.22
   * - tt, tracking, before
     - 0.57
     - 0.27
     - 5.3
     - 0.14
     - 0.32
   * - tt, tracking, after
     - 0.79
     - 0.41
     - 5.5
     - 0.06
     - -0.42

The tt figures in tracking differ by about 0.3 LSB between the two runs,
although the droop at tt was 0.14 mV before the change. The top bench runs
at ``reltol=3e-4``, which lets a node near 0.9 V settle anywhere within
about 0.3 mV, so this is the bench's numerical scatter. With
``reltol=5e-5``, no bypass and a 2 ns step, tt in tracking gives 0.46 LSB
of fit error and 0.08 LSB of settling before the change and 0.45 LSB and
0.08 LSB after it. At ff_hot in tracking the same settings give 0.46 LSB
and 0.26 LSB after the change.

Two effects remain. The leak had also offset part of a radix error of the
array at ff_hot, so code 511 is now 0.43 LSB off the line in acquisition
there, and the weights bench on the nominal seed at ff_hot gives a DNL of
0.78 LSB at 511/512 where it gave 0.29 LSB (at 767) before. The replica's own floating gate still follows a late step of Cb's
top through its gate connection and precharge PMOS (both 0.15 um), which
takes about 0.85 mV from Cb over the tracking wait at code 512 and
0.2 mV at codes 511 and 512 in acquisition. In the one-pair deck a 0.3 um
gate connection cut that to a quarter, but that device also sets the
bootstrap's terminal voltages, so it was left alone.

14 Dummy capacitors with floating top plates
============================================

The first extraction of the drawn array held 20 MIM devices where the
schematic has 16 (parallel ones merged). The met4 guard, which also forms
the dummies' top plates, ended at the last active column, so the right
dummy column's top plates floated and those dummies were no longer shorted
and dropped. The guard now spans the whole dummy ring.

15 First DRC of the drawn array
===============================

KLayout and Magic reported four faults in the first drawing. The gate
contact sat 0.23 um from P diffusion against 0.235 um (licon.9 and
psdm.5a), via1 pads on neighbouring tracks were 0.13 um apart, the
replica bootstrap's reversed group order left its deep n-well 3.4 um from
an n-well (nwell.7 asks 4.5 um), and the decoupling PMOS had P diffusion
more than 15 um from its only n-tap (LU.3). The gate contact moved down by
0.02 um, the via1 pad keeps to the track width, every bootstrap group is
3 um from the next in either order, and a wide n-well gets a tap at each
end.

16 Top plates coupled through the routing channel
=================================================

The first extraction gave a top-to-top coupling C_ab of 1.9 fF per pair and
a top-plate imbalance Cpa - Cpb of up to -8.8 fF, against 0.05 fF and
0.15 fF. Cut-down extractions placed the coupling in the channel and the
switch row: gate and drain stubs of each switch running side by side for
20 um, stubs crossing the other plate's track, and Magic's met4 sidewall
term, which reached between the top-plate risers across the whole band.
The top-plate tracks now lie beside the switch row under a VREF met3
plane, every top-plate stub turns to met4 just under the row and falls
between VREF met4 fill, the join switch's source and drain jog apart on
met3 before they descend, and narrow fingers are contacted below the
channel. C_ab is 0.033 fF and 0.047 fF. The imbalance, most of which comes
from the replica bootstrap that only Cb carries, is taken out by a trim
track on the lighter plate (about 0.2 fF per um).

17 Off-grid fill and a floating fill island
===========================================

KLayout's off-grid check failed on the met4 fill, whose clearance was
sized by ``int(0.35 / 0.001)``, which is 349 database units. Every
size now uses ``round``. The extraction then showed a net of its own
coupled to a top plate, a piece of fill that no via3 reached. Fill pieces
without a via3 to the VREF plane are left out.

18 A top-plate jog shorted Ca to Cb
===================================

LVS merged the output switches of Ca and Cb into parallel devices after
the Cb switches were mirrored: one met2 jog, which moves a top-plate stub
aside, ran over another, and a drop landed on the other plate's riser.
Jogs are now placed with explicit checks against other jogs, stubs and
risers.

19 Join switch slower than its budget at ss_cold
================================================

The weights bench at ss_cold on the nominal seed put every weight ratio
near 1.99 and the DNL at 511/512 at -4.18 LSB. The worst P2 left 4.0e-3
of its step between Ca's and Cb's tops. In that P2 the 0.27 V step decayed
with a time constant of about 3 ns, against the 1.7 ns budget, with the
gate 1.30 V above the source. The 0.42 um join switch is now 1.5 um, and
the same P2 decays with about 1.4 ns (weights bench, ss_cold, schematic
with the wire-load estimates of that time).

20 P1 loop slower than its budget at ss_cold
============================================

With the join switch widened, the weights bench at ss_cold showed Ca's
plate voltage still 0.44 mV from its target at the end of a P1 that
started 0.57 V away, a time constant of about 2.4 ns through the 2 um top
and bottom switches to VREF. The bench now prints the worst P1 residue
(``p1_residue``) beside the worst P2 residue. The four switches to VREF
are 4 um, and the worst P1 residue fell from 8e-4 to 6e-5 at ss_cold.

21 Bootstrap load not matched by its replica
============================================

The charge that the join bootstrap takes from the joined tops in each P2
must equal the capacitance that the replica holds on Cb's top, or the
difference is a radix error of about 0.6 LSB per fF. Two things broke
that balance. Through the 0.42/1 um transmission gate, boot_bottom reached
only 0.93 V against the tops' 1.03 V at the end of a P2 at ss_cold, so
the charge taken depended on the speed of the share, and a 0.5 um gate
moved the DNL there from -1.41 LSB to +3.56 LSB. The replica's precharge
PMOS went to Cb's top, which took that device's junction off its floating
node, and the replica's capacitor was left at whatever charge power-up
gave it (0 V in a top-bench run at tt).

The transmission gate is now 0.42 um and 0.84 um at minimum length and
settles within P2. Its enable closes two slow stages after P2 rises, so the
gate has joined boot_top before boot_top is lifted, and opens as soon as
P2 falls. The replica is the same core as the join bootstrap, charged in
every accumulator reset while Cb's top is held at VREF. A first version
charged it from VDD and left its precharge PMOS on VDD, which leaked into
Cb's top wherever the top sat low (72 uV per cycle at tt on code 0), so
its charging paths now hang on a node that is cut from VDD outside the
reset, and its discharge paths end on nodes that keep their devices
reverse biased.

22 Slow stages kicked above VDD
===============================

The first delayed enable of the transmission gate came straight from
slow inverters (0.6 um gates). The gate's overlap kicked their outputs to
2.05 V, and the replica's inverted reset went to 2.03 V in the same way
(weights bench, tt). A NAND and an inverter at minimum length now drive
the transmission gate, and the slow stages only feed gate inputs.

23 Output phase carried a memory of the previous output
=======================================================

In a top-bench run at tt with codes 0 and 1023 converted three times each,
the first code 0 sat 0.54 mV and 0.37 mV below the two later ones, and the
pairs' levels in the wait phase agreed within 0.03 mV. The difference
arose when a pair joined the output phase: the OTA inputs have no DC path,
and the charge they kept from the previous output (finite gain, about
54 dB) moved into the arriving pair. For the first conversion the previous
output was mid-scale, for the later ones the opposite full scale. A NOR of
the two pairs' bottom-plate phases now connects both OTA inputs to VREF in
the gap between output phases, and the same run gives code 0 at -577.79,
-577.79 and -577.81 mV and code 1023 at 577.74, 577.77 and 577.81 mV.

24 Bootstrap terminal voltages at turn-on and turn-off
======================================================

With boot_top precharged to VDD over a gate discharged to ground, the
static voltage across the precharge PMOS is VDD, within 60 mV of the
1.95 V rating at ff_hot, and every edge of the next turn-on kicked the
gate below ground (1.96 V at tt, 2.04 V at ff_hot). Grounding boot_bottom
one slow stage after P2 fell instead of with the gate discharge put
2.14 V between the join switch's gate and bulk. A diode in the discharge
path now stops the gate a threshold above ground, but the gate then falls
after boot_bottom has been grounded, which gives 2.13 V to 2.19 V between
the join switch's gate and bulk at tt and ff_hot on the schematic. The
turn-off must keep x low, so that the gate comes down with boot_top, until
boot_bottom is grounded. That sequence is not built yet, and the rating
row stays open.

25 A bootstrap core beside the other plate's descent
====================================================

The first extraction of the redrawn array gave C_ab of 0.35 fF in pair A
and 0.08 fF in pair B. The bootstrap core is placed as one cell whose
top-plate descents cannot move, and pair A's join core had slid only
1.5 um clear of a matrix descent of its own Cb, so the two met4 risers
ran with no VREF fill between them. A core now slides until its descents
are 2.5 um from the other plate of its pair, which left 0.08 fF in both
pairs.

26 The wider join switch coupled the top plates
===============================================

At 1.5 um the join switch alone put 0.07 fF between Ca's and Cb's tops,
found by cutting windows out of the layout and extracting each with Magic.
Magic counts the fringe from the source's li column to the drain
diffusion across the gate, and back. Moving the contacts 1 um from the
gate only brought it to 0.035 fF. The gate contact's li now runs over the
whole channel, where it shields the two sides from each other, and C_ab
is 0.016 fF and 0.010 fF.

27 The weights bench lost the array's inner nets
=================================================

The first weights run on the extracted array stopped with no vector
``v(xarr.xpb.cb_top)`` in its raw file. The extraction is flat, so that
net is ``xpb_cb_top`` inside the array, and ngspice drops a ``.save`` of a
node it does not know without a word. signoff renames such probes only in
the decks that it runs itself, and the weights bench writes its own. The
bench and the top bench's droop reading now take each inner net's name
from the simulated netlist (``kavringtune/probes.py`` for the decks that
the benches write, ``kavringtune/netnames.py`` for the top bench's post
script), which keep the schematic's dotted path in a hierarchy and join it
with underscores in a flat extraction.

28 The extracted array's join switch opens too late
====================================================

With its names mended, the weights bench on the extracted array gave
86.7 LSB of DNL at tt, 127 LSB between the pairs' zero levels and a
radix near 0.535, against 2.76 LSB on the schematic. The p2_a net carries
127 fF of extracted wiring, which the schematic never estimated, so P2
falls over about 2 ns, and the join bootstrap's ton falls about 1 ns
after p2wb_a has risen. In that window xbb grounds boot_bottom while xtn
and xtp still tie it to Ca's top, and the join switch's gate (11.2 fF of
wiring, discharged to a threshold above ground) is still near 1.8 V, so
Cb's top is pulled down by up to 100 mV with Ca's. The bootstrap also
lifts the gate only 1.2 V above its source, against 1.6 V on the
schematic. The fix is in the schematic (clkgen's P2 drivers and the
order in which ton, the gate and xbb turn off) and stands as an open row.

29 The extracted array still does not convert
=============================================

boot_bottom is now grounded one slow stage after P2 falls, timed from the
same edge of P2 as the transmission gate, and clkgen drives the P2 lines
with four-fold gates. On the schematic the top bench at tt is then 0.53 LSB
off the line in acquisition and 0.26 LSB in tracking, and the weights bench
gives 1.14 LSB of carry DNL at tt and 1.56 LSB at ff_hot. On the extracted
array the weights bench still gives 50 LSB at tt, 88 LSB at ss_cold and
14 LSB at ff_hot, with the pairs' zero levels 16 LSB apart at tt, and the
array's own bench 28 LSB at tt. The cause is not found, so the DAC's
benches simulate the array's schematic, and the drawn array is judged by
its own configuration alone. Failure note 33 gives the cause that was
found later.

30 Weights decks not settled at the bench tolerance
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

31 Carry DNL at the crossings
=============================

The weights bench on the nominal seed missed the 0.5 LSB carry DNL at all
five crossings of design review section 2, every time at 511/512: 0.90 LSB
at ss_hot, 2.14 LSB at ff_cold, 1.43 LSB at ff_hot_low_vdd, 1.02 LSB at
ff_hot_passives_high and 0.92 LSB at ss_cold_passives_low (``make
crossings``, schematic). The locked corners give 1.14 LSB at tt, 0.69 LSB
at ss_cold and 1.56 LSB at ff_hot on the same bench, so this is the open
radix error of the dnl_carries row and not a new fault. Each of weights 7
to 9 is 2.000 to 2.004 times the weight below it, so bits 0 to 8 together
fall 0.9 to 2.1 LSB short of bit 9 less one LSB. The P1 residues stay
below 5e-4 and the P2 residues below 3e-3, so the shares finish, and the
error lies in the charge balance of each share, which the dnl_carries row
lists as open.

The passives move the error as a fixed stray against the MIM units would.
At ff and 85 C high passives give 1.02 LSB where low ones give 1.56 LSB,
and at ss and -20 C low passives give 0.92 LSB where high ones give
0.69 LSB. At ff_cold a second term adds to it. Bits 0 and 1 fall 0.12 LSB
and 0.14 LSB short, the pairs' zero levels lie 0.10 LSB apart and the first
conversion moves by 0.086 LSB, more than at any other crossing or locked
corner. The circuit was not changed.

32 Bootstrap rating at the 1.89 V crossings
===========================================

The largest terminal voltage of a bootstrap device was 2.08 V at ff_cold
and 2.09 V at ff_hot_passives_high against the 1.95 V rating, and 1.89 V to
1.91 V at the three crossings at 1.71 V (weights bench, nominal seed,
schematic). At both 1.89 V crossings the peak lies across the join
bootstrap's grounding device (bb), between its gate late1 and its grounded
source. late1 is the output of the first slow delay stage (0.6 um gates),
and when P2 rises at the stage's input, the fast edge couples through the
stage's gate-to-drain capacitance and lifts late1 to 2.08 V for about 0.1
ns before the stage pulls it down (ff_cold, pair A, at 13.027 us). The kick
is 0.18 V to 0.20 V above VDD at every crossing, so it stays inside the
rating at 1.71 V and not at 1.89 V. Note 22 met the same kind of kick on
other slow stages. The circuit was not changed.

33 The extracted array's control nets and phase lines
=====================================================

The extracted array's weights bench gave 28.3 LSB of carry DNL at tt, with
every weight ratio near 1.95 (``signoff sim signoff/array.toml
array_weights --corner tt``). Waveforms of the same deck with the phase
lines saved, beside the schematic's, showed the cause. clkgen's minimum
inverters drove phase lines of 55 to 155 fF of drawn wiring, so P1 rose in
1.3 ns and RA in 2.9 ns where the schematic took 0.2 ns. Inside the join
bootstrap every drawn control net (tonb, ton, late1, xon) carried 30 to
60 fF, so the slow stage that grounded boot_bottom took over a nanosecond
and the gate was still 1.4 V when P1 grounded Ca's bottom plate. Cb's top
followed Ca's down by up to 50 mV in those cycles.

The fixes, in the order they were run (extracted array, tt, nominal seed):

.. list-table::
   :header-rows: 1

   * - Change
     - Carry DNL (LSB)
     - Weight 9 / weight 8
   * - as drawn before
     - 28.3
     - 1.94
   * - four-fold clkgen drivers on P1, RA, REFB, P3, P3B and P3V
     - 11.8
     - 2.02
   * - bootstrap gates doubled, gate discharge three-fold
     - 3.9
     - 2.007
   * - boot_bottom grounded once the transmission gate is open, x lifted
       once boot_bottom is grounded (logic, not a slow stage), P2 ending on
       clkgen's early tap
     - 2.0
     - 2.005
   * - gate discharge enabled once x is lifted, two-fold wider
     - 2.3
     - 2.005
   * - both pairs' top-plate loads trimmed equal, Cpb 5 fF above Cpa
     - 0.42 (same pair), 0.81 (across pairs, loads 2.7 fF apart in that
       run)
     - 2.000

The last three rows leave the join switch off well before P1 moves Ca's
bottom plate. The radix left after that is the join bootstrap's charge,
which depends on the tops' level: boot_bottom and the switch's bulk are
grounded while the switch still conducts, and the replica on Cb matches
only part of it. About 0.48 LSB of carry DNL per fF of Cb's top-plate
wiring was measured, and the layout now holds Cpb 5 fF above Cpa
(``make array-report``). The two pairs' top plates also differed by 22 fF
(pair B runs further to its switches), a gain step of about 2 % between
the pairs, so pair A's tops carry a common trim track.

The charge term moves with the corner, so one trim does not serve all
three. In the same run the carry DNL was 0.81 LSB at tt, 1.61 LSB at
ss_cold (radix 2.007) and 2.41 LSB at ff_hot (radix 1.997).

The wider gate discharge devices sit in the replica too, where their leak
into its held gate moved Cb's top by 1.5 to 3 mV over a tracking hold at
ff_hot. The top bench in tracking at ff_hot (schematic, without the MODE
change) gave 1.36 LSB off the line with them and 0.42 LSB with the three
devices back at 0.42 um. They stay at 0.42 um, so the join switch opens
more slowly again, and on the present layout the array's own bench gives
2.82, 5.85 and 5.17 LSB at tt, ss_cold and ff_hot (``signoff run
signoff/array.toml``). A discharge path that is fast in the join and does
not leak in the replica is the next step. The dnl_carries rows stay open.

34 Faster solver settings moved the weights bench's figures
===========================================================

The full weights deck (array and clkgen, nominal seed, schematic) took 307 s
at tt, trapezoidal rule at reltol 3e-4. ngspice's statistics for that run
give 52,900 accepted and 18,700 rejected time points at 4.6 Newton
iterations a point, with 208 s spent in device evaluation and 53 s in
factorization. Every rejection came from the truncation test, since itl4
raised from 10 to 30 left the step sequence unchanged. Of the accepted
points, 84 % fall within 4.5 ns after a clock edge, where clkgen's delay
chains, the switches and the bootstraps change state, at steps of
30 to 300 ps. The idle half cycles run at the 2 ns maximum step and take 11 % of the
points, and a 5 ns maximum step saved only 5 % of them over the first 3 us.
At the edges the step is set by the charge floor of the truncation test
(reltol times chgtol) on the small transistors, because chgtol raised from
1e-14 to 1e-13 halved the points. clkgen holds 308 of the deck's 544
transistors, and the array deck without it needs a third fewer points at
reltol 3e-5.

Each setting was tried on the deck that ``signoff sim
signoff/kavringtune.toml weights --corner C --samples 0`` writes, with only
its ``.options`` line changed and the bench's own measurement read from the
result. The table gives the nominal seed's figures and ngspice's CPU
time on one thread, which moved by up to 15 % with the load of the machine.
The present deck's times at ss_cold and ff_hot are those of its signoff run.

.. list-table::
   :header-rows: 1

   * - Setting
     - Corner
     - dnl_lsb
     - first_conversion_lsb
     - boot_vmax_v
     - Time (s)
   * - trap, reltol 3e-4 (present)
     - tt
     - 1.144
     - 0.0018
     - 1.998
     - 307
   * - trap, reltol 3e-4 (present)
     - ss_cold
     - 0.689
     - 0.0598
     - 1.911
     - 298
   * - trap, reltol 3e-4 (present)
     - ff_hot
     - 1.560
     - 0.0002
     - 2.090
     - 290
   * - present, vntol 1.1e-6
     - tt
     - 1.157
     - 0.0023
     - 1.991
     - 279
   * - present, bypass off
     - tt
     - 1.107
     - 0.0029
     - 1.997
     - 379
   * - present, xmu 0.45
     - tt
     - 0.939
     - 0.0450
     - 1.992
     - 274
   * - present, xmu 0.4
     - tt
     - 1.429
     - 0.0042
     - 1.987
     - 276
   * - present, xmu 0.3
     - tt
     - 1.269
     - 0.0039
     - 1.963
     - 271
   * - present, trtol 20
     - tt
     - 1.570
     - 0.1206
     - 2.017
     - 166
   * - present, trtol 20
     - ss_cold
     - 2.342
     - 0.0076
     - 1.905
     - 165
   * - present, trtol 20
     - ff_hot
     - 1.757
     - 0.0024
     - 2.078
     - 180
   * - present, chgtol 1e-13
     - tt
     - 13.59
     - 0.0029
     - 2.476
     - 136
   * - trap, reltol 1e-4, trtol 20
     - tt
     - 0.818
     - 0.0847
     - 1.996
     - 338
   * - gear (maxord 2), reltol 3e-4
     - tt
     - 1.028
     - 0.0085
     - 2.025
     - 379
   * - gear (maxord 2), reltol 3e-4, bypass off
     - tt
     - 1.111
     - 0.0140
     - 2.025
     - 508
   * - gear (maxord 2), reltol 3e-4, trtol 50
     - tt
     - 0.955
     - 0.0375
     - 1.874
     - 178
   * - gear (maxord 2), reltol 3e-4, trtol 50
     - ss_cold
     - 1.001
     - 0.0003
     - 1.873
     - 165
   * - gear (maxord 2), reltol 3e-4, trtol 50
     - ff_hot
     - 28.50
     - 3.5633
     - 1.999
     - 198
   * - gear (maxord 2), reltol 1e-4, trtol 50
     - tt
     - 1.377
     - 0.0002
     - 1.985
     - 274
   * - trap, reltol 3e-5
     - tt
     - 1.068
     - 0.0015
     - 2.051
     - 586
   * - trap, reltol 3e-5
     - ss_cold
     - 0.561
     - 0.0083
     - 1.939
     - 616
   * - trap, reltol 3e-5
     - ff_hot
     - 1.660
     - 0.0003
     - 2.152
     - 589
   * - gear (maxord 2), reltol 3e-5
     - tt
     - 1.096
     - 0.0042
     - 2.047
     - 823
   * - gear (maxord 2), reltol 3e-5
     - ss_cold
     - 0.613
     - 0.0008
     - 1.936
     - 782
   * - gear (maxord 2), reltol 3e-5
     - ff_hot
     - 1.641
     - 0.0005
     - 2.151
     - 775
   * - trap, reltol 1e-5
     - tt
     - 1.054
     - 0.0033
     - 2.054
     - 905

Over settings of about the present accuracy (xmu, bypass, gear) the carry
DNL at tt lies anywhere from 0.94 to 1.43 LSB, and a 10 % change of vntol
alone moves it by 0.013 LSB, so every figure of this deck carries a
numerical part of a few tenths of an LSB. The trapezoidal runs settle
towards 1.05 LSB at tt as the tolerance tightens, and at reltol 3e-5 the two
integration methods still differ by 0.02 to 0.05 LSB. Against the
trapezoidal run at 3e-5 the present deck lies 0.08, 0.13 and 0.10 LSB off at
tt, ss_cold and ff_hot, reads the bootstrap peak 0.03 to 0.06 V low and puts
the first conversion at ss_cold 0.05 LSB too high. Looser truncation (trtol,
chgtol) halves the run but moves the DNL by 0.2 LSB or more, and with gear
at trtol 50 the conversion at ff_hot broke down. No setting was found that
is faster and keeps the figures within 0.02 LSB and 0.01 V, so the deck
keeps its settings. A deck settled to about 0.03 LSB (reltol 3e-5) takes
twice the present time.

35 A live MODE fall kicks the output common mode
================================================

The top bench ends every run with one live MODE change. In the tracking run
at tt (schematic, ``signoff sim signoff/kavringtune.toml top --corner tt
--at mode=1``) MODE falls half a cycle after edge 22 of the third
conversion, and the output of that conversion, read 0.5 us later, is 56 mV
above VCM against the 10 mV of cm_settling. Its differential level moved by
only 0.2 mV. The same deck run again in ngspice with the OTA's inner nodes
saved shows the cause. When LOWBIAS falls, the series switches of the seven
sink fingers close, their sources (kpb, knb) fall from 0.23 V to ground
within 2 ns, and VCMFB, which only the CMFB capacitors hold, falls 48 mV
with them. The loop then lifts the output common mode until VCMFB is back at
0.591 V, which leaves the output 56 mV high. The CMFB refresh takes out
about 10% of the error in every CLK cycle at either speed, so 17 to 18
cycles pass before the common mode is within 10 mV (6 us at 3 MHz).

The cut in the other direction kicks the common mode 52 mV the other way,
but the first tracking conversion is read 30 cycles later, at -5.0 mV. The
first acquisition conversion after the fall is read 25 cycles after it, at
4.5 mV. Every output read within about 17 cycles of a bias switch is off in
common mode.

The edge itself is not what stays. The CMFB holds the charge of the VCMFB
node, and the gates on that node hold a different charge in each mode, so
the difference lands on the sense capacitors as a common-mode error that the
refresh then removes at 10% a cycle. A deck of 112 sink stripes with their
gate line held by 10 pF, run by hand at tt, ss_cold and ff_hot, gave that
difference. With the switch at the source it is 12.0 fC at tt, since the
cut stripe's source rises to the folding node and its channel empties. With
the switch at the drain it is 7.4 fC (6.8 to 8.0 fC over the corners) of the
other sign, since the cut stripe keeps its whole channel at zero drain
voltage and a conducting one holds about half of it. Moving the switches
alone therefore only halves the kick and turns it round.

The fix has three parts:

- The cut stripes of the OTA and of the bias legs are switched at their
  drains, so their sources stay on the rail.
- MOS dummies on each gate line take the rest back. Their source and drain
  are tied to the opposite bias level, so a channel forms under them as the
  stripes' channels shrink. One 0.5/0.5 um dummy moves 0.63 fC, as much as
  9.6 sink stripes to within 2% at the three corners, so each side carries
  12 dummies on VCMFB. VBP carries 27 PMOS dummies for the tail, 13 for each
  group of PMOS sources and 5 for the bias legs (one moves as much as 4.1 to
  4.5 stripes), IBIAS carries 4 and VBN 1. The diode fingers of VBPC and
  VBNC move only 2 to 3 fC, a fifth of one dummy of their size, and have
  none.
- The OTA's LOWBIAS inverter is four times wider. With the dummies on its
  output the sinks switched several ns after the PMOS stripes, and the
  output common mode stepped by 65 mV at the cut instead of 36 mV.

The bias lines were checked in the loop bench's charge-transfer loop, run by
hand with LOWBIAS stepped at the fast clock. With the switches at the
sources VBP moved by up to 170 mV at a switch, VBPC by 120 mV, VBNC by
180 mV and VBN, which the CMFB samples in every cycle, by 85 mV, each for a
few hundred ns. Now VBP and VBPC move by up to 58 and 74 mV and are within
16 mV again after 50 ns. VBNC moves by up to 72 mV and is still 26 mV off
200 ns after the cut, when its leg runs at an eighth of its current, and
VBN moves by 17 mV.

The table below gives the top bench before and after the fix (schematic,
``signoff sim signoff/kavringtune.toml top --corner C --at mode=M``). Every
run ends with the live change, and cm_err_mv is the worst conversion of the
run. The run before the fix at ss_cold was not made.

.. list-table::
   :header-rows: 1

   * - Corner and mode
     - fit_err_lsb
     - settle_lsb
     - cm_err_mv
   * - tt, tracking, before
     - 0.433
     - 0.144
     - 56.0
   * - tt, tracking, after
     - 0.396
     - 0.128
     - 4.81
   * - tt, acquisition, before
     - 0.484
     - 0.220
     - 5.02
   * - tt, acquisition, after
     - 0.465
     - 0.255
     - 3.15
   * - ss_cold, tracking, after
     - 0.489
     - 0.084
     - 4.49
   * - ff_hot, tracking, before
     - 2.47
     - 0.183
     - 71.0
   * - ff_hot, tracking, after
     - 2.55
     - 0.174
     - 6.44

What remains at the switch (4.8 mV at tt, 4.5 mV at ss_cold, 6.1 mV at
ff_hot on the tracking conversion read 0.5 us after the fall) comes from the
transient, not from a kept charge. When the drain switches close, the
stripes' drain nodes, which sit on the rail while cut, share their charge
with the tail, the folding nodes and the source nodes, and the output common
mode rises by about 50 mV for some tens of ns. The refresh takes in part of
that while it lasts.

The switches now sit on the folding, tail and source nodes, which costs up
to 5 deg of differential and 7 deg of common-mode phase margin in
acquisition (loop bench, schematic, ``signoff sim signoff/kavringtune.toml
loop --corner C``), as the table below gives in degrees for acquisition and
tracking. One wide switch for each group of stripes took the margin back
(72.2 deg at ss_cold in acquisition), but the first tracking conversion
after the cut then drifted by 0.49 LSB over its hold at tt, so every stripe
keeps its own switch.

.. list-table::
   :header-rows: 1

   * - Corner
     - dm_pm_deg before
     - dm_pm_deg after
     - cm_pm_deg before
     - cm_pm_deg after
   * - tt
     - 82.2 / 83.5
     - 78.0 / 84.6
     - 72.3 / 77.7
     - 65.4 / 76.3
   * - ss_cold
     - 72.5 / 81.4
     - 67.2 / 82.5
     - 68.2 / 74.5
     - 62.2 / 71.4
   * - ff_hot
     - 84.5 / 84.9
     - 81.3 / 85.8
     - 77.2 / 80.9
     - 70.6 / 79.8

The margins before the fix at ss_cold and ff_hot are those of the last CI
run. Power and noise are unchanged at tt (schematic, ``signoff sim
signoff/kavringtune.toml power --corner tt`` and ``noise --corner tt``):
113.5 uW in acquisition and 15.2 uW in tracking, and an estimated 153 and
321 uV rms at 85 C.

The tracking run at ff_hot misses function by 2.55 LSB, because the
acquisition conversions after the fall lie 2.5 LSB off the tracking line
(full scale 583.8 mV against 581.0 mV). The same run of the circuit before
the fix gives 2.47 LSB, so that step between the modes at ff_hot does not
come from this fix, and its cause is not found yet.

36 Channel couplings of the extracted array in the whole circuit
================================================================

With the extracted array, the top bench (tt, mode 0, nominal seed) put code
512 9.08 LSB off the line and the held output moved by 1.55 LSB while the
other pair converted. The pair levels held in the wait phase agreed with the
weights bench within 0.25 mV for the same code and pair, so the error arose
in the output phase, through two couplings of the drawn channel.

The channel placed the switch nets' tracks in name order, which put vgp
beside voutp over the whole row with 21.9 fF between them. The OTA input is
reset to VREF while the output still holds the previous code, so this
capacitor pulled each new output towards the previous one by about 1.3 %.
Code 1023 after code 0 came out 14.6 mV below its held level. The OTA input
now runs between the VDD and VSS tracks, and 0.22 fF is left to the output.

The top plates rose from the matrix on met3 across the bottom-plate tracks,
which put 3.7 fF between the tops of one pair and the bottoms of the other
on each side. The holding pair's bottoms are the OTA's virtual ground, so the
converting pair's tops moved the output as they went from reset to their new
level. The charge from the other pair's plates gave the output's change over
the hold in every conversion, changes of up to 1.26 mV, within 0.35 mV. The tops now rise on met4 over a
VREF strip on met3, which leaves 1.5 fF. A trial extraction with 4.2 um
between the matrix columns left 0.8 fF, so about half of the remainder lies
between neighbouring columns of the matrix. The trims were set again for the
new wiring.

The table below gives the runs in order (extracted array, tt, nominal seed,
top bench mode 0 unless stated). The rows marked as removed ran the top deck
by hand with those capacitors taken out of the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Run
     - Fit (LSB)
     - Settling (LSB)
     - lsb_mv
   * - as drawn before
     - 9.08
     - 1.55
     - 0.947
   * - vgp to voutp removed
     - 1.43
     - 1.30
     - 0.965
   * - also every capacitor between one pair's plates and the other's, and
       from the OTA input to the tops, removed
     - 1.28
     - 0.12
     - 0.967
   * - OTA input between the supply tracks
     - 1.55
     - 1.43
     - 0.965
   * - also tops on met4 over VREF
     - 1.26
     - 0.66
     - 0.960
   * - the same, mode 1
     - 0.12
     - 0.51
     - 0.962

On the last layout the weights bench gives 0.48 LSB of carry DNL at tt
(0.37 LSB within a pair, pair offset 0.12 LSB, lsb_mv 0.966), against
0.86 LSB before. The fit left in mode 0 is the held levels' own error at
511 (0.97 LSB). The settling rows stay open on the remaining 1.5 fF.

37 Bootstrap PMOS leakage at ff_hot
===================================

At ff_hot the two speeds differed in gain by 0.46 % (full scale 580.6 mV in
tracking and 583.3 mV in acquisition, CI run of the top bench), so the
conversions after the live MODE change lay 2.2 and 2.5 LSB off the line. The
top bench's droop showed each Cb rising 1.5 to 2.9 mV over the tracking wait
while Ca stayed within 0.12 mV.

A deck of one pair on the schematic at ff_hot, with both tops set to a level
by an ideal switch and every phase then held, found two paths. Both are
0.84/0.15 um PMOS devices that sit with their gate on their source, which
the kit's models at ff and 85 C let leak nanoamperes.

- In the wait phase the replica's cut from VDD (xps) leaks into pre, and
  pre reaches Cb's top through xxp and x. Cb rose 9.7, 7.2, 5.7 and 3.5 mV
  in 6 us with its top at 0.35, 0.6, 0.9 and 1.2 V, and stayed within
  0.04 mV with the replica taken out or xps at 0.84/0.5 um. The cut of
  note 13 therefore moved the leak to the cut device itself rather than
  removing it.
- While the join is on, its own xxp (source on VDD) leaks into x, which
  xxn joins to the tops, and xbt leaks from boot_top into VDD, which pulls
  the tops down through the bootstrap capacitor. With the join held on for
  6 us the tops rose 66.7, 36.8, 16.3 and 1.8 mV at the same four levels.
  With xxp alone at 0.3 um they fell 1.5 to 13.9 mV (xbt), and with both at
  0.3 um they moved by 0.01 to 0.23 mV. A tracking conversion keeps the join
  on for 167 ns in each of its ten shares, eight times longer than an
  acquisition conversion, so the leak moved the two speeds apart.

xps and xbt are now 1.68/0.3 um and xxp 0.84/0.3 um, which keeps their
strength. With only xps changed the top bench at ff_hot in tracking gave
Cb's droop within 0.09 mV but the same step after the MODE change (2.04
LSB). With all three, the same bench gave 0.82 LSB of fit error and the
full scale 583.8 mV in tracking (``signoff sim signoff/kavringtune.toml top
--corner ff_hot --at mode=1``, schematic).

38 Replica reset edges above the rating
=======================================

The bootstrap_rating row read 2.02 to 2.07 V over the seeds at tt, worst
between the replica's x and ground. When RA falls, rab rises and couples
into x through the gates of xxn and xxp before xxn conducts. A deck of one
pair at tt, RA driven with a 0.1 ns edge and xxp at 0.84/0.3 um (note 37),
gave these peaks (schematic). At ff_hot the last row gives 1.93 V and
1.96 V.

.. list-table::
   :header-rows: 1

   * - Replica reset driver
     - x (V)
     - rab (V)
     - rab above 1.4 V after RA falls (ns)
   * - four-fold inverter
     - 2.17
     - 1.87
     - 0.1
   * - 0.6 um slow inverter
     - 1.93
     - 2.02
     - 0.5
   * - 1 um long-channel inverter
     - 1.89
     - 2.19
     - 0.9
   * - inverter with a 1 um starved pull-up, discharge on rabd1
     - 1.84
     - 1.88
     - 1.3

The long-channel inverters kick their own output the wrong way through
their channel capacitance, so the replica now takes rab from an inverter
whose pull-up is starved by a 0.42/1 um PMOS. Its gate discharge ends on
rab, so it now starts one slow stage after rab has fallen, since it lifted
rab 0.3 V above VDD when it started with RA. The slower turn-on needs time
before the first share, and RA ended only 0.5 ns before P2 rose, so on the
weights bench the first P2 after a reset lifted the replica's boot_top to
2.02 V before x had come down. RA now ends on the narrow phase-1 window,
about 1.2 ns earlier. The weights bench on the nominal seed then reads
1.94 V at tt (worst at the join's x-lift PMOS) and 2.01 V at ff_hot (the
join's xxn), where the 1.89 V supply leaves 0.06 V of headroom.

39 Carry DNL built from the one-hot codes
=========================================

The weights bench built codes 255 to 768 from the levels of code 0 and the
one-hot codes, so the level of code 767 carried eight times the error of
code 0 and none of the array's departure from superposition. On the same
circuit and seed (seed 10 at tt, weights bench run by hand) the one-hot
sum gave 1.87 LSB at 767/768 across the pairs, and the converted codes gave
1.56 LSB at 511/512 within one pair. On the nominal seed the converted codes
give -0.89 LSB at 511/512 at tt, where the one-hot sum gave 0.46 LSB, and
the top bench of the CI run on the earlier circuit put codes 511 and 512
0.033 mV apart at tt in acquisition, which is -0.97 LSB. The bench now
converts 0, 255, 256, 511, 512, 767, 768 and 1023 on each pair, 18
conversions instead of 26, and the model bench keeps the one-hot codes for
its bit weights.

40 Gate discharge of the join on the extracted array
====================================================

With the carries converted (note 39), the extracted array read 13.1 LSB of
carry DNL at tt (``signoff sim signoff/array.toml array_weights --corner
tt``), where the one-hot sum had read 2.1 LSB. Following each plate through
a conversion showed the held Cb moving by 3 to 17 mV in every P1, most when
the next bit grounded Ca's bottom plate and Cb sat low, because the join
still conducted when P1 began. Note 33 had kept the gate-discharge devices
at 0.42 um, since at six times that width Cb drooped in tracking at
ff_hot. That droop came from the leaks of note 37. With those removed, the
discharge devices are 2.52/0.3 um: the extracted array reads 0.83 LSB at tt
(0.62 LSB within a pair, 0.49 LSB between the pairs' zero levels) and
1.92 V of bootstrap voltage, and the top bench at ff_hot in tracking gives
0.37 LSB of fit error with every held unit within 0.25 mV over the wait
(schematic array). On the schematic the weights bench at tt now gives
+1.20 LSB at 511/512 on the nominal seed, against -0.89 LSB before, since
the wider devices add to the gate node's charge that the replica matches
only in part, and the schematic carries none of the extracted array's
184 fF of top-plate wiring.

41 Full scale of the drawn array
================================

With the extracted array the LSB of the endpoint line was 0.964 mV at tt
(``signoff sim signoff/array.toml array_weights --corner tt`` on the
layout of commit b5969bb), 18 %
short of 1.172 mV, where the schematic gives 1.144 mV. Every top plate
carried about 184 fF of extracted wiring, 107 fF of it to VREF: the VREF
plane over the top-plate tracks, the guard tracks beside them, the met4
fill between the risers, the matrix guard and dummies, and the VREF strips
under the risers. The bit's charge reaches the accumulator scaled by
C / (C + Cp), and a Cp common to Ca and Cb leaves the carries' ratios
alone, so no DNL row saw it. Splitting the VREF structures into separate
nets in a Magic extraction of Ca's top of pair A gave 34 fF to the guard
tracks and the switch row, 30 fF to the plane, 18 fF to the fill, 17 fF to
the matrix guard and 8 fF to the riser strips. Three changes were tried.

Setting the bit on Ca's top plate, to VREF or ground, with every bottom on
ground outside the output phase, charges each capacitance from the top to
a fixed node with the unit, and the full scale no longer depends on the
wiring. On the extracted array it gave 1.126 mV at tt. The join's gate
then had to come down to ground, since a gate resting a threshold above
ground kept the join conducting while P1 took Ca's top to ground (27 LSB
of carry DNL); the replica's pre needed 34 fF against the kick of its
cut device (2.09 V from x); and the share came to depend on the previous
bit. A fit of every share of the extracted run over Ca's and Cb's levels
left 1.2 mV more loss when a set bit was followed by a clear one. Trimmed
for imbalances of -4, -7 and -10 fF, the carries at 511/512 read +1.41,
+0.01 and -1.35 LSB and those at 255/256 -0.57, -1.25 and -1.93 LSB, so no
trim meets 0.5 LSB at tt, where the present array reads 0.33 LSB. With the
top reset to VREF in every P1 the join starts each share from the same
state. The change was not kept.

Moving the VREF guard tracks one slot further from the top-plate tracks
raised each top's capacitance by 1.2 fF, since the plane's fringe grew
more than the side coupling fell (extraction only). Not kept.

Drawing the top-plate tracks at met2's least width between their via pads
took each top from 184.2 fF to 174.9 fF. ``signoff run
signoff/array.toml`` on that layout gives 0.972 mV at tt, 0.992 mV at
ss_cold and 0.953 mV at ff_hot, with the carry DNL at tt unchanged
(0.33 LSB). It is kept, and the row stays open: the top plates' wiring
would have to fall to about 50 fF to fixed nodes, which needs the
switches beside the matrix or a guard that follows Ca's bottom plate.
