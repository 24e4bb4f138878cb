# kavringtune

kavringtune is a 10-bit fully differential switched-capacitor DAC IP for
SKY130. It sets the heater of a microring modulator in a silicon-photonic
transceiver, where dozens of channels sit beside the SerDes logic, so it is
built for microwatts. Conversion is a quasi-passive pipelined charge-sharing
DAC: on each side four equal 0.82 pF MIM units work as two ping-ponged pairs,
charged LSB first and halved by successive charge sharing, and a
direct-charge-transfer stage places the converted charge across a
folded-cascode OTA into the 1 pF load. Full scale is +-0.6 V differential
(1 LSB = 1.172 mV), one conversion takes 24 clock cycles, and a pin selects
1 MS/s (acquisition) or 125 kS/s with the OTA bias cut by eight (tracking).

```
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
```

## 1 Results

The table below gives the figures of the CI run (`signoff run
signoff/kavringtune.toml`, which `.ci/run` calls) on a clean clone. That
run simulated the array's schematic, so every transistor figure in these
tables comes from the schematic, and the model figures come from the
real-number model with bit weights simulated on the schematic. The array
is drawn and judged on its extracted netlist by its own configuration,
whose figures follow the layout below. Mode 0 is acquisition (1 MS/s) and
mode 1 tracking (125 kS/s). Two figures in a corner's column are mode 0 /
mode 1. Every top run ends with one live MODE change (MODE rises in the
acquisition run and falls in the tracking run), and the conversions after
it are judged with the others.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function (top.fit_err_lsb) | 1 LSB | 0.52 / 0.49 | 0.45 / 0.45 | 2.15 / 2.51 | missed at ff_hot (the gain step between the modes), function_typical met |
| settling (top.settle_lsb) | 0.5 LSB | 0.26 / 0.45 | 0.25 / 0.11 | 0.23 / 0.12 | met |
| cm_settling (top.cm_err_mv) | 10 mV | 3.9 / 5.7 | 3.5 / 5.1 | 4.9 / 6.1 | met |
| phase_margin (loop.dm_pm_deg) | 60 deg | 78.0 / 84.6 | 67.2 / 82.5 | 81.3 / 85.8 | met |
| cmfb_stability (loop.cm_pm_deg) | 45 deg | 65.5 / 76.3 | 62.2 / 71.4 | 70.6 / 79.8 | met |
| noise at 85 C (noise.vn_uvrms, estimate) | 500 uV | 153 / 321 | 154 / 321 | 152 / 317 | met |
| model_agreement (agree.err_lsb) | 0.5 LSB | 0.52 / 0.51 | 0.64 / 0.48 | 0.61 / 0.71 | missed at five points |
| power_acquisition (power.total_uw) | 180 uW | 171.5 | | | met (power bench run below) |
| power_tracking (power.total_uw) | 30 uW (stretch 20) | 22.5 | | | met, stretch missed (power bench run below) |

The mismatch rows run 20 fixed seeds at tt. The weights bench simulates
the array with clkgen, and the model bench takes each seed's weights from
the array alone, driven by clkgen's phases as a short clkgen run of the
same corner and seed measures them.

| Row | Limit | Worst seed | All seeds | Status |
|---|---|---|---|---|
| dnl_carries (weights.dnl_lsb, transistors) | 0.5 LSB | 4.62 | 0.47 to 4.62 | missed in 19 seeds |
| first_conversion (weights.first_conversion_lsb, own row) | 0.1 LSB | 0.51 | 0.0005 to 0.51 | missed in 4 seeds |
| bootstrap_rating (weights.boot_vmax_v, own row) | 1.95 V | 2.07 | 2.02 to 2.07 | missed in every seed |
| inl (model.inl_lsb, model) | 1 LSB | 0.75 | 0.28 to 0.75 | met |
| sfdr (model.sfdr_db, model, stretch) | 64 dB | 66.4 | 66.4 to 76.1 | met |

Seed 10 gives 4.62 LSB of carry DNL in the full weights deck, and its
weights from the array-only deck at reltol 3e-5 give an INL of 0.48 LSB,
so part of that figure may be the full deck's numerical error (failure
note 34).

The planted fault `tests/faults/array_cb_single_plate.patch` draws each
Cb as one 20 x 20 um MIM in place of four 10 x 10 um sub-units. The kit
adds 0.15 um to the width and the length of every MIM, so that Cb holds
about 812 fF against Ca's 824 fF, and the nominal seed's INL rises from
0.25 LSB to 3.93 LSB
(`signoff sim signoff/kavringtune.toml model --corner tt --samples 0` on
a patched and an unpatched copy, model with schematic weights).

The sequencer's own rows run once.

| Row | Limit | Figure | Status |
|---|---|---|---|
| sequencer_bench (seq.failures, Icarus) | 0 | 0 | met |
| sequencer_reset (seq.unknown_outputs, Icarus) | 0 | 0 | met |
| flow_violations (flow.violations) | 0 | 0 | met |
| flow_setup_slack (flow.setup_slack_ns) | 0 ns | 13.23 | met |
| flow_hold_slack (flow.hold_slack_ns) | 0 ns | 0.157 | met |

The noise figure is an estimate, because ngspice has no periodic noise
analysis. It adds the `.noise` output of the charge-transfer loop to the
sampled kT/C of the array taken as 2kT/C.

The power counts every source that feeds the IP and the sequencer's
OpenSTA estimate. That estimate is taken from the routed netlist with its
OpenRCX parasitics (`6_final.v` and `6_final.spef` of the flow), at the
activity of a gate-level run of the same netlist over eight conversions in
each mode. The table below compares it with the estimate of the
synthesised netlist, which has no wires, at the same stimulus (`make
seqpower` and `make seqpower-synth`, tt Liberty).

| Sequencer netlist | Acquisition (uW) | Tracking (uW) |
|---|---|---|
| synthesised | 24.6 | 3.1 |
| routed, with parasitics | 75.0 | 9.4 |

The routed figure is three times the synthesised one because clock tree
synthesis put eleven clkbuf_16 buffers on the clock, two of them delay
buffers that match the free-running registers' clock latency to the gated
shift clock. In acquisition the clock tree draws 50.2 uW of the 75.0 uW,
against 1.6 uW for the clock gate alone in the synthesised netlist. With
the routed estimate the power bench at tt gives 171.5 uW in acquisition
and 22.5 uW in tracking (`signoff sim signoff/kavringtune.toml power
--corner tt`, schematic), which misses the tracking stretch of 20 uW. The
CI run, with the synthesised estimate, gave 121.2 uW and 16.2 uW. That
figure had risen from 113.5 uW to 121.2 uW with clkgen's four-fold
phase-line drivers and the bootstrap's wider gates.

The routed sequencer's clock-to-output delay lies between 0.77 ns
and 2.92 ns, and the top bench runs the sequencer at the slowest at tt and
ss_cold and at the fastest at ff_hot. `signoff/pending` lists every row
not yet met, with its figure and reason, and the parts not built yet.

The differential output of the top bench at tt in acquisition, codes 0,
1023, 512, 511, 255 and 256 from a supply ramp, then MODE rising and code
1023 in tracking (schematic):

![top bench output](doc/top_tt.png)

A clean-clone `.ci/run` with an empty HOME took 4238 s (71 minutes) on
eight cores, with two to four other simulations beside it for most of the
run, against the 30-minute aim. It ended SIGNOFF FAIL on the function row
at ff_hot, which the live MODE change in the top bench missed for the first
time there and which now stands in `signoff/pending`, and SIGNOFF OPEN on
the drawn array. The weights bench's twenty seeds of the array with clkgen
are the longest part, and no solver setting shortens them without moving
their figures (failure note 34).

The array is drawn by `layout/array.py`, a klayout.db script that takes
every device size from `circuits/array.spice`. Each side's 16 sub-units of
10 x 10 um sit in one row, in an order that is mirror-symmetric about the
row centre, so each unit's four sub-units and each pair have their centroid
there. The N side mirrors the P side about the centre line, and a ring of
dummy sub-units with both plates on VREF surrounds the matrix. A met4
guard on VREF fills the matrix between the top plates. In the routing
channel the top-plate tracks run between VREF guard tracks under a VREF
met3 plane, and the top-plate stubs cross it on met4 inside VREF fill. The
switches sit in a row beside the channel, with the Cb side mirroring the
Ca side. The bootstrap core (`ar_boost`) is one cell, placed as drawn for
the join bootstrap and mirrored for the replica, with its own nodes
(gate, boot_bottom, boot_top, x, mid and the discharge diode's knee) routed
inside it and its top-plate descents planned once, so the replica carries
exactly the join bootstrap's wiring. Its isolated p-wells share one deep
n-well whose ring is VDD. The bootstrap's gates and slow stages sit outside
its core, and the NOR that resets the OTA inputs is drawn once on the
centre line beside the connectors. The script refuses a schematic whose
hand-drawn subcircuits hold other devices than it draws, or any device
that it does not draw exactly once.

The drawn array passes KLayout and Magic DRC and matches its schematic in
Magic and netgen, and LVS catches the planted layout fault (`signoff run
signoff/array.toml` on the present layout). The table below gives its extracted
top-plate figures from `make array-report`, which runs `signoff extract`
and `kavringtune/extraction.py`.

| Pair | C_ab (fF) | Cpa (fF) | Cpb (fF) | Cpa - Cpb (fF) |
|---|---|---|---|---|
| pa, na | 0.016 | 182.97 | 187.93 | -4.96 |
| pb, nb | 0.010 | 182.98 | 187.99 | -5.01 |
| bound | 0.05 | | | -5.0 +- 0.15 |

The top-plate figures count every net but the MIM itself: about 41 fF of
wiring to the plate's own bottom plate, which adds to the unit (Ca and Cb
within 0.13 fF), 106 fF to 109 fF to VREF and 36 fF to 39 fF to other
nets, 2.2 fF of it to the output. The total extracted wiring is 6335 fF
and the area 76326 um2. The OTA input's track runs between the supply
tracks, 0.22 fF from the output's, and the top plates rise from the matrix
on met4 over a VREF strip (failure note 36). Three trims are drawn as extra track
length (`TRIM_UM` and `PAIR_TRIM_UM` in the script, about 0.23 fF per
um), and `make array-retrim` prints new lengths from a fresh extraction
whenever the switches or the routing change. Pair A's two top plates
carry a common 106 um track, because pair B's plates run further to its
switches and the bit's lift is C / (C + Cp), so the pairs' loads must be
equal (within 0.04 fF now). Within each pair Cb's top carries 5 fF more
than Ca's. That offset takes out the part of the join bootstrap's charge
that depends on the tops' level and that the replica does not match
(failure note 33), at tt.

The report also gives the extracted total of each own net of the two
bootstrap cores of every pair, which the replica must match. They agree
within 0.016 fF: boot_bottom 19.39 fF, boot_top 12.97 fF, gate 11.19 fF,
x 9.75 fF, mid 5.88 fF and knee 1.97 fF in both cores of both pairs.

The drawn array's own configuration (`signoff run signoff/array.toml`,
run on the present layout after the CI run) passes DRC, LVS, extraction
and its planted fault, and judges the extracted array on the nominal seed
at every corner, as the table below gives.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| dnl_carries_drawn (array_weights.dnl_lsb) | 0.5 LSB | 2.82 | 5.85 | 5.17 | missed |
| bootstrap_rating_drawn (array_weights.boot_vmax_v, own row) | 1.95 V | 2.01 | 1.94 | 2.08 | missed at tt and ff_hot |
| first_conversion_drawn (array_weights.first_conversion_lsb, own row) | 0.1 LSB | 0.006 | 0.027 | 0.007 | met |

Before the repairs of failure note 33 the extracted array did not convert
(28 LSB at tt). With the bootstrap's gate discharge devices six times
wider the same bench gave 0.81, 1.61 and 2.41 LSB, but at that width their
leak into the replica's held gate moved Cb's top over a tracking hold at
ff_hot, so they stay narrow and the join switch opens later. In the whole
circuit the extracted array put code 512 9 LSB off the line until the OTA
input's track was moved away from the output's (failure note 36). On that
layout, with the wide devices, the top bench at tt gave 1.26 / 0.12 LSB off
the line and settled to 0.66 / 0.51 LSB, so the DAC's benches still
simulate the array's schematic.

The picture below is generated by `make layout-picture`.

![array layout](doc/array_layout.png)

## 2 Set-up and use

The project needs the sign-off command `signoff`, which runs every bench
at the corners of the specification and judges each figure against the
locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure is on the pending list
`signoff/pending`.

Two commands do all the set-up on a fresh machine with the SKY130 PDK in
`$PDK_ROOT`, ngspice with d_cosim, Icarus Verilog, Yosys, OpenSTA and the
OpenROAD flow scripts in `$FLOW_HOME`. Each works on its own in a fresh
clone, and each installs the Python packages that the project imports.

```
make run              # the whole circuit at tt: prints the six codes, writes build/top_tt.png
bash .ci/run          # builds, runs the tests and signoff run on every configuration
```

`make test` runs the measurement tests alone, and `make check` the tests
followed by `signoff run signoff/kavringtune.toml`. `make layout` draws
the array into `build/layout/array.gds`, and `make array-report` extracts
it and prints its top-plate figures. `make seqbench`
runs the sequencer bench around the model and `make flow` the OpenROAD
flow of the sequencer. `make seqpower` writes the sequencer's power
estimate from the routed netlist, and `make seqpower-synth` the same
estimate from the synthesised netlist. `make crossings` runs the shortest
benches once at the five crossing corners of the design review (about 70 minutes, outside
CI) and writes its results into `build/crossings/`.

## 3 Project layout

The following folders hold the sources.

| Folder | Contents |
|---|---|
| `circuits/` | hand-written SPICE of the blocks and the top level |
| `benches/` | ngspice testbenches, bench scripts and the sequencer co-simulation |
| `rtl/` | the sequencer in SystemVerilog |
| `model/` | the real-number SystemVerilog model of the analog part |
| `flow/` | synthesis, OpenSTA power estimate and OpenROAD flow of the sequencer |
| `layout/` | the klayout.db script that draws the array |
| `kavringtune/` | measurement code (raw files, weights, DNL, INL, SFDR, settling) |
| `tests/` | tests of the measurement code, their cases and planted faults |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review and design failures |
