* ==========================================================================
* array.spice  charge-sharing capacitor pairs with their switches
* ==========================================================================

* --------------------------------------------------------------------------
* Unit capacitor, four 10 x 10 um MIM sub-units
* --------------------------------------------------------------------------

* Each sub-unit is its own instance so that every one draws its own mismatch.
.subckt ar_unit top bottom vss vref
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends ar_unit

* --------------------------------------------------------------------------
* Bootstrapped join switch
* --------------------------------------------------------------------------

* mj joins the two top plates with its gate held about VDD above its source
* side. Every device whose terminals ride above VDD sits in its own well
* (bulk on boot_bottom or mid), so no terminal pair exceeds VDD in steady
* state. ton/tonb close the bottom-plate gate, xon hands the gate to the
* capacitor, bbw and gdw precharge it from pre. The discharge paths end on
* bbs and gds.
.subckt ar_boost vdd vss s d ton tonb xon bbw gdw pre bbs gds
* join switch: 1.5 um puts the share's time constant near 1.4 ns at ss_cold,
* where 0.42 um left 3 ns and 4e-3 of the step after P2
xmj s gate d boot_bottom sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* bootstrap capacitor, top plate on the signal side
xcb boot_bottom boot_top sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* boot_bottom follows s through a transmission gate. It must settle within
* P2, because whatever charge it still lacks at the end of P2 is a radix
* error that the replica cannot match.
xtn s ton boot_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp s tonb boot_bottom vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* precharge: boot_bottom to ground fast, boot_top to VDD. xbt and xxp sit
* with their gate on their source whenever the switch is on, so they are
* 0.3 um long: at 0.15 um they leaked up to 11 nA between VDD and the tops
* at ff_hot, enough to move a tracking conversion by 2 LSB.
xbb boot_bottom bbw bbs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbt boot_top gate pre boot_top sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.487 as=0.487 pd=3.94 ps=3.94

* gate connection through mg, whose gate x follows boot_bottom when on
xmg gate x boot_top boot_top sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xxo x gate boot_top boot_top sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xxn x xon boot_bottom vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* x is lifted to VDD once boot_bottom is grounded after P2, so mg opens
* before the gate is discharged and boot_top keeps its charge
xxp x xon pre vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26

* The gate discharge is enabled only once x is lifted, which follows the
* grounding of boot_bottom, so the gate has come down with boot_top first.
* It must take the gate below the source's threshold before P1 moves Ca's
* bottom plate, against 11 fF of drawn wiring on the gate, which with x
* lifted by logic right after boot_bottom is grounded leaves about a
* nanosecond to spare on the extracted array at tt. The diode xgk
* stops the gate a threshold above gds, since boot_top sits at VDD over the
* discharged gate and the edges of the next turn-on kick the gate below its
* resting level.
* The three are six times the minimum width. At 0.42 um the join on the
* extracted array was still conducting when P1 moved Ca's plates, and the
* held Cb moved by 3 to 17 mV in every P1.
xgc gate vdd mid mid sky130_fd_pr__nfet_01v8 w=2.52 l=0.3 ad=0.731 as=0.731 pd=5.62 ps=5.62
xgd mid gdw knee vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.3 ad=0.731 as=0.731 pd=5.62 ps=5.62
xgk knee knee gds vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.3 ad=0.731 as=0.731 pd=5.62 ps=5.62
.ends ar_boost

* gate library
* four-fold inverter: the bootstrap's drawn control nets carry 30 to 60 fF
.subckt ar_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=8.14 ps=8.14
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends ar_inv

* slow inverter, about 0.3 ns a stage
.subckt ar_dly a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ar_dly

* inverter whose rise is starved by a 1 um pull-up, so the edge is slow
* without the Miller kick that a long-channel inverter gives its output
.subckt ar_rise a y vdd vss
xr mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp y a mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ar_rise

* four-fold NAND for tonb
.subckt ar_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=8.14 ps=8.14
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=8.14 ps=8.14
xna y a mid vss sky130_fd_pr__nfet_01v8 w=2.56 l=0.15 ad=0.742 as=0.742 pd=5.7 ps=5.7
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=2.56 l=0.15 ad=0.742 as=0.742 pd=5.7 ps=5.7
.ends ar_nand2

* two-fold NAND for xon, which only drives two gates in the core
.subckt ar_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends ar_nand3

* four-fold NOR for bbw, the net that crosses to the core and the NAND
.subckt ar_nor2 a b y vdd vss
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xna y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends ar_nor2

* Join bootstrap. The bottom-plate gate closes two slow stages after P2
* rises, so the gate has joined boot_top before boot_top is lifted above
* VDD, and opens as soon as P2 falls. When P2 falls, each later step waits
* for the one before it by logic rather than by a slow stage, because every
* drawn control net carries 30 to 60 fF and a slow stage then takes over a
* nanosecond: boot_bottom is grounded once the bottom-plate gate is open
* (bbw), x is lifted once bbw is high, and the gate discharge is enabled once
* x is lifted (gdw). The join switch's gate thus rides down with boot_top and
* never sits high over a grounded bulk. offw falls before P2 rises and holds
* x low from the start of the turn-on. on and onb are P2.
.subckt ar_boot vdd vss s d on onb offw
xd1 on late1 vdd vss ar_dly
xd2 late1 late vdd vss ar_dly
xen on late tonb vdd vss ar_nand2
xeni tonb ton vdd vss ar_inv
xbw on ton bbw vdd vss ar_nor2
xxg onb offw bbw xon vdd vss ar_nand3
xgw xon gdw vdd vss ar_inv
xbs vdd vss s d ton tonb xon bbw gdw vdd vss vss ar_boost
.ends ar_boot

* Replica of the join bootstrap on Cb's top, held on with its capacitor
* floating, so that Cb carries the load that the join bootstrap takes from
* Ca's top in each P2. Its capacitor is charged afresh in every accumulator
* reset, while Cb's top is held at VREF, so no state outlives a conversion.
* Outside the reset the charging paths hang on pre, cut from VDD two slow
* stages after the gate has rejoined boot_top, and the discharge paths end
* on nodes that keep their devices reverse biased, because any subthreshold
* current would reach Cb through the capacitor.
.subckt ar_replica vdd vss vref top ra
* rab rises slowly, so xxn takes x down while xxp still holds it at pre.
* A four-fold edge kicked x 0.24 V above VDD at tt.
xri ra rab vdd vss ar_rise
xrd1 rab rabd1 vdd vss ar_dly
xrd2 rabd1 rabd vdd vss ar_dly
* The cut from VDD is 0.3 um long. At 0.15 um it leaked 1 nA into pre at
* ff_hot, which reached Cb's top through xxp and x and lifted it 7 mV over a
* tracking wait.
xps pre rabd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.487 as=0.487 pd=3.94 ps=3.94
* The gate discharge waits for rab to fall, since it ends on rab and would
* lift it above VDD.
xbs vdd vss top top vdd vss rab vss rabd1 pre vref rab ar_boost
.ends ar_replica

* --------------------------------------------------------------------------
* One pair on one side
* --------------------------------------------------------------------------

* Ca takes the bits, Cb accumulates. Both top plates carry the same switch
* set (VREF, output, one side of the join) and Cb's top also carries a
* bootstrap replica held on, which matches the load that the join bootstrap
* takes from Ca's top in every P2.
.subckt ar_pair vdd vss vref vout vg p1 ra tognd ref refb p2 p2b p2wb p3 p3b p3v
xca ca_top ca_bottom vss vref ar_unit
xcb cb_top cb_bottom vss vref ar_unit

* top to VREF: 4 um for about 1 kOhm at ss_cold. At 2 um the P1 loop's
* time constant was 2.4 ns there and left 8e-4 of Ca's old value.
xta ca_top p1 vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtb cb_top ra vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* top to output
* The switch sits inside the charge-transfer loop with the output near mid
* rail. At 0.5/1 um its resistance put a pole near the loop's crossover and
* left 26 deg of phase margin at ss_cold, so it is 4/8 um.
xoan ca_top p3 vout vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoap ca_top p3b vout vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xobn cb_top p3 vout vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xobp cb_top p3b vout vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* join and its replica
xjoin vdd vss ca_top cb_top p2 p2b p2wb ar_boot
xrep vdd vss vref cb_top ra ar_replica

* bottoms: Cb's ground switch is a dummy held off, for equal junctions
xga ca_bottom tognd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgb cb_bottom vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bottoms to VREF, the other half of the P1 loop, 4 um as the top switches
xra ca_bottom ref vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb cb_bottom refb vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bottoms to the OTA input, on their own phase. Leaving the output phase,
* they open ahead of the top switches, whose channel charge depends on the
* output and would otherwise reach the OTA input as a memory of that output.
xva ca_bottom p3v vg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvb cb_bottom p3v vg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ar_pair

* --------------------------------------------------------------------------
* Array
* --------------------------------------------------------------------------

.subckt array vdd vss vref voutp voutn vgp vgn
+ p1_a ra_a gndp_a gndn_a refp_a refn_a refb_a p2_a p2b_a p2wb_a p3_a p3b_a p3v_a
+ p1_b ra_b gndp_b gndn_b refp_b refn_b refb_b p2_b p2b_b p2wb_b p3_b p3b_b p3v_b
xpa vdd vss vref voutp vgp p1_a ra_a gndp_a refp_a refb_a p2_a p2b_a p2wb_a p3_a p3b_a p3v_a ar_pair
xna vdd vss vref voutn vgn p1_a ra_a gndn_a refn_a refb_a p2_a p2b_a p2wb_a p3_a p3b_a p3v_a ar_pair
xpb vdd vss vref voutp vgp p1_b ra_b gndp_b refp_b refb_b p2_b p2b_b p2wb_b p3_b p3b_b p3v_b ar_pair
xnb vdd vss vref voutn vgn p1_b ra_b gndn_b refn_b refb_b p2_b p2b_b p2wb_b p3_b p3b_b p3v_b ar_pair

* VREF decoupling, about 5 pF of thin-oxide PMOS inverted at 1.2 V
xd1 vdd vref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.6 ps=32.6
xd2 vdd vref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.6 ps=32.6

* OTA inputs to VREF in the gap between the two pairs' output phases. The
* inputs have no DC path, so without this their charge carried about 1e-3
* of the previous output into the next one.
xgp1 gapm p3v_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgp2 gap p3v_b gapm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgn1 gap p3v_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn2 gap p3v_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the size of the bottom-plate switches, so the gap fully resets both inputs
xvrp vgp gap vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvrn vgn gap vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends array
