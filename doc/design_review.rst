=============================
kavringtune design review
=============================

1 Findings
==========

The plan was reviewed before design by reviewers who had only the
requirements and the plan, and a second time by reading the plan against
the specification. Each finding below was worked as a concrete case. The
table gives the case, its severity, the fix built into the design and the
run that covers it. A figure names its run and is taken from the schematic
unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 2 kOhm switches leave 3e-3 to 8e-3 of the accumulated value on Ca
       after P1, a radix error of -3 to -8 LSB at 511/512.
     - serious
     - Loop time constants budgeted below 1.7 ns at ss_cold: 2 um top and
       bottom VREF switches, a bootstrapped join switch, 5 pF of VREF
       decoupling inside the array.
     - weights bench, nominal seed, schematic (``signoff sim
       signoff/kavringtune.toml weights --corner C --samples 0``): DNL
       -0.24 LSB at tt and -0.29 LSB at ff_hot, but -4.15 LSB at 511/512
       at ss_cold, where every weight ratio falls to about 1.99. In that
       run Ca's and Cb's top plates still differ by 0.3 to 1.5 mV at the
       end of each P2, so the share is unfinished or loaded on one side.
       Open at ss_cold.
   * - R2
     - A transmission-gate join switch injects charge in proportion to the
       top-plate voltage, -0.8 to -1.6 LSB at 511/512.
     - serious
     - Bootstrapped NMOS join switch of 0.42 um whose gate stays VDD above
       its source and whose bulk rides on the bootstrap capacitor's bottom
       plate, so neither the channel charge nor the threshold follows the
       signal.
     - weights bench, nominal seed, schematic: systematic DNL as for R1.
       The largest terminal-pair voltage of the bootstrap devices is
       1.95 V at tt, 1.92 V at ss_cold and 2.05 V at ff_hot, for well under
       a nanosecond at turn-on, so the 1.95 V rating is reached at tt and
       exceeded at ff_hot. Open.
   * - R3
     - Coupling between Ca and Cb top plates, or unequal top-plate
       parasitics, is a radix error of 1.2 LSB and 0.6 LSB per fF.
     - serious
     - Identical switch sets on both top plates, a dummy ground switch on
       Cb's bottom plate, mirrored switch rows, a VREF met4 guard between
       the top plates and a VREF plane and fill over their routes, and a
       trim track that balances the top plates' wiring.
     - The extraction report (``make array-report``, extracted): C_ab
       0.015 fF and 0.010 fF for pairs A and B. Cpa - Cpb is trimmed to
       -3.47 fF and -3.50 fF against a target of -3.5 fF, which takes out
       the join bootstrap's level-dependent charge at tt, and the two pairs'
       mean top-plate loads lie within 0.16 fF (failure notes 33 and 40).
       Carry DNL of the extracted array 0.33 LSB at tt on the nominal seed
       (``signoff sim signoff/array.toml array_weights --corner tt``); the
       other corners are in ``signoff/pending`` until they are met.
   * - R4
     - A folded cascode slews at half the planned current, so a full-scale
       step misses 248 ns at ff_hot.
     - serious
     - 16 uA tail and 8 uA per branch, 32 uA in all.
     - settling row of the top bench at every corner in both modes.
   * - R5
     - Weights from the whole circuit for 20 seeds would not finish in the
       CI time.
     - serious
     - Weights from the array and clkgen alone with bench-driven controls,
       and a hold cut to three cycles in that bench. That deck still takes
       about ten minutes a seed, so the model and agree benches take their
       levels from the array alone, driven through 100 Ohm by clkgen's
       phase edges as a short clkgen run measures them at the same corner
       (about two minutes). With both decks at reltol 3e-5 its carry DNL
       lies 0.015 LSB from the full deck at tt, 0.06 LSB at ff_hot and
       0.24 LSB at ss_cold.
     - CI wall time printed by ``.ci/run``: 72 minutes on eight cores,
       against the 30-minute aim. Open.
   * - R6
     - The loop and noise decks have no DC path at the OTA inputs and at
       VCMFB, so an operating point rests on leakage.
     - serious
     - The charged capacitors are replaced for DC by very large noiseless
       resistors in series with sources set from a transient of the same
       deck, and the deck refuses to print a margin when the AC bias
       differs from the transient.
     - loop and noise decks' own bias comparison.
   * - R7
     - BIT changes on the edge that ends P1.
     - minor
     - BIT, CONV and RSTACC pass through latches in clkgen and BIT is 0
       outside bits 0 to 9.
     - top bench at every corner.
   * - R8
     - The sequencer's power was low by half.
     - minor
     - Every register that holds its value through cycles 11 to 23 (the
       shift register, pair, sync, rstacc, conv_a, conv_b and cut) is
       clocked in cycles 0 to 10 only, through a dlclkp_4 clock gate that
       drives them without a tree. CLK is distributed by one clkbuf_2,
       without the delay buffers that would balance it against the gated
       clock.
     - power bench with the OpenSTA estimate of the routed netlist and
       its parasitics. That estimate (``make seqpower``, commit 52176ce) is
       27.70 uW in acquisition and 3.46 uW in tracking, against 74.98 uW
       and 9.37 uW with the stock tree of eleven clkbuf_16 buffers
       (commit 280a8a7). Flow bench of commit 52176ce (``signoff sim
       signoff/kavringtune.toml flow``): no violations, 13.25 ns of setup
       and 0.14 ns of hold slack. The power bench has not been run with
       the new estimate.
   * - R9
     - The settling reference was ambiguous.
     - minor
     - The output 1 ns before edge 0 against the same pair's output 1 ns
       before its P3 ends.
     - top bench post-processing.
   * - R10
     - A live change from tracking to acquisition spoils one output when
       the bias stays cut for the synchroniser's cycles.
     - minor
     - lowbias is MODE ANDed with the synchronised cut, so the bias returns
       at once when MODE falls. The stripes that the bias switch cuts in
       the OTA and the bias block are switched at their drains, and MOS
       dummies on VCMFB, VBP, IBIAS and VBN take back their gate charge,
       so a switch leaves no charge on VCMFB (failure note 35).
     - sequencer testbench, and one live change at the end of every top
       run (schematic, ``signoff sim signoff/kavringtune.toml top --corner
       C --at mode=0`` and ``mode=1``). At tt, MODE rising half a cycle
       before edge 22 cuts the bias at the next cycle 0, and the first
       tracking conversion (1023 after 256) is 0.07 LSB off the
       acquisition line, settles to 0.25 LSB and has its common mode
       3.1 mV off. MODE falling half a cycle after edge 22 restores the
       bias 3.2 ns later, and the two acquisition conversions after it
       (0, then 1023) are within 0.08 LSB of the tracking line, settle to
       0.07 LSB and hold their common mode within 0.8 mV. The tracking
       output read 0.5 us after the fall is 4.8 mV off VCM in common mode
       (56 mV before the fix), 4.5 mV at ss_cold and 6.1 mV at ff_hot.
       The acquisition runs at ss_cold and ff_hot were not made. At
       ff_hot the acquisition conversions after the fall lie 2.5 LSB off
       the tracking line, a gain step between the modes that the circuit
       before the fix shows too (failure note 35). Open at ff_hot.
   * - S1
     - Clocked by CLK, the control latches open on the very edge that ends
       P1, so a bit that wins the race reaches Ca's bottom plate (about 40
       LSB at code 256).
     - serious
     - The latches open on the ungated phase 2, which rises only after the
       last phase 1 tap has fallen.
     - top bench at every corner, with the routed sequencer's slowest
       clock-to-output delay (2.90 ns) at tt and ss_cold and its fastest
       (0.54 ns) at ff_hot, as the flow bench prints them.
   * - S2
     - The bootstrap's strays are charged from the joined top plates in
       every P2 and dumped afterwards, a radix error of about 0.6 LSB per
       fF.
     - serious
     - The bootstrap senses Ca's top only, and Cb's top carries a replica
       of the whole bootstrap held on, so both sides of the share carry the
       same load.
     - weights bench at tt (systematic DNL).
   * - S3
     - DNL and INL taken per pair discard the offset between the pairs.
     - serious
     - The weights bench keeps each pair's code-0 level and takes DNL for
       adjacent codes on the same and on opposite pairs against one common
       endpoint line. Switch mismatch of the P3 path is not seen from the
       wait phase.
     - weights bench, dnl_lsb over both pairings. P3 mismatch is listed as
       pending.
   * - L1
     - At ss_cold a P2 that starts with 591 mV between Ca's and Cb's tops
       ends with 0.85 mV left, a time constant near 2.7 ns against the
       1.7 ns budget, which is the whole 1.99 radix and -4.18 LSB of DNL.
     - serious
     - Join switch 1.5 um (was 0.42 um), switches to VREF on the top and
       bottom plates 4 um (the P1 loop had 2.4 ns), and a transmission
       gate that lets boot_bottom settle within P2 (failure notes 19 to
       21). The weights bench prints the worst P2 and P1 residues.
     - weights bench at ss_cold, nominal seed, schematic: carry DNL
       -4.18 LSB before and 0.69 LSB with the present array, P1 residue
       8e-4 before and 4e-4 after. The P2 residue reads 2e-3 at the bench's
       tolerance, where the trapezoidal rule rings by about 0.4 mV between
       the joined tops, and 2.5e-5 with gear integration on an earlier
       variant, so it is not a settled figure. On the extracted array the
       join switch was still on when P1 began, because its bootstrap's
       drawn control nets and clkgen's phase lines were slow (failure note
       33). Its turn-off is now ordered by logic and its gate discharge is
       six times wider (failure note 40). With the carry codes converted
       themselves (failure note 39) the extracted array gives 0.83 LSB at
       tt on its own bench (``signoff sim signoff/array.toml array_weights
       --corner tt``), where it gave 13.1 LSB before the wider discharge.
       Open: the CI run's figures over the corners and seeds are in
       ``signoff/pending``.
   * - L2
     - Over 20 seeds at tt the carry DNL spread from 0.21 to 1.20 LSB, with
       a pair offset of sigma 0.31 LSB and about 0.05 LSB of spread on every
       weight, far above what the capacitors' 466 ppm predicts.
     - serious
     - Part of the spread is the simulator's own: at reltol 3e-4 a node near
       1 V settles anywhere within about 0.3 mV, and the full deck's carry
       DNL moved by 0.05 LSB and its bootstrap voltage by 0.12 V between
       3e-4 and 3e-5 on one seed (failure note 30). The array-only deck
       now runs at 3e-5. The pair offset and the spread have not been
       separated into simulator and circuit parts yet.
     - dnl_carries row over 20 seeds (open).
   * - L3
     - In the top bench the first conversion of each pair sat about 0.5 mV
       below later conversions of the same code, and the weights bench hid
       that with two warm-up conversions.
     - serious
     - The warm-up conversions are gone: the weights bench converts code 0
       on each pair first and last and prints first_conversion_lsb. The
       top-bench offset was a memory of the previous output held on the
       OTA inputs, which now reset to VREF between output phases (failure
       note 23).
     - first_conversion row (at most 0.1 LSB, 20 seeds) and the array's
       own first_conversion_drawn row. A top run with codes 0 and 1023
       three times each gave code 0 within 0.02 mV and code 1023 within
       0.07 mV of each other after the reset. CI run of commit 90c07f8:
       0.0006 to 0.093 LSB over the 20 seeds at tt (schematic), met.
   * - L4
     - The bootstrap devices reach 2.01 V over the seeds at tt and 2.05 V
       at ff_hot against the 1.95 V rating.
     - serious
     - The gate's discharge stops a threshold above ground, x stays low
       until boot_bottom is grounded, and the transmission gate closes only
       after the gate has joined boot_top (failure notes 22 and 24). Kicks
       of about 0.1 V on the weakly held nodes at turn-on (x, ton, tonb,
       the replica's x) remain.
     - bootstrap_rating row (weights bench, 20 seeds at tt): 2.02 to
       2.07 V in an earlier CI run, worst between the replica's x and
       ground, which the four-fold inverter of the replica's reset kicked
       above VDD. The replica now turns on through an inverter with a
       starved pull-up, and RA ends on the narrow window so that it is on
       before the first share (failure note 38). CI run of commit 90c07f8:
       1.937 to 1.9496 V over the 20 seeds at tt (schematic), met. The
       array's own row over the corners is in ``signoff/pending`` while it
       is open.
   * - L5
     - Tracking at ff_hot put the full scale 2.5 % short and code 512
       2.7 mV high (function 2.66 LSB).
     - serious
     - The top bench now prints the droop of the held units and the drift
       of the OTA inputs. The droop showed Cb lifted by 11 to 35 mV through
       the replica's x-lift PMOS (failure note 13). The replica's charging
       paths are cut from VDD outside the accumulator reset, and the cut
       device, the join's x-lift PMOS and both precharge PMOS devices are
       0.3 um long, because at 0.15 um they leaked nanoamperes with their
       gate on their source (failure note 37).
     - top bench at ff_hot in tracking (schematic): fit 2.66 LSB before and
       0.33 LSB after the first fix. With the live MODE change the CI run
       gave 2.15 and 2.51 LSB from a 0.46 % gain step between the speeds,
       and after note 37 the same bench gave 0.82 LSB with the full scale
       within 0.3 mV in both speeds (``signoff sim ... top --corner ff_hot
       --at mode=1``).
   * - L6
     - ``make run`` in a fresh clone stopped at ``import matplotlib``.
     - minor
     - The Makefile's ``packages`` target installs the Python packages the
       project imports, and ``run``, ``test`` and ``signoff`` depend on it.
     - ``make run`` in a fresh clone with an empty HOME, exit 0.
   * - L7
     - The weights bench is the longest run of CI, 4 to 10 minutes a seed.
     - minor
     - The array-only deck on corner-measured phases takes about 2 minutes
       but lies 0.24 LSB from the full deck at ss_cold, outside the
       0.02 LSB that a replacement must meet, so the weights bench still
       runs array and clkgen (R5). No solver setting of the full deck was
       found that is faster and keeps its figures within 0.02 LSB, so it
       keeps the trapezoidal rule at reltol 3e-4 (failure note 34). The
       trials on the nominal seed, each the present deck with one change,
       gave the carry DNL below (schematic, ngspice CPU seconds on one
       thread).

       ==================================  =======  =======  =======  ==========
       Setting                             Corner   Present  New      Time (s)
       ==================================  =======  =======  =======  ==========
       trtol 20                            tt       1.144    1.570    307 to 166
       trtol 20                            ss_cold  0.689    2.342    298 to 165
       trtol 20                            ff_hot   1.560    1.757    290 to 180
       chgtol 1e-13                        tt       1.144    13.59    307 to 136
       xmu 0.45                            tt       1.144    0.939    307 to 274
       gear (maxord 2), trtol 50           tt       1.144    0.955    307 to 178
       gear (maxord 2), trtol 50           ss_cold  0.689    1.001    298 to 165
       gear (maxord 2), trtol 50           ff_hot   1.560    28.50    290 to 198
       gear (maxord 2)                     tt       1.144    1.028    307 to 379
       bypass off                          tt       1.144    1.107    307 to 379
       reltol 3e-5                         tt       1.144    1.068    307 to 586
       reltol 3e-5                         ss_cold  0.689    0.561    298 to 616
       reltol 3e-5                         ff_hot   1.560    1.660    290 to 589
       reltol 1e-5                         tt       1.144    1.054    307 to 905
       ==================================  =======  =======  =======  ==========

       Each CI run simulates the full deck 20 times (weights bench, five
       to six minutes a seed), a 2.2 us run of it with three codes 29
       times for the phase edges (35 to 46 s each), and the array deck
       29 times (model bench 20, agree bench 6, the drawn array's bench 3,
       132 to 147 s each on the schematic).
     - CI wall time printed by ``.ci/run``: 3850 s on the clean-clone run
       of commit d51132b, eight cores, nothing else running. Open.
   * - L8
     - The drawn array's LSB was 0.964 mV at tt, 18 % short.
     - serious
     - Narrower top-plate tracks (failure note 41).
     - ``full_scale_drawn``, extracted: 0.972 mV at tt. Open.

2 Crossings
===========

The locked corners pair slow transistors with the cold end, the low supply
and high passives, and fast transistors with the hot end, the high supply
and low passives. Each crossing below turns one part of a locked corner the
other way. The shortest testbench of every block ran once at each crossing,
outside CI, on the schematic with the nominal seed (``make crossings``).
That target writes a configuration of its own into ``build/crossings/``,
which includes the same locked limits and adds the crossings as corners, so
signoff judges every figure against its own row. The weights bench's rows
run with mismatch seeds at the typical corner alone, and the configuration
holds a copy of each on the nominal seed with the same bound
(``dnl_carries_nominal``, ``first_conversion_nominal`` and
``bootstrap_rating_nominal``). The crossings ran on the array and clock
driver as they stood before the changes of failure note 33, which reordered
the bootstrap's turn-off and strengthened clkgen's drivers, and have not
been run again since. The crossings are defined in the table below.

.. list-table::
   :header-rows: 1
   :widths: 26 30 10 10 10 14

   * - Crossing
     - Turned from the locked corner
     - Process
     - VDD (V)
     - Temp (C)
     - Passives
   * - ss_hot
     - ss_cold, to the hot end
     - ss
     - 1.71
     - 85
     - high
   * - ff_cold
     - ff_hot, to the cold end
     - ff
     - 1.89
     - -20
     - low
   * - ff_hot_low_vdd
     - ff_hot, to the low supply
     - ff
     - 1.71
     - 85
     - low
   * - ff_hot_passives_high
     - ff_hot, to high passives
     - ff
     - 1.89
     - 85
     - high
   * - ss_cold_passives_low
     - ss_cold, to low passives
     - ss
     - 1.71
     - -20
     - low

Every run left its folder as ``build/crossings/BENCH.CROSSING/spec/BENCH/``
and its printed figures in ``build/crossings/BENCH.CROSSING.log``. Each run
is one call of ``signoff sim build/crossings/crossings.toml BENCH --corner
CROSSING --samples 0 -j 1``, with ``--at mode=0,1`` for the top bench.
The loop, noise and top benches ran in both modes, and two figures in a
cell are mode 0 (acquisition) / mode 1 (tracking). The noise row fixes the
temperature at 85 C, so the noise deck ran at 85 C at every crossing. The
top bench takes the routed sequencer's fastest clock-to-output delay above
1.85 V and its slowest below, so the fastest delay served at ff_cold and
ff_hot_passives_high and the slowest at the other three. The results are
given in the table below. Every figure comes from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 18 9 9 11 11 11 11 11 9

   * - Figure (row)
     - Limit
     - Run
     - ss_hot
     - ff_cold
     - ff_hot_low_vdd
     - ff_hot_passives_high
     - ss_cold_passives_low
     - Status
   * - loop.dm_pm_deg (phase_margin)
     - >= 60 deg
     - loop
     - 82.1 / 83.1
     - 82.6 / 83.8
     - 83.2 / 84.0
     - 84.9 / 85.2
     - 71.0 / 80.5
     - met
   * - loop.cm_pm_deg (cmfb_stability)
     - >= 45 deg
     - loop
     - 70.9 / 76.2
     - 74.6 / 80.0
     - 74.1 / 79.0
     - 75.8 / 79.3
     - 69.9 / 77.4
     - met
   * - noise.vn_uvrms at 85 C (noise, estimate)
     - <= 500 uV
     - noise
     - 153 / 319
     - 152 / 322
     - 153 / 325
     - 152 / 319
     - 154 / 321
     - met
   * - weights.dnl_lsb (dnl_carries_nominal)
     - <= 0.5 LSB
     - weights
     - 0.90
     - 2.14
     - 1.43
     - 1.02
     - 0.92
     - missed at all five
   * - weights.boot_vmax_v (bootstrap_rating_nominal)
     - <= 1.95 V
     - weights
     - 1.91
     - 2.08
     - 1.89
     - 2.09
     - 1.91
     - missed at ff_cold and ff_hot_passives_high
   * - weights.first_conversion_lsb (first_conversion_nominal)
     - <= 0.1 LSB
     - weights
     - 0.010
     - 0.086
     - 0.004
     - 0.002
     - 0.001
     - met
   * - top.fit_err_lsb (function)
     - <= 1 LSB
     - top
     - 0.41 / 0.04
     - 0.66 / 0.59
     - 0.59 / 0.61
     - 0.55 / 0.83
     - 0.58 / 0.65
     - met
   * - top.settle_lsb (settling)
     - <= 0.5 LSB
     - top
     - 0.17 / 0.32
     - 0.11 / 0.21
     - 0.18 / 0.10
     - 0.26 / 0.46
     - 0.12 / 0.17
     - met
   * - top.cm_err_mv (cm_settling)
     - <= 10 mV
     - top
     - 0.8 / 4.9
     - 1.4 / 5.3
     - 1.6 / 7.6
     - 1.3 / 8.1
     - 2.3 / 5.4
     - met

The function_typical row reads the same figure as function and gave the
same values. Every block worked at every crossing. The loop and noise
decks found the transient's bias within 0.5 mV at the cold crossings,
1.3 mV at ss and 85 C and 3.5 mV at ff and 85 C, under the 5 mV above
which they print no figure. The array converted, and the whole circuit
converted its codes in both modes.
Two rows were missed, and failure notes 31 and 32 give their causes. The
carry DNL is the radix error that the locked corners show too, and the
bootstrap rating is exceeded at both 1.89 V crossings by a kick of the
grounding device's gate. Neither is mended. Tracking at
ff_hot_passives_high comes closest to a limit among the rows that were met,
with 0.46 LSB of settling and 0.83 LSB of fit error. A second pass of the
top bench in mode 0 gave the same figures to the last printed digit.
