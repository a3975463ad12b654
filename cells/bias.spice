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
*   VBND   VBN's level on a line of its own for the discriminator and the trim DAC
*   VBPD   VBP's level on a line of its own for the discriminator
*   FAST   start-up flag: VDD from power-up for some tens of us, then 0 V; 0 V in the DC operating point
* Junctions: one finger each, as=ad=W*0.34u, ps=pd=2*(W+0.34u). Bulks at their rail.
* Noise: the four convention lines leave the block through RC low-pass filters (section at the end);
* every device inside the block uses the unfiltered nodes IBIAS, vcni, vbpi, vcpi, so that the
* block's own loops and the start-up timers do not see the filters' delay.
.subckt bias VDD VSS IBIAS VBN VCN VBP VCP IPA VGF VSF FAST VBND VBPD

* --- NMOS master: five sink units, cascoded, diode-connected from the cascode drain (IBIAS node).
* The cascodes hold the master sinks at the same VDS as every copy: l=2u units have strong DIBL
* (about 15 % current change between VDS=0.12 and 0.30 V), so an uncascoded master would not copy.
XMNM1 nm IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM2 nm IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM3 nm IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM4 nm IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM5 nm IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC1 IBIAS vcni nm VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC2 IBIAS vcni nm VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC3 IBIAS vcni nm VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC4 IBIAS vcni nm VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC5 IBIAS vcni nm VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* VBN is the IBIAS node through the VBN filter (end of the block): the sink units of the other blocks
* copy the master's current noise times their number (25 in the CSA) unless VBN is filtered.

* --- VCN generator: 50 nA into a diode (w=0.5u l=0.5u, the density of the cascode units) on a weak
* device (w=0.3u l=15u, W/L 50x lower, gate also at VCN): in weak inversion the weak device drops
* a few UT, so every sink unit sits at VDS ~0.08 to 0.13 V over the corners (block deck).
* Its 50 nA comes from an uncascoded PMOS mirror fed by an NMOS half unit, so VCN does not depend
* on VBP or VCP (no zero-current state: VBP's master needs VCN to start).
XMNS1 ps IBIAS VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPS1 ps ps VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPS2 vcni ps VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNG1 vcni vcni ng VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNG2 ng vcni VSS VSS sg13_lv_nmos w=0.3u l=15u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* --- VBP master: an NMOS unit with its cascode sinks 100 nA from the PMOS unit and its cascode
* (low-voltage cascode: VBP is taken at the cascode drain).
XMNB1 nb IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB2 vbpi vcni nb VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB1 pb vbpi VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB2 vbpi vcpi pb VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* --- VCP generator: a cascoded NMOS half unit sinks 50 nA from a PMOS diode (w=1u l=0.5u, the
* density of the PMOS cascode units) under a weak PMOS (w=0.3u l=30u, gate at VCP) that sets the VSD of
* every PMOS unit under its cascode (the CSA input devices kept ~0.3 V in the block deck at tt).
XMNV1 nv IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNV2 vcpi vcni nv VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPV1 vcpi vcpi pv VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPV2 pv vcpi VDD VDD sg13_lv_pmos w=0.3u l=30u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* --- VSF: a replica of the CSA input PMOS (l=0.5u) at a higher current density: twelve w=0.3u
* l=0.5u devices in series, diode-connected, at ~50 nA. In the block decks VSF - IN came out -0.13 V (tt),
* -0.11 V (ss_cold), -0.14 V (ff_hot): same device length, so VT and mobility track the CSA input.
XMNF1 nsf IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNF2 VSF vcni nsf VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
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
XMNA pa IBIAS VSS VSS sg13_lv_nmos w=0.3u l=30u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPA1 pa pa VDD VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPA2 pa pa VDD VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* IPA output: w=0.3u l=25u, ~1/700 of the master: 13 pA (tt), 12 pA (ss_cold), 18 pA (ff_hot) in the
* channel. Small gate (7.5 um2): the first cut's w=1u l=60u gate put its induced gate-current noise
* (the model's igig, growing with (f*Cg)^2) into IN, 5x the shot noise of its own 16 pA at 400 kHz;
* at 7.5 um2 it is about equal to the shot noise. Narrower or shorter (w=0.15u l=8u) left 9 pA at ss_cold.
XMPO IPA pa VDD VDD sg13_lv_pmos w=0.3u l=25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Replica current: ten copies of the IPA device (separate instances, same w=0.3u l=25u) into the replica node R.
XMPR1 r pa VDD VDD sg13_lv_pmos w=0.3u l=25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR2 r pa VDD VDD sg13_lv_pmos w=0.3u l=25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR3 r pa VDD VDD sg13_lv_pmos w=0.3u l=25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR4 r pa VDD VDD sg13_lv_pmos w=0.3u l=25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR5 r pa VDD VDD sg13_lv_pmos w=0.3u l=25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR6 r pa VDD VDD sg13_lv_pmos w=0.3u l=25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR7 r pa VDD VDD sg13_lv_pmos w=0.3u l=25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR8 r pa VDD VDD sg13_lv_pmos w=0.3u l=25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR9 r pa VDD VDD sg13_lv_pmos w=0.3u l=25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPR10 r pa VDD VDD sg13_lv_pmos w=0.3u l=25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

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
XMFB1 nfb IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFB2 VGF vcni nfb VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* --- Stage B: the boost and timer master: a w=0.3u l=30u sink at VBN (~9 nA, as stage A) into eight
* PMOS units w=2u l=1u, so that one unit copies ~1.1 nA (identical units: a w=2u copy of a w=8u
* master gave 1/27 instead of 1/4 at ff_hot, where these PMOS run at VSG ~0.1 V). Stage B's node
* carries ~0.4 pF and settles in a few us; stage A's (master plus the 11 IPA/replica gates, ~1 pF) in
* some tens of us.
XMNB pbb IBIAS VSS VSS sg13_lv_nmos w=0.3u l=30u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPB3 pbb pbb VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB4 pbb pbb VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB5 pbb pbb VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB6 pbb pbb VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB7 pbb pbb VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB8 pbb pbb VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB9 pbb pbb VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB10 pbb pbb VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* --- Start-up boost, two phases. Phase 1 (BSTB low, the first ~30 us): ~1.2 nA more into IPA and
* ~12 nA more into R (the IPA:replica ratio 1:10, so OUT stays near VSF while boosted); it lifts IN
* to its operating point and takes OUT off VDD. Phase 2 (boost off, FAST still high to ~80 us): the
* preamplifier settles back to IPA while the restorer is still fast, so the N x boost step at SHI is
* absorbed before the restorer goes slow. The boost copies are PMOS units of the stage-B master whose
* common gate BG is switched (stage B's gate while boosting, VDD after), so they draw nothing at DC.
XMBG bg bstb pbb VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* BG pull-up after phase 1: long and narrow, so the short overlap with XMBG barely lifts pbb
XMBU bg n1b VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* IN boost: one stage-B unit (~1.1 nA) into BI
XMBI bi bg VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PMOS pass BI -> IPA (gate BSTB at 0 V while boosting: full VSG, unlike the NMOS pass of the first
* cut, whose VGS was only VDD - V(IN) ~0.4 V). Minimum size, so that its channel charge at turn-off
* puts only ~0.05 fC into IN. Off, BI is pulled to VSS, so its gate sits ~0.4 V above both
* terminals: no subthreshold leak into IN at any corner (a plain off PMOS leaks ~15 pA at ff_hot).
XMSI IPA bstb bi VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* BI pull-down after phase 1: a PMOS (gate N1B, low after phase 1) that takes BI to ~|VTP|, still
* ~0.4 V below IN, so XMSI stays reverse-biased. Not an NMOS: an off lv NMOS leaks ~0.5 nA at ff_hot
* and took most of the boost there. Weak (long), so that while BSTB rises it draws little from IN
* through XMSI before XMSI is off.
XMDI VSS n1b bi VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* R boost: ten stage-B units, copies of XMBI (separate instances, the 1:10 ratio of IPA to the replica)
XMBR1 br bg VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBR2 br bg VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBR3 br bg VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBR4 br bg VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBR5 br bg VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBR6 br bg VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBR7 br bg VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBR8 br bg VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBR9 br bg VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBR10 br bg VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSR r bstb br VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDR VSS n1b br VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* --- Timers. Each: one stage-B unit (w=2u l=1u, ~1.1 nA) charges a cap_cmim from
* 0 V at power-up; an inverter with a small weak PMOS (w=0.15u l=2u: ~2 fF of inverted gate to VDD, so the
* supply ramp couples only a few % of VDD into the cap) and a long NMOS (w=0.15u l=4u: threshold near
* VDD/2 at every corner) detects it, and a latch PMOS (gate at that inverter's output) then pulls the
* cap to VDD: a clean single edge, and a DC state held by a device of ~0.1 uA, not by the sub-nA
* charger. (The first cut's timer node was held at DC only by its 0.36 nA charger: ngspice's gmin
* stepping starts with every node near 0 V, saw FAST high, and the flip of FAST while gmin fell broke
* the channel's operating point.) At power-up the inverter's input is at 0 V, so its output follows
* VDD and the latch PMOS stays off. Latch PMOS w=0.3u l=0.5u: stronger than the inverter's PMOS, so
* that during gmin stepping the cap is pulled up before the inverter can drive FAST high; its off leak
* (tens of pA at ff_hot) stays far below the charger.
* Phase-1 timer (boost): ~74 fF, BSTB rises after ~30 us at tt (~17 us at ff_hot).
XMT1 ct1 pbb VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCT1 ct1 VSS cap_cmim w=7u l=7u
XML1 ct1 n1b VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA1P n1b ct1 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA1N n1b ct1 VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA2P bstb n1b VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA2N bstb n1b VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* FAST timer: ~290 fF, FAST falls after ~115 us at tt and ss_cold (~75 us at ff_hot): phase 2 leaves
* the restorer ~80 us in fast mode after the boost ends, for G to slew onto Cint's 3 pF at ss_cold.
XMT2 ct2 pbb VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCT2 ct2 VSS cap_cmim w=14u l=14u
XML2 ct2 n2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMF1P n2 ct2 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMF1N n2 ct2 VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMF2P fastb n2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMF2N fastb n2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* FAST driver: l=1u, so that FAST's edge takes tens of ns rather than a few (softer step into the
* restorer's switches and the supply)
XMF3P FAST fastb VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMF3N FAST fastb VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* --- Bias-line filters: a rhigh w=0.5u l=3675u (~10 Mohm) in series and a cap_cmim 26u x 26u (~1 pF)
* to the rail that the line's gates are referred to (VSS for VBN and VCN, VDD for VBP and VCP):
* corner ~16 kHz, time constant ~10 us, short against FAST's ~75 us. (2 Mohm left the channel's
* integrated output noise 5 % higher: the resistors' own noise below the corner.) At 400 kHz the unfiltered VCN and
* VCP generators put ~0.4 uV/rtHz on their lines (the weak devices' noise through a high-impedance
* diode node) and VBN carried the master's noise; filtered, every line carries < 25 nV/rtHz, and the
* resistors' own noise is part of that. DC: each resistor carries only the gate leakage of the lines'
* loads (< 0.15 mV across it in the channel at tt, ss_cold and ff_hot), so each line is defined at DC.
XRFN IBIAS VBN VSS rhigh w=0.5u l=3675u
XCFN VBN VSS cap_cmim w=26u l=26u
XRFC vcni VCN VSS rhigh w=0.5u l=3675u
XCFC VCN VSS cap_cmim w=26u l=26u
XRFP vbpi VBP VSS rhigh w=0.5u l=3675u
XCFP VBP VDD cap_cmim w=26u l=26u
XRFQ vcpi VCP VSS rhigh w=0.5u l=3675u
XCFQ VCP VDD cap_cmim w=26u l=26u

* --- Discriminator and trim DAC lines, VBND and VBPD: the unit gate levels from cascoded diodes of
* their own, each fed by one unit copied from the masters, so that the comparator's and the DAC's
* switching edges kick only these lines. On the front end's lines (high impedance behind their
* 10 Mohm filters) the same edges had put ~8 mV rms on the integrator output during calibration.
XMDP1 pdd vbpi VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDP2 VBND vcpi pdd VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NMOS unit and its cascode, diode-connected from the cascode drain as the master is: VBND carries
* the master's level at the same VDS, so the disc's and DAC's units copy 100 nA as every other unit
XMDN1 ndx VBND VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDN2 VBND vcni ndx VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDN3 ndd IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDN4 VBPD vcni ndd VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* PMOS unit and its cascode, diode-connected from the cascode drain, as the VBP master
XMDP3 pdx VBPD VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDP4 VBPD vcpi pdx VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ~0.34 pF on each line (cap_cmim 15u x 15u): the edges' charge lands here, not on the diodes' 1/gm alone
XCDN VBND VSS cap_cmim w=15u l=15u
XCDP VBPD VDD cap_cmim w=15u l=15u
.ends bias
