* Girnel bias bank: one bench current (500 nA into IBIAS) -> every stage bias, the picoamp feedback
* bias IPA, the buffered feedback gate VGF, the source level VSF and the start-up flag FAST.
* Ports:
*   IBIAS  bench current input (500 nA flows into this pin)
*   VBN    gate of the NMOS sink unit sg13_lv_nmos w=1u l=2u (100 nA), source VSS
*   VCN    gate of the NMOS cascode (l=0.5u, same width) on such a sink
*   VBP    gate of the PMOS source unit sg13_lv_pmos w=2u l=2u (100 nA), source VDD
*   VCP    gate of the PMOS cascode (l=0.5u, same width) under such a source
*   IPA    picoamp current (10 to 20 pA) sourced into the CSA input; ~1 nA while FAST is high
*   VGF    gate of the CSA feedback transistor Mf and of the pole-zero mirror Mpz (buffered)
*   VSF    source level of the Mf replica; tracks the CSA input level minus ~0.12 V (OUT baseline)
*   FAST   start-up flag: VDD from power-up for some tens of us, then 0 V; 0 V in the DC operating point
* Junctions: one finger each, as=ad=W*0.34u, ps=pd=2*(W+0.34u). Bulks at their rail.
.subckt bias VDD VSS IBIAS VBN VCN VBP VCP IPA VGF VSF FAST

* --- NMOS master: five sink units, cascoded, diode-connected from the cascode drain (IBIAS node).
* The cascodes hold the master sinks at the same VDS as every copy: l=2u units have strong DIBL
* (about 15 % current change between VDS=0.12 and 0.30 V), so an uncascoded master would not copy.
XMNM1 nm IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM2 nm IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM3 nm IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM4 nm IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM5 nm IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC1 IBIAS VCN nm VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC2 IBIAS VCN nm VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC3 IBIAS VCN nm VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC4 IBIAS VCN nm VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC5 IBIAS VCN nm VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* VBN is the IBIAS node through a small rhigh (no DC current: gates only): two ports need a real element.
XRBN IBIAS VBN VSS rhigh w=0.5u l=10u

* --- VCN generator: 50 nA into a diode (w=0.5u l=0.5u, the density of the cascode units) on a weak
* device (w=0.3u l=15u, W/L 50x lower, gate also at VCN): in weak inversion the weak device drops
* a few UT, so every sink unit sits at VDS ~0.08 to 0.13 V over the corners (block deck).
* Its 50 nA comes from an uncascoded PMOS mirror fed by an NMOS half unit, so VCN does not depend
* on VBP or VCP (no zero-current state: VBP's master needs VCN to start).
XMNS1 ps VBN VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPS1 ps ps VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPS2 VCN ps VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNG1 VCN VCN ng VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNG2 ng VCN VSS VSS sg13_lv_nmos w=0.3u l=15u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* --- VBP master: an NMOS unit with its cascode sinks 100 nA from the PMOS unit and its cascode
* (low-voltage cascode: VBP is taken at the cascode drain).
XMNB1 nb VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB2 VBP VCN nb VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB1 pb VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB2 VBP VCP pb VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* --- VCP generator: a cascoded NMOS half unit sinks 50 nA from a PMOS diode (w=1u l=0.5u, the
* density of the PMOS cascode units) under a weak PMOS (w=0.3u l=30u, gate at VCP) that sets the VSD of
* every PMOS unit under its cascode (the CSA input devices kept ~0.3 V in the block deck at tt).
XMNV1 nv VBN VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNV2 VCP VCN nv VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPV1 VCP VCP pv VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPV2 pv VCP VDD VDD sg13_lv_pmos w=0.3u l=30u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* --- VSF: a replica of the CSA input PMOS (l=0.5u) at a higher current density: twelve w=0.3u
* l=0.5u devices in series, diode-connected, at ~50 nA. In the block decks VSF - IN came out -0.13 V (tt),
* -0.11 V (ss_cold), -0.14 V (ff_hot): same device length, so VT and mobility track the CSA input.
XMNF1 nsf VBN VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNF2 VSF VCN nsf VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPF1 sf1 VSF VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPF2 sf2 VSF sf1 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPF3 sf3 VSF sf2 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPF4 sf4 VSF sf3 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPF5 sf5 VSF sf4 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPF6 sf6 VSF sf5 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPF7 sf7 VSF sf6 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPF8 sf8 VSF sf7 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPF9 sf9 VSF sf8 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPF10 sf10 VSF sf9 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPF11 sf11 VSF sf10 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPF12 VSF VSF sf11 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* --- IPA chain. Stage A: a long NMOS (w=0.3u l=30u) at VBN sinks ~9 nA (8.5 to 9.5 nA over corners:
* long devices track each other far better than narrow short ones). PMOS master 2 x w=8u l=1u.
XMNA pa VBN VSS VSS sg13_lv_nmos w=0.3u l=30u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPA1 pa pa VDD VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPA2 pa pa VDD VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* IPA output: w=1u l=60u, ~1/620 of the master: ~15 pA into the CSA input.
XMPO IPA pa VDD VDD sg13_lv_pmos w=1u l=60u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Replica current: ten copies of the IPA device (separate instances) into the replica node R.
XMPR1 r pa VDD VDD sg13_lv_pmos w=1u l=60u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR2 r pa VDD VDD sg13_lv_pmos w=1u l=60u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR3 r pa VDD VDD sg13_lv_pmos w=1u l=60u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR4 r pa VDD VDD sg13_lv_pmos w=1u l=60u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR5 r pa VDD VDD sg13_lv_pmos w=1u l=60u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR6 r pa VDD VDD sg13_lv_pmos w=1u l=60u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR7 r pa VDD VDD sg13_lv_pmos w=1u l=60u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR8 r pa VDD VDD sg13_lv_pmos w=1u l=60u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR9 r pa VDD VDD sg13_lv_pmos w=1u l=60u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR10 r pa VDD VDD sg13_lv_pmos w=1u l=60u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --- VGF: the replica of Mf, ten Mf pairs (20 units w=0.5u l=10u) carrying 10 x IPA with source at VSF,
* same current density as Mf at zero leakage, so OUT's baseline equals VSF. The replica drain R drives
* an NMOS source follower (w=10u l=0.5u, deep weak inversion, VGS ~0.15 V so that R sits near IN's
* level) whose source is VGF: the follower, not the pA node, drives the ~1.5 pF of the 2N+2 gates.
* Loop: R rises when the replica carries less than its share, the follower lifts VGF.
XMRF1 r VGF VSF VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRF2 r VGF VSF VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRF3 r VGF VSF VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRF4 r VGF VSF VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRF5 r VGF VSF VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRF6 r VGF VSF VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRF7 r VGF VSF VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRF8 r VGF VSF VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRF9 r VGF VSF VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRF10 r VGF VSF VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRF11 r VGF VSF VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRF12 r VGF VSF VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRF13 r VGF VSF VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRF14 r VGF VSF VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRF15 r VGF VSF VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRF16 r VGF VSF VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRF17 r VGF VSF VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRF18 r VGF VSF VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRF19 r VGF VSF VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRF20 r VGF VSF VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFO VDD r VGF VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* Follower bias: cascoded NMOS half unit, 50 nA (keeps the VGF pole well above the replica loop's crossover).
XMFB1 nfb VBN VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFB2 VGF VCN nfb VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* --- Start-up boost while FAST is high: ~1 nA more into IPA and ~10 nA more into R (the same 1:10
* ratio as IPA:replica, so OUT stays near VSF while boosted). NMOS pass devices with gate FAST: when
* FAST is low their VGS is -V(IN) or -V(R), so they add no leakage to the pA nodes.
XMPBI bi pa VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNSI bi FAST IPA VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBR1 br pa VDD VDD sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPBR2 br pa VDD VDD sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMNSR br FAST r VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* --- Start-up timer: a PMOS copy of the stage-A master (w=1u l=1u, ~0.5 nA) charges a cap_cmim
* (~60 fF) from 0 V at power-up; FAST falls when CT crosses the first inverter's threshold.
* In the DC operating point CT sits at VDD, so FAST is low.
XMPT ct pa VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCT ct VSS cap_cmim w=6.3u l=6.3u
* First inverter long (l=2u) to limit its crowbar current while CT crosses slowly.
XMI1P n1 ct VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI1N n1 ct VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI2P fastb n1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2N fastb n1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI3P FAST fastb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI3N FAST fastb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bias
