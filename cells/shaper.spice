* The shaper is three leaf subcircuits, so that the loops bench can open each loop: SHF (Rf and
* Cfs) and BLR (the restorer's output) are ports of their own, and the channel ties both to SHI.

* INTEGRATOR AMPLIFIER
.subckt shaper_amp VDD VSS IN X VBN VCN VCP
* input device: two 2u/0.5u units at 0.5 uA, the preamp's density so SHI sits at IN's level;
* gm ~21 uS for a fast closed-loop pole
XM1a d1 IN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1b d1 IN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PMOS cascode, one unit per M1 unit at 5x density: X swings to ~VDD - 0.25 V
XM2a X VCP d1 VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2b X VCP d1 VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NMOS cascode, one 1u/0.5u unit on each sink unit as in the bias master, so that the sink sits at
* the master's VDS (~90 mV) and not at ~50 mV, where the amplifier's gain followed every mV of VCN
XM3a X VCN n3 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3b X VCN n3 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3c X VCN n3 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3d X VCN n3 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3e X VCN n3 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3f X VCN n3 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3g X VCN n3 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3h X VCN n3 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3i X VCN n3 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3j X VCN n3 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* sink 1 uA: 10 units of 1u/2u (width does not scale current in this kit)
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

* FEEDBACK NETWORK AND PASSIVE POLE
.subckt shaper_rc SHI X SHO VSS
* Cfs 5 fF, Cf's unit: Rf's distributed capacitance adds ~34 fF, so tau1 = Rf*Cfs_eff ~130 ns;
* a small Cfs keeps N/Cfs_eff, the gain, high
XCfs SHI X cap_cmim w=1.77u l=1.77u
* Rf 3.4 Mohm: five 210 um pieces of 0.5 um rhigh, so its distributed capacitance is modelled.
* The body is X (rhigh over an n-well tied to X): a body at VSS delays Cfs's discharge and X
* undershoots. The well's own capacitance to the substrate is not in this model.
XRf1 SHI f1 X rhigh w=0.5u l=210u
XRf2 f1 f2 X rhigh w=0.5u l=210u
XRf3 f2 f3 X rhigh w=0.5u l=210u
XRf4 f3 f4 X rhigh w=0.5u l=210u
XRf5 f4 X X rhigh w=0.5u l=210u
* R2 ~0.97 Mohm, two 150 um pieces: tau2 ~50 ns with C2, SHO's wiring and the disc's input;
* shorter than tau1 because the CSA's rise and the integrator's pole add to the peaking time
XR2a X r2 VSS rhigh w=0.5u l=150u
XR2b r2 SHO VSS rhigh w=0.5u l=150u
* C2 33 fF (4.6 um square): a shorter tau2 keeps the gain at ff_hot above 0.28 V/fC
XC2 SHO VSS cap_cmim w=4.6u l=4.6u
.ends shaper_rc

* BASELINE RESTORER
* A slow OTA integrates SHO - VREF on Cint (node G); Mr sources Rf's DC current and the pole-zero
* block's into SHI. Mrc copies Mr into a sink at X, so M1 keeps its 1 uA whatever Rf's current.
.subckt shaper_blr VDD VSS SHI X SHO VREF VBP FAST
* output device: gm/I ~8 for a restorer gain gm*Rf ~6; 1.2 um2 gate, little leakage into G
XMr SHI G VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* copy of Mr and its 1:1 mirror into X
XMrc dc G VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdc dc dc VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMxc X dc VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Cint 3 pF cap_cmim to VDD: G follows VDD; a MOS capacitor would leak pA into G. 3 pF keeps the
* OTA's mirror poles, with their drawn wiring, far enough above the crossover (2 pF: 56 deg at tt)
XCint G VDD cap_cmim w=44.5u l=44.5u
* slow OTA: ~1 nA tail from VBP, gm ~14 nS, crossover ~4 kHz on 3 pF
* Every NMOS runs 0.3u/80u stacks at >= 0.5 nA, because a shorter or wider lv NMOS passes
* ~0.5 nA at VGS = 0 at ff, 70 C.
XMts tail VBP VDD VDD sg13_lv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* input pair, bulk on its common source for headroom at 1.14 V; SHO on Mpa, so SHO up pulls G
* down and sources more current into SHI
XMpa na SHO tail tail sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpb nb VREF tail tail sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* diode loads, two 0.3u/40u in series, and 1:1 outputs
XMna1 na na sa VSS sg13_lv_nmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMna2 sa na VSS VSS sg13_lv_nmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMnb1 nb nb sb VSS sg13_lv_nmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMnb2 sb nb VSS VSS sg13_lv_nmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMoa1 pa na soa VSS sg13_lv_nmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMoa2 soa na VSS VSS sg13_lv_nmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMob1 G nb sob VSS sg13_lv_nmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMob2 sob nb VSS VSS sg13_lv_nmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* PMOS mirror of side a into G, long for VSG ~0.25 V at 0.5 nA
XMpd pa pa VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpo G pa VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* fast mode while FAST is high: one PMOS unit (~100 nA) more tail through a switch, so that G
* slews onto 3 pF within the fast phase at ss_cold
XMi1 FASTB FAST VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi2 FASTB FAST VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMtf tf VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsf tail FASTB tf VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends shaper_blr

* SHAPER
.subckt shaper VDD VSS SHI SHF BLR SHO VREF VBN VCN VBP VCP FAST
XA VDD VSS SHI X VBN VCN VCP shaper_amp
XN SHF X SHO VSS shaper_rc
XB VDD VSS BLR X SHO VREF VBP FAST shaper_blr
.ends shaper
