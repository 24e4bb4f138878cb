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
tables comes from the schematic with estimated wire loads, and the model
figures come from the real-number model with bit weights simulated on the
schematic. The array is drawn and checked, but its extracted netlist does
not convert yet, so the DAC's benches still simulate its schematic, which
no longer carries wire-load estimates. The extracted array's figures are
given with the layout below. Mode 0 is acquisition
(1 MS/s) and mode 1 tracking (125 kS/s). Two figures in a corner's column
are mode 0 / mode 1.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function (top.fit_err_lsb) | 1 LSB | 0.53 / 0.26 | 0.48 / 0.52 | 0.51 / 0.72 | met, function_typical too |
| settling (top.settle_lsb) | 0.5 LSB | 0.12 / 0.15 | 0.13 / 0.13 | 0.33 / 0.18 | met |
| cm_settling (top.cm_err_mv) | 10 mV | 1.3 / 5.5 | 2.9 / 3.1 | 1.3 / 6.5 | met |
| phase_margin (loop.dm_pm_deg) | 60 deg | 82.2 / 83.5 | 72.5 / 81.4 | 84.5 / 84.9 | met |
| cmfb_stability (loop.cm_pm_deg) | 45 deg | 72.3 / 77.7 | 68.2 / 74.5 | 77.2 / 80.9 | met |
| noise at 85 C (noise.vn_uvrms, estimate) | 500 uV | 152 / 320 | 153 / 319 | 152 / 322 | met |
| model_agreement (agree.err_lsb) | 0.5 LSB | 0.99 / 0.77 | 0.73 / 0.69 | 1.08 / 0.02 | missed at five points |
| power_acquisition (power.total_uw) | 180 uW | 113.5 | | | met |
| power_tracking (power.total_uw) | 30 uW (stretch 20) | 15.7 | | | met, stretch too |

The mismatch rows run 20 fixed seeds at tt. The weights bench simulates
the array with clkgen, and the model bench takes each seed's weights from
the array alone, driven by clkgen's phases as a short clkgen run of the
same corner and seed measures them.

| Row | Limit | Worst seed | All seeds | Status |
|---|---|---|---|---|
| dnl_carries (weights.dnl_lsb, transistors) | 0.5 LSB | 2.09 | 0.72 to 2.09 | missed in every seed |
| first_conversion (weights.first_conversion_lsb, own row) | 0.1 LSB | 0.15 | 0.0006 to 0.15 | missed in 3 seeds |
| bootstrap_rating (weights.boot_vmax_v, own row) | 1.95 V | 2.02 | 2.00 to 2.02 | missed in every seed |
| inl (model.inl_lsb, model) | 1 LSB | 0.89 | 0.48 to 0.89 | met (a single-corner run of the 20 seeds after the phase measurement was mended, see below) |
| sfdr (model.sfdr_db, model, stretch) | 64 dB | 65.8 | 65.8 to 77.5 | met |

The sequencer's own rows run once.

| Row | Limit | Figure | Status |
|---|---|---|---|
| sequencer_bench (seq.failures, Icarus) | 0 | 0 | met |
| sequencer_reset (seq.unknown_outputs, Icarus) | 0 | 0 | met |
| flow_violations (flow.violations) | 0 | 0 | met |
| flow_setup_slack (flow.setup_slack_ns) | 0 ns | 13.23 | met |
| flow_hold_slack (flow.hold_slack_ns) | 0 ns | 0.157 | met |

The drawn array's own configuration (`signoff run signoff/array.toml`)
passes DRC, LVS, extraction and its planted fault, and judges the
extracted array on the nominal seed at every corner: carry DNL 4.1 to
45 LSB (missed), bootstrap voltage 1.93 V to 2.04 V (missed at two
corners) and first-conversion change 0.009 to 0.058 LSB (met).

The CI run ended SIGNOFF FAIL in two places that are now mended or
listed. Eight of the model bench's twenty seeds stopped in the phase
measurement, where P1 of pair A pulsed once after power-up, before the
first high phase had loaded clkgen's control latches. The measurement now
counts stray edges from the second clock edge on, and the twenty seeds then
give the INL above (`signoff sim signoff/kavringtune.toml model --corner
tt -j 4`). The planted clkgen fault is no longer caught by
function_typical and stands in `signoff/pending` as a listed miss.

The noise figure is an estimate, because ngspice has no periodic noise
analysis. It adds the `.noise` output of the charge-transfer loop to the
sampled kT/C of the array taken as 2kT/C. The power counts every source
that feeds the IP and the sequencer's OpenSTA estimate. In acquisition
these are VDD 82.5 uW, VREF 1.1 uW, IBIAS 1.2 uW and the sequencer
24.6 uW, and in tracking VDD 10.8 uW, VREF 0.1 uW, IBIAS 1.2 uW and the
sequencer 3.1 uW. The routed sequencer's clock-to-output delay lies
between 0.77 ns and 2.92 ns, and the top bench runs the sequencer at the
slowest at tt and ss_cold and at the fastest at ff_hot. The nominal-seed
weights bench (`signoff sim signoff/kavringtune.toml weights --corner C
--samples 0`, schematic) gives a DNL of 1.14 LSB at tt, 0.69 LSB at
ss_cold and 1.56 LSB at ff_hot, and its largest bootstrap terminal voltage
is 2.00 V, 1.91 V and 2.09 V there against a 1.95 V rating. The power split
by source is from the earlier CI run (109.4 uW and 15.1 uW in all). `signoff/pending` lists
every row not yet met, with its figure and reason, and the parts not built
yet.

The differential output of the top bench at tt in acquisition, codes 0,
1023, 512, 511, 255 and 256 from a supply ramp (CI run, schematic):

![top bench output](doc/top_tt.png)

A clean-clone `.ci/run` with an empty HOME took 2955 s (49 minutes) on
eight cores, with up to two other simulations beside it, against the
30-minute aim. The weights bench's twenty seeds of the array with clkgen
are still the longest part.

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
Magic and netgen, and LVS catches the planted layout fault (CI run of
`signoff run signoff/array.toml`). The table below gives its extracted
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
flow of the sequencer. `make crossings` runs the shortest benches once at
the five crossing corners of the design review (about 70 minutes, outside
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
