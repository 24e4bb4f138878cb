=====================
kavringtune datasheet
=====================

1 Description
=============

kavringtune is a 10-bit fully differential switched-capacitor DAC for
SKY130 that sets the heater drive of one microring modulator. It runs from
one 1.8 V supply and converts a code every 24 clock cycles, at 1 MS/s in
acquisition or at 125 kS/s in tracking, where the OTA bias is cut by eight.

Conversion is quasi-passive and pipelined. On each side four equal 0.82 pF
MIM units (cap_mim_m3_1, four 10 x 10 um sub-units each) work as two pairs
A and B. One pair converts the new code serially, LSB first, by charging
its bit capacitor Ca to VREF or to ground and sharing it with the
accumulator Cb, while the other pair sits in the feedback path of a
folded-cascode OTA and holds the output. At cycle 18 the pairs swap, so the
converted charge is placed directly across the OTA (direct charge transfer)
and the output settles into the 1 pF load per side. The join switch
between Ca and Cb is a bootstrapped NMOS, and Cb's top plate carries a
replica of its bootstrap so that both sides of every share see the same
load.

The blocks are shown below. The sequencer is SystemVerilog, and every
analog block is hand-written SPICE.

.. code-block:: text

     DIN[9:0] RST_N MODE        CLK
           |                     |
     +-----v-----+  CONV XFER  +-v------+  switch gates  +---------------+
     | sequencer |------------>| clkgen |--------------->|     array     |<-- VREF
     |  (SV)     |  RSTACC BIT +--------+                | pairs A, B    |
     +-----------+                                       | per side      |
                                             VIN+/VIN- <-|  bottoms      |
     IBIAS -->[ bias ]--VB*-->[  ota   ]<----------------+  tops  ------>|--> VOUTP/VOUTN
                                 ^   |                                   |    (1 pF each)
     VCM  --->[ cmfb ]--VCMFB----+   +-- VOUTP/VOUTN --------------------+

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Block
     - Contents
     - Key sizes
   * - array
     - Eight units of four MIM sub-units, top and bottom switches,
       bootstrapped join switch and its replica per pair and side, output
       switches, OTA input reset, VREF decoupling
     - unit 0.82 pF, switches to VREF 4 um, join switch 1.5 um, about
       5 pF of VREF decoupling
   * - ota
     - PMOS-input folded cascode, every current source in stripes of
       0.125 uA, seven of eight fingers cut in tracking
     - 16 uA tail and 8 uA per output branch (32 uA), 4 uA in tracking
   * - cmfb
     - Switched-capacitor common-mode feedback on the NMOS folding sinks,
       refreshed every cycle from VCM
     - referred to the bias block's replica sink (vbn)
   * - bias
     - High-swing cascode mirror from IBIAS, legs cut by eight in tracking
     - four legs of 1 uA (0.125 uA in tracking)
   * - clkgen
     - Non-overlapping three-phase driver of inverters and NOR latches,
       control latches, per-pair gating, bit steering and bootstrap drive
     - four-fold drivers on the array's phase lines
   * - sequencer
     - 0 to 23 cycle counter, DIN latch and LSB-first shift, pair toggle,
       phase requests, MODE synchroniser, clock gate of the flops that
       idle in cycles 11 to 23
     - sky130_fd_sc_hd, routed by the OpenROAD flow

2 Pins
======

The IP has the pins below. In every testbench the analog references come
through a real source impedance and the logic inputs through 1 kOhm with
0.5 ns edges.

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 48

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
     - one supply for the analog blocks and the sequencer
   * - VREF
     - input
     - 0.600 V
     - full-scale reference, differential full scale is +-VREF
   * - VCM
     - input
     - 0.900 V
     - output common mode
   * - IBIAS
     - input
     - 2 uA into the pin
     - reference current of the bias mirror
   * - CLK
     - input
     - 24 MHz or 3 MHz
     - conversion clock, 24 cycles per conversion
   * - MODE
     - input
     - logic
     - 0 for acquisition (1 MS/s), 1 for tracking (125 kS/s, OTA bias / 8)
   * - RST_N
     - input
     - logic, active low
     - asynchronous reset of the sequencer
   * - DIN[9:0]
     - input
     - logic
     - code, taken at the rising CLK edge that starts a conversion
   * - SYNC
     - output
     - logic
     - high in cycle 0 of every conversion, after DIN has been taken
   * - VOUTP, VOUTN
     - output
     - 0.6 to 1.2 V each (array's schematic), about 0.65 to 1.15 V with the
       drawn array
     - differential output into 1 pF per side; the drawn array's full scale
       falls short of the specification (section 3.1)

3 Operation and timing
======================

3.1 Conversion
--------------

Cycle numbers count rising CLK edges from the start of a conversion, and
edge k starts cycle k. The sequencer changes its requests on the rising
edge, and clkgen takes BIT, CONV and RSTACC through latches that open only
after phase 1 has ended, so no bit changes while it is being placed. One
pair goes through the phases below over two conversions. Every unit's
bottom plate only ever sees VREF, ground or the OTA's virtual ground, which
sits at VREF.

.. list-table::
   :header-rows: 1
   :widths: 10 28 34 28

   * - Phase
     - When
     - Closed switches
     - Result
   * - RA
     - cycle 0, CLK low
     - Cb top and bottom to VREF
     - accumulator cleared
   * - P1
     - cycles 0 to 9, CLK low
     - Ca top to VREF, Ca bottom to ground or VREF by the bit
     - bit k on Ca
   * - P2
     - cycles 1 to 10, CLK high
     - Ca and Cb tops joined, all bottoms to VREF
     - charge shared
   * - wait
     - cycle 10 low to cycle 18
     - Ca and Cb bottoms to VREF
     - converted value held
   * - P3
     - cycle 18 to cycle 18 of the next conversion
     - both tops to the output, both bottoms to the OTA input
     - value on the output

On the P side a set bit grounds Ca's bottom plate, and on the N side a
clear bit does, so the N side converts 1023 - code. The ideal transfer is
VOUTP - VOUTN = VREF (2 code - 1023) / 1024, one LSB is 1.172 mV, and the
top plates stay between 0.6 V and 1.2 V. The top-plate parasitics scale
the full scale by C / (C + Cp). On the array's schematic the LSB of the
endpoint line is 1.144 mV at tt (table 4.6). The drawn array's full scale
falls short of the specification: each of its top plates carries about
175 fF of wiring, and its LSB is 0.972 mV at tt, 0.992 mV at ss_cold and
0.953 mV at ff_hot (``signoff run signoff/array.toml`` on the layout of
commit 23851f3, extracted array, nominal seed), against 1.172 mV.

3.2 Pipeline latency
--------------------

A code reaches the output 18 cycles after it is taken and is read as
settled one conversion after it is taken, as the table below gives. The
output then holds it until the next code's output phase begins.

.. list-table::
   :header-rows: 1
   :widths: 44 16 20 20

   * - Event
     - Cycles
     - 24 MHz
     - 3 MHz
   * - DIN taken, SYNC rises
     - 0
     - 0
     - 0
   * - last share ends (P2 of cycle 10)
     - 10.5
     - 0.438 us
     - 3.50 us
   * - output phase starts (pairs swap)
     - 18
     - 0.750 us
     - 6.00 us
   * - output read as settled, 1 ns before edge 0 of the next conversion
     - 24
     - 1.000 us
     - 8.00 us
   * - output phase ends
     - 42
     - 1.750 us
     - 14.0 us

3.3 Modes
---------

MODE selects the OTA and bias current. The sequencer synchronises MODE in
two flip-flops and cuts the bias only at cycle 0, so MODE must be high
before edge 22 for the cut to start at the next conversion, and a later
rise cuts the bias one conversion later. CLK must slow to 3 MHz within the
conversion in which MODE rises, because the next conversion may already
run on one eighth of the current. The top bench raises MODE half a cycle
before edge 22 and slows CLK from cycle 23 on.

A falling MODE restores the bias at once through the raw pin, without
waiting for the synchroniser (lowbias is MODE ANDed with the synchronised
cut). The top bench drops MODE half a cycle after edge 22 of a slow
conversion and speeds CLK up from the next cycle 0. In the design review's
run at tt the bias returned 3.2 ns after MODE fell (kavringtune design
review, R10). Every top run of the sign-off ends with one such change, and
its conversions are judged by the function, settling and cm_settling rows.

3.4 Reset and power-up
----------------------

RST_N resets the sequencer asynchronously. While it is low every
conversion switch is open and pair A stays in the feedback path, so the OTA
loop is closed from power-up. The first rising CLK edge after RST_N rises
starts a conversion on pair B, whose code reaches the output at its
edge 18, and SYNC marks every conversion from then on. No block is
self-biased, since all bias comes from IBIAS, so the IP has no start-up
circuit. Every top run starts from a supply, reference and IBIAS ramp of
1 us with no operating point and releases RST_N at 2 us, so power-up is
part of every function run.

4 Electrical characteristics
============================

4.1 Operating conditions
------------------------

The figures in this section hold under the conditions below, which are
those of the testbenches.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 8 28

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - Supply VDD
     - 1.71
     - 1.8
     - 1.89
     - V
     -
   * - Temperature
     - -20
     - 27
     - 85
     - C
     - the noise row runs at 85 C
   * - VREF
     -
     - 0.600
     -
     - V
     - through 100 Ohm
   * - VCM
     -
     - 0.900
     -
     - V
     - through 100 Ohm
   * - IBIAS into the pin
     -
     - 2
     -
     - uA
     - source with 10 MOhm across it
   * - CLK, acquisition
     -
     - 24
     -
     - MHz
     - 0.5 ns edges through 1 kOhm
   * - CLK, tracking
     -
     - 3
     -
     - MHz
     -
   * - Load per output
     -
     - 1
     -
     - pF
     - gate of a pfet_01v8 of 20 x 5.7 um

The sign-off runs at the three corners below. The mismatch rows run 20
fixed seeds at tt.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Corner
     - Process
     - VDD (V)
     - Temp (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.71
     - -20
     - high
   * - ff_hot
     - ff
     - 1.89
     - 85
     - low

.. include:: datasheet_tables.rst

5 Typical performance curves
============================

Every curve below is drawn by ``make datasheet-plots`` from the run folders
of the same sign-off run as section 4, whose commit each picture names. The
script recomputes each curve's figure from the saved levels or waveform and
refuses to draw it if that figure differs from the one the run printed.

5.1 Transfer, DNL and INL
-------------------------

The curve below gives the levels, DNL and INL of every code on both pairs
for the seed with the worst INL. It comes from the model with that seed's
bit weights, which the model bench simulates on the array's schematic,
and the INL is taken against one endpoint line through both pairs. The
dotted lines are the INL row's limit. The weights bench converts only
code 0, the one-hot codes and code 1023, so the seed with the worst carry
DNL in the full deck (table 4.3) has no transfer curve of its own.

.. image:: linearity_worst_seed.png
   :alt: levels, DNL and INL of the worst seed

5.2 Output spectrum
-------------------

The curve below gives the spectrum of the SFDR row's full-scale tone (67
cycles in 4096 points) for the seed with the worst SFDR, from the model.
The dotted line lies at the SFDR below the tone. The model carries no
noise and no settling residue, so the floor is the tone's rounding to
10 bits.

.. image:: sfdr_spectrum.png
   :alt: output spectrum of the SFDR tone

5.3 Settling in each mode
-------------------------

The curve below gives the step from code 0 to code 1023 in each mode, from
the top bench at tt on the schematic. The lower plots give the output
against the level it holds 1 ns before its output phase ends, with the
settling row's band of 0.5 LSB. The dashed line is where the settling row
reads the output.

.. image:: settling_modes.png
   :alt: full-scale step in acquisition and in tracking

In both modes the differential output dips shortly after every rising CLK
edge of the output phase and returns within the cycle, by about 20 LSB at
code 1023 in this run. The settling and function rows read the output
1 ns before a rising edge, after the return. Averaged over the hold, the
output at code 1023 lies a few LSB nearer to mid-scale than the level that
the rows read (the picture gives both figures). No row judges this dip or
the average.

5.4 Power by source
-------------------

The curve below splits the power row of each mode by the source that
feeds it, from the power bench at tt on the schematic, averaged over
whole conversions, with the sequencer's OpenSTA estimate. The VCM source
takes a little power back from the IP. These figures come from the array's schematic,
which carries none of the drawn array's wiring. With the drawn array the
switch drivers draw more, and the 20 uW tracking stretch is missed.

.. image:: power_sources.png
   :alt: power by source in each mode

6 Layout
========

Only the array is drawn, by the klayout.db script in ``layout/``, which
takes every device size from the array's schematic. Each side's 16
sub-units sit in one row in an order that is mirror-symmetric about the
row centre, so each unit and each pair have their centroid there, and the
N side mirrors the P side about the centre line. A ring of dummy sub-units
with both plates on VREF surrounds the matrix, and a met4 guard on VREF
fills it between the top plates. The top-plate tracks run at met2's least
width between VREF guard tracks under a VREF met3 plane. The switches sit in a row beside the
routing channel, and the bootstrap core is one cell, placed as drawn for
the join bootstrap and mirrored for the replica. The picture below is made
by ``make layout-picture``.

.. image:: array_layout.png
   :alt: drawn array

The drawn array passes KLayout and Magic DRC and matches its schematic in
Magic and netgen (``signoff run signoff/array.toml``). The table below
gives the extracted top-plate figures of the present layout from ``make
array-report``. Extraction is of capacitance only and has no corner.

.. list-table::
   :header-rows: 1
   :widths: 30 20 12 12 26

   * - Figure
     - Bound
     - Pair A
     - Pair B
     - Source
   * - C_ab, top plate to top plate
     - below 0.05 fF
     - 0.015 fF
     - 0.010 fF
     - extracted layout
   * - Cpa - Cpb
     - -3.5 +- 0.15 fF
     - -3.50 fF
     - -3.50 fF
     - extracted layout
   * - Cpa
     -
     - 174.93 fF
     - 174.94 fF
     - extracted layout
   * - Cpb
     -
     - 178.44 fF
     - 178.44 fF
     - extracted layout

Cb's top carries 3.5 fF more than Ca's on purpose, to take out the part of
the join bootstrap's charge that depends on the tops' level and that the
replica does not match at tt (kavringtune design failures, notes 33 and
40). The array covers 78132 um2.

The drawn array's own configuration judges the extracted array on the
nominal seed at every corner (table 4.5). Its run on the present layout
(``signoff run signoff/array.toml`` on the layout of commit 23851f3) gave
the figures below.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 12 20

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - ``dnl_carries_drawn``
     - at most 0.5 LSB
     - 0.33
     - 15.47
     - 4.47
     - missed at ss_cold and ff_hot
   * - ``bootstrap_rating_drawn``
     - at most 1.95 V
     - 1.92
     - 1.86
     - 2.00
     - missed at ff_hot
   * - ``first_conversion_drawn``
     - at most 0.1 LSB
     - 0.005
     - 0.004
     - 0.002
     - met
   * - ``full_scale_drawn``
     - at least 1.055 mV
     - 0.972
     - 0.992
     - 0.953
     - missed

The DAC's benches simulate the array's schematic, because the whole
circuit on the extracted array has not yet met its rows (section 8).

7 Integration notes
===================

References. VREF and VCM are taken from the bench through 100 Ohm, and the
array holds about 5 pF of VREF decoupling of its own, which keeps the P1
and P2 loops fast. VREF feeds the charge of the bit capacitors and draws
under 1 uW at 1 MS/s, and VCM only refreshes the CMFB capacitors. IBIAS
must be a current source of 2 uA, and every bias voltage inside follows
it.

Clock. CLK sets the conversion rate directly, 24 cycles a conversion, and
the clock driver makes every phase from its two edges. The benches drive
it with a duty cycle of 50 %. DIN, MODE and RST_N are expected from registers on
the same CLK, and the sequencer's flow takes them 0.3 ns to 4.0 ns after
the rising edge. The routed sequencer's clock-to-output delay (table 4.6)
is part of every top run, the slowest at tt and ss_cold and the fastest at
ff_hot. The mode change needs the clock order of section 3.3.

Reset. The top bench releases RST_N half a cycle before a rising edge,
after the supply, reference and IBIAS ramps have ended, and the
sequencer's flow times its release like the other inputs. The first code
appears at edge 18 of the first conversion, and until then pair A stays in
the feedback path.

Noise. The noise row is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in transient. The noise bench runs
``.noise`` of the charge-transfer loop from 1 Hz to 1 MHz at the bias of a
transient of the same deck and corner, and adds the sampled kT/C of a
0.82 pF unit taken as 2kT/C, as a root sum of squares (both parts are in
table 4.6). Noise folded into the band by the clocked switches is not
counted. The bench runs at 85 C at every corner.

Load. The output stage is designed for the heater driver's pfet input
stage of 1 pF per side and is stable with it (table 4.2). Note that the
output dips after every clock edge (section 5.3), so a load that samples
the output must take it late in the cycle.

8 Verification status
=====================

The figures of section 4 come from ``signoff run`` on both configurations,
which CI runs on every landing. The DAC's configuration simulates the
whole circuit and every block as transistors on the array's schematic at
all three corners, and the drawn array's configuration simulates its
extracted netlist. Each row in ``signoff/pending`` stands open until it is
met, and the ones that the run of section 4 missed are listed below with
their reasons.

- dnl_carries: 0.50 to 1.39 LSB over the 20 seeds at tt, 19 above
  0.5 LSB. With the carry codes converted the bench reads the array's
  departure from superposition, and the join bootstrap's level-dependent
  charge is matched by the replica only in part (kavringtune design
  failures, notes 39 and 40).
- dnl_carries_drawn: met at tt (0.33 LSB), 15.47 LSB at ss_cold and
  4.47 LSB at ff_hot, where code 512 lies far from 511.
- bootstrap_rating_drawn: 2.00 V at ff_hot between the join's x and
  ground, where the 1.89 V supply leaves 0.06 V of headroom.
- full_scale_drawn: 0.953 to 0.992 mV against at least 1.055 mV, because
  each top plate carries about 175 fF of wiring (note 41).
- model_agreement: 0.598 LSB at ss_cold in acquisition. The model builds
  its codes from one-hot levels, which the array does not obey, and has
  no output-stage settling.

The following parts are not built or not run yet. The DAC's benches
simulate the array's schematic; the whole circuit on the extracted array
missed settling at tt (0.70 LSB) on an earlier layout (note 36). The
model's settling residue and noise are zero. The planted Cb slip runs only
under ``signoff run --release``, since its 20-seed rerun of the inl row
would take CI past its limit. Switch mismatch of the output phase is not
seen by the weights bench, which reads the wait phase. The crossings of
the design review have not been run on the present circuits. A dip of
about 21 LSB after each CLK edge of the output phase is not judged by any
row. A clean-clone CI run of commit 0d7bbd1 took 3926 s against the
30-minute aim.
