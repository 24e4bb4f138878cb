* ==========================================================================
* ota.spice  fully differential folded-cascode OTA
* ==========================================================================

* Every current source is built from stripes of 0.125 uA, the current of one
* finger in a bias leg. Stripes are kit instances repeated with m, and mult = m
* gives the group its mismatch. The kit scales its corner VTH shift with the
* instance width, so nf fingers would not track the one-stripe replicas in the
* bias block at ss and ff.

* The seven fingers cut in tracking are switched at their drains, so their
* sources stay on the rail. A cut stripe still holds a channel under its gate,
* about twice the charge it holds in saturation, and that difference would
* move VCMFB, which only capacitors hold, at every bias switch. MOS dummies on
* the same gate line, with source and drain on the opposite bias level, take
* the charge back.

.subckt ota vdd vss inp inn outp outn vbp vbpc vbnc vcmfb lowbias

* lowbias complement, wide enough to switch the sinks within 1 ns of the
* PMOS stripes
xivn  lowbias_b  lowbias    vss   vss   sky130_fd_pr__nfet_01v8  w=1.68  l=0.15                   ad=0.487  as=0.487  pd=5.02  ps=5.02
xivp  lowbias_b  lowbias    vdd   vdd   sky130_fd_pr__pfet_01v8  w=3.36  l=0.15                   ad=0.974  as=0.974  pd=7.3   ps=7.3

* --------------------------------------------------------------------------
* Tail, 16 uA in eight fingers of 2 uA
* --------------------------------------------------------------------------

* Each stripe has its own series switch at its drain, so the one finger that
* stays on sees the same 1 mV drop as the seven that are cut in tracking.
xta   ta         vbp        vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.5   l=1     m=16   mult=16   ad=0.145  as=0.145  pd=1.58  ps=1.58  $ one finger, moderate inversion
xtb   tb         vbp        vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.5   l=1     m=112  mult=112  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ seven fingers
xsa   tail       vss        ta    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  m=16   mult=16   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ always on, at the drain
xsb   tail       lowbias    tb    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  m=112  mult=112  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ at the drain
xdtb  lowbias_b  vbp        lowbias_b  vdd   sky130_fd_pr__pfet_01v8  w=0.5   l=1     m=27   mult=27   ad=0.145  as=0.145  pd=1.58  ps=1.58  $ dummy, cancels the gate charge of xtb

* --------------------------------------------------------------------------
* Input pair
* --------------------------------------------------------------------------

* The inputs sit at VREF. A short channel keeps |VGS| near 0.78 V at ss_cold,
* which leaves the tail 0.33 V, and the bulks ride on the tail for the same
* reason.
xinp  foldn      inp        tail  tail  sky130_fd_pr__pfet_01v8  w=32    l=0.15  nf=8             ad=4.64   as=5.8    pd=34.3  ps=42.9  $ weak inversion, gm 105 to 145 uS
xinn  foldp      inn        tail  tail  sky130_fd_pr__pfet_01v8  w=32    l=0.15  nf=8             ad=4.64   as=5.8    pd=34.3  ps=42.9

* --------------------------------------------------------------------------
* Output branch, outp
* --------------------------------------------------------------------------

* folding sinks, 16 uA on vcmfb
xkpa  kpa        vcmfb      vss   vss   sky130_fd_pr__nfet_01v8  w=0.5   l=0.5   m=16   mult=16   ad=0.145  as=0.145  pd=1.58  ps=1.58  $ weak inversion, small CM error per % of current
xkpb  kpb        vcmfb      vss   vss   sky130_fd_pr__nfet_01v8  w=0.5   l=0.5   m=112  mult=112  ad=0.145  as=0.145  pd=1.58  ps=1.58
xzpa  foldp      vdd        kpa   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=16   mult=16   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ always on, at the drain
xzpb  foldp      lowbias_b  kpb   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=112  mult=112  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ at the drain
xdpb  lowbias    vcmfb      lowbias  vss   sky130_fd_pr__nfet_01v8  w=0.5   l=0.5   m=12   mult=12   ad=0.145  as=0.145  pd=1.58  ps=1.58  $ dummy, cancels the gate charge of xkpb

* cascodes, stripes at the density of the replicas in the bias block
xncp  outp       vbnc       foldp vss   sky130_fd_pr__nfet_01v8  w=1     l=0.5   m=64   mult=64   ad=0.29   as=0.29   pd=2.58  ps=2.58
xpcp  outp       vbpc       srcp  vdd   sky130_fd_pr__pfet_01v8  w=1     l=0.5   m=64   mult=64   ad=0.29   as=0.29   pd=2.58  ps=2.58

* PMOS sources, 8 uA
xspa  spa        vbp        vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.5   l=1     m=8    mult=8    ad=0.145  as=0.145  pd=1.58  ps=1.58
xspb  spb        vbp        vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.5   l=1     m=56   mult=56   ad=0.145  as=0.145  pd=1.58  ps=1.58
xwpa  srcp       vss        spa   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  m=8    mult=8    ad=0.122  as=0.122  pd=1.42  ps=1.42  $ always on, at the drain
xwpb  srcp       lowbias    spb   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  m=56   mult=56   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ at the drain
xdpp  lowbias_b  vbp        lowbias_b  vdd   sky130_fd_pr__pfet_01v8  w=0.5   l=1     m=13   mult=13   ad=0.145  as=0.145  pd=1.58  ps=1.58  $ dummy, cancels the gate charge of xspb

* --------------------------------------------------------------------------
* Output branch, outn
* --------------------------------------------------------------------------

* folding sinks, 16 uA on vcmfb
xkna  kna        vcmfb      vss   vss   sky130_fd_pr__nfet_01v8  w=0.5   l=0.5   m=16   mult=16   ad=0.145  as=0.145  pd=1.58  ps=1.58
xknb  knb        vcmfb      vss   vss   sky130_fd_pr__nfet_01v8  w=0.5   l=0.5   m=112  mult=112  ad=0.145  as=0.145  pd=1.58  ps=1.58
xzna  foldn      vdd        kna   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=16   mult=16   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ always on, at the drain
xznb  foldn      lowbias_b  knb   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=112  mult=112  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ at the drain
xdnb  lowbias    vcmfb      lowbias  vss   sky130_fd_pr__nfet_01v8  w=0.5   l=0.5   m=12   mult=12   ad=0.145  as=0.145  pd=1.58  ps=1.58  $ dummy, cancels the gate charge of xknb

* cascodes
xncn  outn       vbnc       foldn vss   sky130_fd_pr__nfet_01v8  w=1     l=0.5   m=64   mult=64   ad=0.29   as=0.29   pd=2.58  ps=2.58
xpcn  outn       vbpc       srcn  vdd   sky130_fd_pr__pfet_01v8  w=1     l=0.5   m=64   mult=64   ad=0.29   as=0.29   pd=2.58  ps=2.58

* PMOS sources, 8 uA
xsna  sna        vbp        vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.5   l=1     m=8    mult=8    ad=0.145  as=0.145  pd=1.58  ps=1.58
xsnb  snb        vbp        vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.5   l=1     m=56   mult=56   ad=0.145  as=0.145  pd=1.58  ps=1.58
xwna  srcn       vss        sna   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  m=8    mult=8    ad=0.122  as=0.122  pd=1.42  ps=1.42  $ always on, at the drain
xwnb  srcn       lowbias    snb   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  m=56   mult=56   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ at the drain
xdnp  lowbias_b  vbp        lowbias_b  vdd   sky130_fd_pr__pfet_01v8  w=0.5   l=1     m=13   mult=13   ad=0.145  as=0.145  pd=1.58  ps=1.58  $ dummy, cancels the gate charge of xsnb

* --------------------------------------------------------------------------
* Wire loads, estimates
* --------------------------------------------------------------------------

cwoutp   outp   vss  6f
cwoutn   outn   vss  6f
cwfoldp  foldp  vss  3f
cwfoldn  foldn  vss  3f
cwtail   tail   vss  3f
cwinp    inp    vss  3f
cwinn    inn    vss  3f

.ends ota
