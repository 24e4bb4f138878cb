* kavringtune whole-circuit testbench from a supply ramp
* ==========================================================================
* top.sp  whole circuit, run codes and one live MODE change
* ==========================================================================

.include $ROOT/circuits/kavringtune.spice
.include $ROOT/benches/sequencer_cosim.spice

* The routed sequencer's clock-to-output delay lies between 0.54 ns (fast
* Liberty corner) and 2.90 ns (slow), as the flow bench prints. The fast
* supply takes the fastest and every other corner the slowest.
.param seqdelay = {vdd > 1.85 ? 0.54n : 2.90n}
.model sequencer_model d_cosim simulation="ivlng" delay={seqdelay} sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]

* --------------------------------------------------------------------------
* Timing
* --------------------------------------------------------------------------

* The run starts at the speed of mode and ends with one live MODE change,
* after which it converts at the other speed (change = 0 leaves it out).
.param change  = 1
.param tfast   = 41.66667n
.param tslow   = 333.3333n
.param tclk    = {mode == 1 ? tslow : tfast}
.param tnext   = {change == 0 ? tclk : (mode == 1 ? tfast : tslow)}
.param tconv   = {24*tclk}
.param tclk0   = {(floor(1.2u/tclk) + 0.5)*tclk}
.param trst    = 2u
.param tfirst  = {trst + tclk/2}
.param nconv   = {mode == 1 ? 3 : 6}
.param nafter  = {change == 0 ? 0 : (mode == 1 ? 2 : 1)}

* clock pulses up to edge 23 of the last conversion before the change
.param npulses = {floor((tfirst - tclk0)/tclk + 0.5) + 24*nconv}
.param tedge23 = {tclk0 + (npulses - 1)*tclk}

* Cycle 23 before the change is always a slow cycle, so CLK slows within the
* conversion in which MODE rises and speeds up from cycle 0 after MODE falls.
.param tswitch = {tedge23 + (change == 0 ? tclk : tslow)}
.param tstop   = {tswitch + nafter*24*tnext + 19*tnext}

* MODE rises half a cycle before edge 22, the last that still cuts the bias
* at the next cycle 0. It falls half a cycle after edge 22, too late for the
* synchroniser, so the bias must return through the raw pin.
.param tmode   = {tedge23 - (mode == 1 ? 0.5 : 1.5)*tclk}

* code of conversion j, set at cycle 12 of conversion j - 1
.func tcode(j) {j <= nconv + 1 ? tfirst + (j - 2)*tconv + 12*tclk
+ : tswitch + (j - nconv - 2)*24*tnext + 12*tnext}

* The slow clock leaves long quiet stretches, where a 5 ns step is accurate.
* The step follows the first speed of the run. At 2 ns the fast conversions
* of the mode 1 run moved by at most 0.06 LSB, as much as its slow ones.
.param tmaxstep = {mode == 1 ? 5n : 2n}

* --------------------------------------------------------------------------
* Supplies and references, ramped from zero
* --------------------------------------------------------------------------

vvdd vdd 0 pwl(0 0 1u {vdd})
vvref vref_src 0 pwl(0 0 1u 0.6)
rvref vref_src vref 100
vvcm vcm_src 0 pwl(0 0 1u 0.9)
rvcm vcm_src vcm 100
iibias 0 ibias pwl(0 0 1u 2u)
ribias 0 ibias 10meg

* --------------------------------------------------------------------------
* Clock, reset, mode and codes through 1 kOhm
* --------------------------------------------------------------------------

* the two pulse trains add, the second starting where the first has ended
vclk clk_src clk_after pulse(0 {vdd} {tclk0} 0.5n 0.5n {tclk/2 - 0.5n} {tclk} {npulses})
vclkafter clk_after 0 pulse(0 {vdd} {tswitch} 0.5n 0.5n {tnext/2 - 0.5n} {tnext})
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {trst} 0 {trst + 0.5n} {vdd})
rrst rst_src rst_n 1k
vmode mode_src 0 pwl(0 0 1u {mode*vdd} {tmode} {mode*vdd} {tmode + 0.5n} {abs(mode - change)*vdd})
rmode mode_src mode 1k

* Codes by conversion, the change falling between the two groups:
*   mode 0   0 1023 512 511 255 256 | 1023 1023
*   mode 1   0 1023 512             | 0 1023 1023
* The last code of each row holds the output. Without the change the last
* code before it repeats. Bits 0 to 7 are equal in every code run.
.param code1 = 0
.param code2 = 1023
.param code3 = 512
.param code4 = {mode == 1 ? (change == 0 ? code3 : 0) : 511}
.param code5 = {mode == 1 ? (change == 0 ? code4 : 1023) : 255}
.param code6 = {mode == 1 ? code5 : 256}
.param code7 = {mode == 1 ? code6 : (change == 0 ? code6 : 1023)}
.param code8 = {code7}
.func bitlevel(code, weight) {vdd*(floor(code/weight) - 2*floor(code/(2*weight)))}

vlow low_src 0 pwl(0 {bitlevel(code1, 1)}
+ {tcode(2)} {bitlevel(code1, 1)} {tcode(2) + 0.5n} {bitlevel(code2, 1)}
+ {tcode(3)} {bitlevel(code2, 1)} {tcode(3) + 0.5n} {bitlevel(code3, 1)}
+ {tcode(4)} {bitlevel(code3, 1)} {tcode(4) + 0.5n} {bitlevel(code4, 1)}
+ {tcode(5)} {bitlevel(code4, 1)} {tcode(5) + 0.5n} {bitlevel(code5, 1)}
+ {tcode(6)} {bitlevel(code5, 1)} {tcode(6) + 0.5n} {bitlevel(code6, 1)}
+ {tcode(7)} {bitlevel(code6, 1)} {tcode(7) + 0.5n} {bitlevel(code7, 1)}
+ {tcode(8)} {bitlevel(code7, 1)} {tcode(8) + 0.5n} {bitlevel(code8, 1)})
vbit8 bit8_src 0 pwl(0 {bitlevel(code1, 256)}
+ {tcode(2)} {bitlevel(code1, 256)} {tcode(2) + 0.5n} {bitlevel(code2, 256)}
+ {tcode(3)} {bitlevel(code2, 256)} {tcode(3) + 0.5n} {bitlevel(code3, 256)}
+ {tcode(4)} {bitlevel(code3, 256)} {tcode(4) + 0.5n} {bitlevel(code4, 256)}
+ {tcode(5)} {bitlevel(code4, 256)} {tcode(5) + 0.5n} {bitlevel(code5, 256)}
+ {tcode(6)} {bitlevel(code5, 256)} {tcode(6) + 0.5n} {bitlevel(code6, 256)}
+ {tcode(7)} {bitlevel(code6, 256)} {tcode(7) + 0.5n} {bitlevel(code7, 256)}
+ {tcode(8)} {bitlevel(code7, 256)} {tcode(8) + 0.5n} {bitlevel(code8, 256)})
vbit9 bit9_src 0 pwl(0 {bitlevel(code1, 512)}
+ {tcode(2)} {bitlevel(code1, 512)} {tcode(2) + 0.5n} {bitlevel(code2, 512)}
+ {tcode(3)} {bitlevel(code2, 512)} {tcode(3) + 0.5n} {bitlevel(code3, 512)}
+ {tcode(4)} {bitlevel(code3, 512)} {tcode(4) + 0.5n} {bitlevel(code4, 512)}
+ {tcode(5)} {bitlevel(code4, 512)} {tcode(5) + 0.5n} {bitlevel(code5, 512)}
+ {tcode(6)} {bitlevel(code5, 512)} {tcode(6) + 0.5n} {bitlevel(code6, 512)}
+ {tcode(7)} {bitlevel(code6, 512)} {tcode(7) + 0.5n} {bitlevel(code7, 512)}
+ {tcode(8)} {bitlevel(code7, 512)} {tcode(8) + 0.5n} {bitlevel(code8, 512)})
rdin0 low_src din0 1k
rdin1 low_src din1 1k
rdin2 low_src din2 1k
rdin3 low_src din3 1k
rdin4 low_src din4 1k
rdin5 low_src din5 1k
rdin6 low_src din6 1k
rdin7 low_src din7 1k
rdin8 bit8_src din8 1k
rdin9 bit9_src din9 1k

* --------------------------------------------------------------------------
* Device under test and the heater driver's input pair
* --------------------------------------------------------------------------

xdut vdd 0 vref vcm ibias clk mode rst_n
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 sync voutp voutn kavringtune

* 20 x 5.7 um of gate is about 1 pF per side
xloadp vdd voutp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=5.7 ad=5.8 as=5.8 pd=40.6 ps=40.6
xloadn vdd voutn vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=5.7 ad=5.8 as=5.8 pd=40.6 ps=40.6

* --------------------------------------------------------------------------
* Analysis
* --------------------------------------------------------------------------

* KLU solves these decks about 12% faster than Sparse, to the same microvolt
.options reltol=3e-4 bypass=1 klu
.tran 0.1n {tstop} 0 {tmaxstep} uic
.save v(voutp) v(voutn) v(vcm) v(vref) v(vref_src) v(vcm_src) v(ibias) v(vdd) v(clk) v(sync)
+ v(mode) v(xdut.lowbias)
+ v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7) v(din8) v(din9)
+ i(vvdd) i(vvref) i(vvcm)

* held tops and OTA inputs, for droop and drift
.save v(xdut.vgp) v(xdut.vgn) v(xdut.vcmfb) v(xdut.p3v_a) v(xdut.p3v_b)
+ v(xdut.xarr.xpa.ca_top) v(xdut.xarr.xpa.ca_bottom) v(xdut.xarr.xpa.cb_top) v(xdut.xarr.xpa.cb_bottom)
+ v(xdut.xarr.xna.ca_top) v(xdut.xarr.xna.ca_bottom) v(xdut.xarr.xna.cb_top) v(xdut.xarr.xna.cb_bottom)
+ v(xdut.xarr.xpb.ca_top) v(xdut.xarr.xpb.ca_bottom) v(xdut.xarr.xpb.cb_top) v(xdut.xarr.xpb.cb_bottom)
+ v(xdut.xarr.xnb.ca_top) v(xdut.xarr.xnb.ca_bottom) v(xdut.xarr.xnb.cb_top) v(xdut.xarr.xnb.cb_bottom)

* The same nets under the flat names of the extracted array. signoff does not
* rename probes of a cell inside xdut, and ngspice drops a .save of a node it
* does not know, so exactly one of the two lists is written and the post script
* fails if neither is.
.save v(xdut.xarr.xpa_ca_top) v(xdut.xarr.xpa_ca_bottom) v(xdut.xarr.xpa_cb_top) v(xdut.xarr.xpa_cb_bottom)
+ v(xdut.xarr.xna_ca_top) v(xdut.xarr.xna_ca_bottom) v(xdut.xarr.xna_cb_top) v(xdut.xarr.xna_cb_bottom)
+ v(xdut.xarr.xpb_ca_top) v(xdut.xarr.xpb_ca_bottom) v(xdut.xarr.xpb_cb_top) v(xdut.xarr.xpb_cb_bottom)
+ v(xdut.xarr.xnb_ca_top) v(xdut.xarr.xnb_ca_bottom) v(xdut.xarr.xnb_cb_top) v(xdut.xarr.xnb_cb_bottom)

.control
set num_threads=1
set filetype=binary
run
write top.raw
.endc
.end
