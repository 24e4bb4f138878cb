* kavringtune whole-circuit testbench from a supply ramp
* ==========================================================================
* top.sp  whole circuit, run codes at either speed
* ==========================================================================

.include $ROOT/circuits/kavringtune.spice
.include $ROOT/benches/sequencer_cosim.spice

* The routed sequencer's clock-to-output delay lies between 0.77 ns (fast
* Liberty corner) and 2.92 ns (slow), as the flow bench prints. The fast
* supply takes the fastest and every other corner the slowest.
.param seqdelay = {vdd > 1.85 ? 0.77n : 2.92n}
.model sequencer_model d_cosim simulation="ivlng" delay={seqdelay} sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]

* --------------------------------------------------------------------------
* Timing
* --------------------------------------------------------------------------

.param tclk   = {mode == 1 ? 333.3333n : 41.66667n}
.param tconv  = {24*tclk}
.param tclk0  = {(floor(1.2u/tclk) + 0.5)*tclk}
.param trst   = 2u
.param tfirst = {trst + tclk/2}
.param nconv  = {mode == 1 ? 3 : 6}
.param tstop  = {tfirst + nconv*tconv + 19*tclk}
.param td1    = {tfirst + 12*tclk}
.param td2    = {td1 + tconv}
.param td3    = {td2 + tconv}
.param td4    = {td3 + tconv}
.param td5    = {td4 + tconv}

* the slow clock leaves long quiet stretches, where a 5 ns step is accurate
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

vclk clk_src 0 pulse(0 {vdd} {tclk0} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {trst} 0 {trst + 0.5n} {vdd})
rrst rst_src rst_n 1k
vmode mode_src 0 pwl(0 0 1u {mode*vdd})
rmode mode_src mode 1k

* codes 0 1023 512 511 255 256, then 256 again to hold the last output
vlow low_src 0 pwl(0 0 {td1} 0 {td1 + 0.5n} {vdd} {td2} {vdd} {td2 + 0.5n} 0
+ {td3} 0 {td3 + 0.5n} {vdd} {td5} {vdd} {td5 + 0.5n} 0)
vbit8 bit8_src 0 pwl(0 0 {td1} 0 {td1 + 0.5n} {vdd} {td2} {vdd} {td2 + 0.5n} 0
+ {td3} 0 {td3 + 0.5n} {vdd} {td4} {vdd} {td4 + 0.5n} 0 {td5} 0 {td5 + 0.5n} {vdd})
vbit9 bit9_src 0 pwl(0 0 {td1} 0 {td1 + 0.5n} {vdd} {td3} {vdd} {td3 + 0.5n} 0)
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
