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
       0.016 fF and 0.010 fF, Cpa - Cpb -0.003 fF and -0.008 fF for pairs
       A and B. The dnl_carries_drawn row on the extracted array is not run
       yet.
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
     - Shift register clocked only in cycles 0 to 10 through a clock gate.
     - power bench with the OpenSTA estimate.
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
       at once when MODE falls.
     - sequencer testbench. The live MODE change in the top bench is not
       built yet and is listed as pending.
   * - S1
     - Clocked by CLK, the control latches open on the very edge that ends
       P1, so a bit that wins the race reaches Ca's bottom plate (about 40
       LSB at code 256).
     - serious
     - The latches open on the ungated phase 2, which rises only after the
       last phase 1 tap has fallen.
     - top bench at every corner, with the routed sequencer's slowest
       clock-to-output delay (2.92 ns) at tt and ss_cold and its fastest
       (0.77 ns) at ff_hot, as the flow bench prints them.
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
