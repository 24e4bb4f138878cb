* ==========================================================================
* bias.spice  high-swing cascode bias mirror fed by IBIAS
* ==========================================================================

* Every leg is eight fingers of 0.125 uA. Seven fingers of each leg are cut in
* tracking by series switches, and the eighth has an always-on twin of those
* switches, so every stripe keeps its current density and every bias line its
* voltage in both modes. Stripes are repeated with m for the reason given in
* the OTA.

* The switches sit at the drains, and dummies on ibias, vbp and vbn take back
* the gate charge of the cut fingers, as in the OTA. The diode fingers of vbpc
* and vbnc move only 2 to 3 fC at a switch, a fifth of what one dummy of their
* size would, so they have none.

.subckt bias vdd vss ibias lowbias vbp vbpc vbnc vbn

* lowbias complement
xivn  lowbias_b  lowbias    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15                 ad=0.122  as=0.122  pd=1.42  ps=1.42
xivp  lowbias_b  lowbias    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15                 ad=0.244  as=0.244  pd=2.26  ps=2.26

* --------------------------------------------------------------------------
* IBIAS input
* --------------------------------------------------------------------------

* sixteen stripes of 0.125 uA for the 2 uA at the pin
xin   ins        ibias      vss   vss   sky130_fd_pr__nfet_01v8  w=1     l=4     m=16  mult=16  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ long for matching to the legs
xinz  ibias      vdd        ins   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=16  mult=16  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same drop as the leg switches

* --------------------------------------------------------------------------
* vbpc leg, 1 uA
* --------------------------------------------------------------------------

xcna  cna        ibias      vss   vss   sky130_fd_pr__nfet_01v8  w=1     l=4                    ad=0.29   as=0.29   pd=2.58  ps=2.58
xcnb  cnb        ibias      vss   vss   sky130_fd_pr__nfet_01v8  w=1     l=4     m=7   mult=7   ad=0.29   as=0.29   pd=2.58  ps=2.58
xcza  vbpc       vdd        cna   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15                 ad=0.122  as=0.122  pd=1.42  ps=1.42
xczb  vbpc       lowbias_b  cnb   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=7   mult=7   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ at the drain

* long diode, VSD of the PMOS sources 0.21 V at ss_cold, 0.31 V at ff_hot
xcpa  cpa        vbpc       vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=10                   ad=0.122  as=0.122  pd=1.42  ps=1.42
xcpb  cpb        vbpc       vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=10    m=7   mult=7   ad=0.122  as=0.122  pd=1.42  ps=1.42
xcwa  vbpc       vss        cpa   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15                 ad=0.122  as=0.122  pd=1.42  ps=1.42
xcwb  vbpc       lowbias    cpb   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  m=7   mult=7   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ at the drain

* --------------------------------------------------------------------------
* vbp leg, 1 uA
* --------------------------------------------------------------------------

xpna  pna        ibias      vss   vss   sky130_fd_pr__nfet_01v8  w=1     l=4                    ad=0.29   as=0.29   pd=2.58  ps=2.58
xpnb  pnb        ibias      vss   vss   sky130_fd_pr__nfet_01v8  w=1     l=4     m=7   mult=7   ad=0.29   as=0.29   pd=2.58  ps=2.58
xpza  vbp        vdd        pna   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15                 ad=0.122  as=0.122  pd=1.42  ps=1.42
xpzb  vbp        lowbias_b  pnb   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=7   mult=7   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ at the drain
xdin  lowbias    ibias      lowbias  vss   sky130_fd_pr__nfet_01v8  w=1     l=4     m=4   mult=4   ad=0.29   as=0.29   pd=2.58  ps=2.58  $ dummy, cancels the gate charge of xcnb and xpnb

* source stripes and cascode as in the OTA, gate taken from the cascode drain
xpc   vbp        vbpc       pm    vdd   sky130_fd_pr__pfet_01v8  w=1     l=0.5   m=8   mult=8   ad=0.29   as=0.29   pd=2.58  ps=2.58
xppa  ppa        vbp        vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.5   l=1                    ad=0.145  as=0.145  pd=1.58  ps=1.58
xppb  ppb        vbp        vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.5   l=1     m=7   mult=7   ad=0.145  as=0.145  pd=1.58  ps=1.58
xpwa  pm         vss        ppa   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15                 ad=0.122  as=0.122  pd=1.42  ps=1.42
xpwb  pm         lowbias    ppb   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  m=7   mult=7   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ at the drain
xdvp  lowbias_b  vbp        lowbias_b  vdd   sky130_fd_pr__pfet_01v8  w=0.5   l=1     m=5   mult=5   ad=0.145  as=0.145  pd=1.58  ps=1.58  $ dummy, cancels the gate charge of xppb, xqpb and xrpb

* --------------------------------------------------------------------------
* vbnc leg, 1 uA
* --------------------------------------------------------------------------

xqpa  qpa        vbp        vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.5   l=1                    ad=0.145  as=0.145  pd=1.58  ps=1.58
xqpb  qpb        vbp        vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.5   l=1     m=7   mult=7   ad=0.145  as=0.145  pd=1.58  ps=1.58
xqwa  qm         vss        qpa   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15                 ad=0.122  as=0.122  pd=1.42  ps=1.42
xqwb  qm         lowbias    qpb   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  m=7   mult=7   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ at the drain
xqc   vbnc       vbpc       qm    vdd   sky130_fd_pr__pfet_01v8  w=1     l=0.5   m=8   mult=8   ad=0.29   as=0.29   pd=2.58  ps=2.58

* long diode in strong inversion, VDS of the sinks 0.14 V at ss_cold
xqna  qna        vbnc       vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=18                   ad=0.122  as=0.122  pd=1.42  ps=1.42
xqnb  qnb        vbnc       vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=18    m=7   mult=7   ad=0.122  as=0.122  pd=1.42  ps=1.42
xqza  vbnc       vdd        qna   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15                 ad=0.122  as=0.122  pd=1.42  ps=1.42
xqzb  vbnc       lowbias_b  qnb   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=7   mult=7   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ at the drain

* --------------------------------------------------------------------------
* vbn leg, 1 uA
* --------------------------------------------------------------------------

* Replica of one sink finger with its cascode, fed from the same PMOS stripes
* as the OTA's tail and sources, so vbn is the gate voltage that balances the
* folding nodes. The CMFB refers the output common mode to it.
xrpa  rpa        vbp        vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.5   l=1                    ad=0.145  as=0.145  pd=1.58  ps=1.58
xrpb  rpb        vbp        vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.5   l=1     m=7   mult=7   ad=0.145  as=0.145  pd=1.58  ps=1.58
xrwa  rm         vss        rpa   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15                 ad=0.122  as=0.122  pd=1.42  ps=1.42
xrwb  rm         lowbias    rpb   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  m=7   mult=7   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ at the drain
xrc   vbn        vbpc       rm    vdd   sky130_fd_pr__pfet_01v8  w=1     l=0.5   m=8   mult=8   ad=0.29   as=0.29   pd=2.58  ps=2.58
xrnc  vbn        vbnc       rn    vss   sky130_fd_pr__nfet_01v8  w=1     l=0.5   m=8   mult=8   ad=0.29   as=0.29   pd=2.58  ps=2.58
xrna  rna        vbn        vss   vss   sky130_fd_pr__nfet_01v8  w=0.5   l=0.5                  ad=0.145  as=0.145  pd=1.58  ps=1.58
xrnb  rnb        vbn        vss   vss   sky130_fd_pr__nfet_01v8  w=0.5   l=0.5   m=7   mult=7   ad=0.145  as=0.145  pd=1.58  ps=1.58
xrza  rn         vdd        rna   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15                 ad=0.122  as=0.122  pd=1.42  ps=1.42
xrzb  rn         lowbias_b  rnb   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=7   mult=7   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ at the drain
xdvn  lowbias    vbn        lowbias  vss   sky130_fd_pr__nfet_01v8  w=0.5   l=0.5                  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ dummy, cancels the gate charge of xrnb

* The refresh capacitors of the CMFB land on vbn every cycle, and 0.2 pF holds
* the kick to a few mV.
xcdec vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* --------------------------------------------------------------------------
* Wire loads, estimates
* --------------------------------------------------------------------------

cwvbp   vbp   vss  10f
cwvbpc  vbpc  vss  10f
cwvbnc  vbnc  vss  10f
cwvbn   vbn   vss  5f

.ends bias
