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
       at once when MODE falls. The stripes that the bias switch cuts in
       the OTA and the bias block are switched at their drains, and MOS
       dummies on VCMFB, VBP, IBIAS and VBN take back their gate charge,
       so a switch leaves no charge on VCMFB (failure note 31).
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
       before the fix shows too (failure note 31). Open at ff_hot.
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
       variant, so it is not a settled figure. Open, because the carry DNL
       is still 1.14 LSB at tt and 1.56 LSB at ff_hot on the schematic and
       the extracted array does not convert.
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
       0.07 mV of each other after the reset.
   * - L4
     - The bootstrap devices reach 2.01 V over the seeds at tt and 2.05 V
       at ff_hot against the 1.95 V rating.
     - serious
     - The gate's discharge stops a threshold above ground, x stays low
       until boot_bottom is grounded, and the transmission gate closes only
       after the gate has joined boot_top (failure notes 22 and 24). Kicks
       of about 0.1 V on the weakly held nodes at turn-on (x, ton, tonb,
       the replica's x) remain.
     - bootstrap_rating row (weights bench, 20 seeds at tt) and
       bootstrap_rating_drawn (array bench, every corner). Open.
   * - L5
     - Tracking at ff_hot put the full scale 2.5 % short and code 512
       2.7 mV high (function 2.66 LSB).
     - serious
     - The top bench now prints the droop of the held units and the drift
       of the OTA inputs. The droop showed Cb lifted by 11 to 35 mV through
       the replica's x-lift PMOS (failure note 13). The replica's charging
       paths are now cut from VDD outside the accumulator reset.
     - top bench at ff_hot in tracking: fit 2.66 LSB before and 0.33 LSB
       after the first fix (schematic). The CI figures are in the README.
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
       runs array and clkgen (R5).
     - CI wall time printed by ``.ci/run``, in the README with the load.
