* ==========================================================================
* clkgen.spice  non-overlapping phase driver and switch gate logic
* ==========================================================================

* --------------------------------------------------------------------------
* Gate library
* --------------------------------------------------------------------------

.subckt cg_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends cg_inv

* slow inverter of the non-overlap chains: 0.6 um gates set about 0.3 ns a stage
.subckt cg_dly a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends cg_dly

.subckt cg_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
.ends cg_nand2

.subckt cg_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends cg_nand3

* four-fold gates for the array's phase lines, which carry 55 to 155 fF of
* extracted wiring
.subckt cg_inv4 a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=8.14 ps=8.14
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends cg_inv4

.subckt cg_nand2x4 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=8.14 ps=8.14
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=8.14 ps=8.14
xna y a mid vss sky130_fd_pr__nfet_01v8 w=2.56 l=0.15 ad=0.742 as=0.742 pd=5.7 ps=5.7
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=2.56 l=0.15 ad=0.742 as=0.742 pd=5.7 ps=5.7
.ends cg_nand2x4

.subckt cg_nand3x4 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=8.14 ps=8.14
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=8.14 ps=8.14
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=8.14 ps=8.14
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=8.14 ps=8.14
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=8.14 ps=8.14
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=8.14 ps=8.14
.ends cg_nand3x4

.subckt cg_nor2 a b y vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends cg_nor2

* Latch transparent while en is high. The keeper is weak and clocked, so the
* transmission gate overdrives nothing.
.subckt cg_latch d en enb q vdd vss
xtn d en s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp d enb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfwd s qb vdd vss cg_inv
xout qb q vdd vss cg_inv
xkp s qb kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkpe kp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkn s qb kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkne kn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends cg_latch

* --------------------------------------------------------------------------
* Gates of one pair
* --------------------------------------------------------------------------

* Bottom to ground closes inside the narrow window (nw), bottom to VREF opens
* over the wide one (w1), so the two never conduct together.
.subckt cg_pair vdd vss f1l nw w1 f2 f2e w2 en en2 bit bitb rst p3w
+ p1 ra gndp gndn refp refn refb p2 p2b p2wb

* top to VREF, accumulator reset. The reset ends on the narrow window, so
* the Cb replica's slow turn-on is done before the first P2 begins.
xp1n f1l en p1n vdd vss cg_nand2
xp1 p1n p1 vdd vss cg_inv4
xran nw en rst ran vdd vss cg_nand3
xra ran ra vdd vss cg_inv4

* bottom to ground
xgpn nw en bit gpn vdd vss cg_nand3
xgp gpn gndp vdd vss cg_inv
xgnn nw en bitb gnn vdd vss cg_nand3
xgn gnn gndn vdd vss cg_inv

* bottom to VREF
xwpn w1 en bit wpn vdd vss cg_nand3
xwp wpn wp vdd vss cg_inv
xrp wp p3w refp vdd vss cg_nor2
xwnn w1 en bitb wnn vdd vss cg_nand3
xwn wnn wn vdd vss cg_inv
xrn wn p3w refn vdd vss cg_nor2
xrb p3w refb vdd vss cg_inv4

* join, and the wide window that holds the bootstrap resets off
* P2 ends on the early tap, two slow stages before f2 falls, which gives
* the join bootstrap that much more time to open before P1
xp2n f2 f2e en2 p2b vdd vss cg_nand3x4
xp2 p2b p2 vdd vss cg_inv4
xw2 w2 en2 p2wb vdd vss cg_nand2x4
.ends cg_pair

* --------------------------------------------------------------------------
* Clock driver
* --------------------------------------------------------------------------

.subckt clkgen vdd vss clk bit conva convb rstacc xfer
+ p1_a ra_a gndp_a gndn_a refp_a refn_a refb_a p2_a p2b_a p2wb_a p3_a p3b_a p3v_a
+ p1_b ra_b gndp_b gndn_b refp_b refn_b refb_b p2_b p2b_b p2wb_b p3_b p3b_b p3v_b
+ ph1 ph1b ph2 ph2b

* input buffers
xci1 clk ckb vdd vss cg_inv
xci2 ckb ck vdd vss cg_inv

* phase 1 chain, high while CLK is low; f1e is the early tap, f1l the late one
xn1 ck f2l f1e vdd vss cg_nor2
xd11 f1e d11 vdd vss cg_dly
xd12 d11 f1 vdd vss cg_dly
xd13 f1 d13 vdd vss cg_dly
xd14 d13 f1l vdd vss cg_dly

* phase 2 chain, high while CLK is high
xn2 ckb f1l f2e vdd vss cg_nor2
xd21 f2e d21 vdd vss cg_dly
xd22 d21 f2 vdd vss cg_dly
xd23 f2 d23 vdd vss cg_dly
xd24 d23 f2l vdd vss cg_dly

* windows: narrow and wide phase 1, wide phase 2
xnwn f1e f1l nwn vdd vss cg_nand2
xnw nwn nw vdd vss cg_inv
xw1n f1e f1l w1n vdd vss cg_nor2
xw1 w1n w1 vdd vss cg_inv
xw2n f2e f2l w2n vdd vss cg_nor2
* early tap buffered for both pairs' P2 gates
xf2eb f2e f2eb vdd vss cg_inv
xf2ed f2eb f2ed vdd vss cg_inv4
xw2 w2n w2 vdd vss cg_inv
xf1b f1 f1b vdd vss cg_inv
xf2b f2 f2b vdd vss cg_inv

* Control latches open on the ungated phase 2, which rises only after every
* phase 1 gate has fallen, so a new bit never reaches a closing P1 switch.
xlbit bit f2 f2b bitl vdd vss cg_latch
xlbitb bitl bitlb vdd vss cg_inv
xlca conva f2 f2b ena vdd vss cg_latch
xlcb convb f2 f2b enb vdd vss cg_latch
xlrst rstacc f2 f2b rstl vdd vss cg_latch

* P2 enables trail the P1 enables by half a cycle
xl2a ena f1 f1b en2a vdd vss cg_latch
xl2b enb f1 f1b en2b vdd vss cg_latch

* output phase, break before make
xxi xfer xfern vdd vss cg_inv
xxd xfern xferd vdd vss cg_inv
xp3an xferd p3bd p3ar vdd vss cg_nor2
xp3bn xfern p3ad p3br vdd vss cg_nor2
xp3a1 p3ar p3a1 vdd vss cg_dly
xp3a2 p3a1 p3a2 vdd vss cg_dly
xp3a3 p3a2 p3a3 vdd vss cg_dly
xp3a4 p3a3 p3ad vdd vss cg_dly
xp3b1 p3br p3b1 vdd vss cg_dly
xp3b2 p3b1 p3b2 vdd vss cg_dly
xp3b3 p3b2 p3b3 vdd vss cg_dly
xp3b4 p3b3 p3bd vdd vss cg_dly
xp3ab p3a2 p3b_a vdd vss cg_inv4
xp3a p3b_a p3_a vdd vss cg_inv4
xp3bb p3b2 p3b_b vdd vss cg_inv4
xp3b p3b_b p3_b vdd vss cg_inv4

* bottom-plate switches take the undelayed request, so they open two delay
* stages ahead of the top switches and close after the other pair has left
xp3vai p3ar p3vn_a vdd vss cg_inv
xp3va p3vn_a p3v_a vdd vss cg_inv4
xp3vbi p3br p3vn_b vdd vss cg_inv
xp3vb p3vn_b p3v_b vdd vss cg_inv4

* wide output phase keeps the bottom-to-VREF switches off around P3
xp3wan xfern p3ad p3wan vdd vss cg_nor2
xp3wa p3wan p3wa vdd vss cg_inv
xp3wbn xferd p3bd p3wbn vdd vss cg_nor2
xp3wb p3wbn p3wb vdd vss cg_inv

* pair gates
xpa vdd vss f1l nw w1 f2 f2ed w2 ena en2a bitl bitlb rstl p3wa
+ p1_a ra_a gndp_a gndn_a refp_a refn_a refb_a p2_a p2b_a p2wb_a cg_pair
xpb vdd vss f1l nw w1 f2 f2ed w2 enb en2b bitl bitlb rstl p3wb
+ p1_b ra_b gndp_b gndn_b refp_b refn_b refb_b p2_b p2b_b p2wb_b cg_pair

* CMFB phases, every cycle
xph1b f1 ph1b vdd vss cg_inv
xph1 ph1b ph1 vdd vss cg_inv
xph2b f2 ph2b vdd vss cg_inv
xph2 ph2b ph2 vdd vss cg_inv

* wire loads, estimates
cwf1 f1 vss 4f
cwf2 f2 vss 4f
cwbit bitl vss 3f
.ends clkgen
