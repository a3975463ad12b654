* Girnel shaper: CR-RC2 shaper with baseline restorer (IHP SG13G2, sg13_lv devices)
*
* .subckt shaper VDD VSS SHI SHF BLR SHO VREF VBN VCN VBP VCP FAST
*   SHI   input, the integrator's virtual ground (the input gate); the pole-zero block draws
*         N*Q and N*(ILEAK+IPA) out of it through Cpz and Mpz
*   SHF   the integrator's feedback node (Rf, Cfs), and
*   BLR   the restorer's output current: the channel ties both to SHI; they are separate
*         ports only so that the loops bench can open the integrator's and the restorer's loop
*   SHO   output to the discriminator, baseline = VREF, rises with a hit
*   VREF  baseline reference (~0.27 V)
*   VBN/VCN, VBP/VCP  bias bank gates (NMOS sink unit 1u/2u = 100 nA, PMOS source unit 2u/2u
*         = 100 nA, and their cascode gates)
*   FAST  start-up flag, high (VDD) for ~30 to 150 us after power-up: restorer in fast mode
*
* Built from three leaf subcircuits so that the bench can open each loop:
*   shaper_amp  integrator amplifier (input gate IN -> output X)
*   shaper_rc   Rf||Cfs feedback and the passive pole R2-C2
*   shaper_blr  baseline restorer (senses SHO, sources current into SHI)
*
* Junction areas: one finger each, as=ad=W*0.34u, ps=pd=2*(W+0.34u).

*---------------------------------------------------------------------------------------------
* Integrator amplifier: PMOS-input cascoded common-source stage.
.subckt shaper_amp VDD VSS IN X VBN VCN VCP
* input device: two units w=2u l=0.5u at 0.5 uA each (0.25 uA/um, as the preamp's input PMOS, so
* that SHI sits at IN's level). Two units, not one: gm ~21 uS roughly halves the integrator's
* closed-loop pole (~60 ns with one unit), the largest single step in the channel's gain (+10 % at
* tt for 0.5 uA, against +3 % for two more CSA input units)
XM1a d1 IN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1b d1 IN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PMOS cascode at VCP, one unit per M1 unit: keeps M1's drain fixed (gain, DIBL); 5x the unit's
* current density so that its source sits higher and X can rise to ~VDD-0.25 V
XM2a X VCP d1 VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2b X VCP d1 VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NMOS cascode at VCN, two units: 5x the unit's density (narrower than the sink) so that the
* sink's drain sits ~0.15 V and the cascode stays saturated down to X ~0.22 V (baseline 0.27 V)
XM3a X VCN n3 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3b X VCN n3 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* sink 1 uA = 10 separate units of 1u/2u (one w=5u device gives ~0.72 uA in this kit: the
* width does not scale linearly): M1's current; the restorer's copy sinks Rf's current beside it
XM4a n3 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4b n3 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4c n3 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4d n3 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4e n3 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4f n3 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4g n3 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4h n3 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4i n3 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4j n3 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends shaper_amp

*---------------------------------------------------------------------------------------------
* Feedback network and passive pole.
.subckt shaper_rc SHI X SHO VSS
* Cfs = 5 fF (1.77 um square of cap_cmim, Cf's unit). Rf's own distributed capacitance to its
* body at X adds ~34 fF (an AC run of this cell: Rf||Cfs is 49 fF with Cfs = 15 fF), so the
* feedback capacitance is Cfs_eff ~39 fF and tau1 = Rf*Cfs_eff ~130 ns. Cfs is kept small because
* Rf's part is a floor: the gain N/Cfs_eff ~1.3 V/fC x the pulse's ballistic factor ~0.27 is
* ~0.36 V/fC at tt; with 15 fF and 30 fF the gain at ff_hot fell to 0.26 and 0.22
XCfs SHI X cap_cmim w=1.77u l=1.77u
* Rf = 3.4 Mohm in five series pieces (210 um of 0.5 um rhigh each, ~0.68 Mohm), so that its
* distributed capacitance (~110 fF) is modelled: tau1 = Rf*Cfs ~170 ns. Body terminal at X,
* not VSS (rhigh drawn over an n-well tied to X): with its ~110 fF to ground the line delays
* Cfs's discharge and X undershoots by ~5 % (run with the body at VSS: 5.3 %; at X: 0.07 %).
* The n-well's own capacitance to the substrate (not in the model) then loads X.
XRf1 SHI f1 X rhigh w=0.5u l=210u
XRf2 f1 f2 X rhigh w=0.5u l=210u
XRf3 f2 f3 X rhigh w=0.5u l=210u
XRf4 f3 f4 X rhigh w=0.5u l=210u
XRf5 f4 X X rhigh w=0.5u l=210u
* R2 ~0.97 Mohm (two 150 um pieces) with C2 = 55 fF (6 um square) plus the load (disc ~10 fF,
* restorer gate, R2's own capacitance, 4 fF of wire): tau2 ~75 ns, shorter than tau1 because the
* CSA's rise (~90 ns) and the integrator's closed-loop pole (~35 ns) add to the peaking time.
* C2 still >> the disc input so the disc's kickback and spread matter little; R2 >> 1/gm(M1)
* so the integrator's loop gain holds above 1/tau2
XR2a X r2 VSS rhigh w=0.5u l=150u
XR2b r2 SHO VSS rhigh w=0.5u l=150u
XC2 SHO VSS cap_cmim w=6u l=6u
.ends shaper_rc

*---------------------------------------------------------------------------------------------
* Baseline restorer: a symmetrical OTA (PMOS pair, 1:1 outputs, ~1 nA tail) integrates
* SHO - VREF on Cint at node G; G drives the output PMOS Mr, which sources Rf's DC current
* plus the pole-zero block's DC current into SHI. A copy Mrc of Mr is mirrored into a sink at
* X, so that M1 keeps its 1 uA (and SHI its level) whatever Rf's current is at the corner.
.subckt shaper_blr VDD VSS SHI X SHO VREF VBP FAST
* output device, moderate inversion (gm/I ~8) to keep the restorer's gain gm*Rf ~6 low;
* saturated at VSD = VDD - SHI ~0.3 V; small gate (1.2 um2): its gate leakage (~2 pA) loads
* G, where the slow OTA delivers only ~0.15 nA
XMr SHI G VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* copy of Mr and its mirror into X (1:1)
XMrc dc G VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdc dc dc VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMxc X dc VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* integrating capacitor, 2 pF cap_cmim to VDD (G follows VDD: supply noise does not reach Mr;
* a MOS capacitor would leak ~2 pA/um2 of gate current into G)
XCint G VDD cap_cmim w=36.5u l=36.5u
* slow OTA: tail ~1 nA from VBP (narrow long PMOS); gm ~14 nS with A = gm(Mr)*Rf ~6 over
* 2 pF gives the slow loop's crossover (~5 kHz). Every NMOS runs at >= 0.5 nA through
* 0.3u/80u stacks: a shorter or wider lv NMOS passes ~0.5 nA at VGS = 0 at ff, 70 C, and a
* diode of it would sit in triode.
XMts tail VBP VDD VDD sg13_lv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* input pair, bulk tied to the common source (own n-well): lower VSG leaves headroom for
* the fast-mode tail at 1.14 V with the inputs at 0.27 V. SHO on Mpa: SHO up -> G down -> more
* current into SHI -> X and SHO down
XMpa na SHO tail tail sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpb nb VREF tail tail sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* diode loads (two 0.3u/40u in series) and 1:1 outputs
XMna1 na na sa VSS sg13_lv_nmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMna2 sa na VSS VSS sg13_lv_nmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMnb1 nb nb sb VSS sg13_lv_nmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMnb2 sb nb VSS VSS sg13_lv_nmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMoa1 pa na soa VSS sg13_lv_nmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMoa2 soa na VSS VSS sg13_lv_nmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMob1 G nb sob VSS sg13_lv_nmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMob2 sob nb VSS VSS sg13_lv_nmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* PMOS mirror of side a into G (long: sits at VSG ~0.25 V at 0.5 nA)
XMpd pa pa VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpo G pa VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* fast mode (FAST high): inverter for FASTB, extra tail ~50 nA from VBP through a switch:
* gm x50, so the loop crosses over at ~0.2 MHz and G slews ~0.5 V in ~20 us
XMi1 FASTB FAST VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi2 FASTB FAST VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMtf tf VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsf tail FASTB tf VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends shaper_blr

*---------------------------------------------------------------------------------------------
.subckt shaper VDD VSS SHI SHF BLR SHO VREF VBN VCN VBP VCP FAST
XA VDD VSS SHI X VBN VCN VCP shaper_amp
XN SHF X SHO VSS shaper_rc
XB VDD VSS BLR X SHO VREF VBP FAST shaper_blr
.ends shaper
