* VCN and VCP are not used, because at 1.14 V with SHO at 0.6 V the tail leaves no headroom for
* cascodes. They stay in the port list in the bias lines' common order.

.subckt disc VDD VSS SHO VTH TRIMP TRIMN HIT VBN VCN VBP VCP

* TAIL
XMPT1 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three units, 300 nA
XMPT2 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPT3 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INPUT PAIR
* Bulk on VDD, so that the gate-to-bulk capacitance loads SHO alike whether the pair is balanced
* or steered, and the shaped pulse keeps its height at the trip. VTH sits ~45 mV above SHO's
* baseline, so the tail keeps its headroom at 1.14 V in spite of the body effect.
XMP1 TRIMP SHO TAIL VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ 4 um2: small gate load on SHO, sigma(Vt) ~1.1 mV; shared drain
XMP2 TRIMN VTH TAIL VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u

* NEUTRALISATION
* SHO's pair side loads SHO more when the pair is balanced than when it is steered (a balanced
* tail half-follows SHO). XCN couples SHO to TRIMN, which moves with SHO at ~1.4x when balanced,
* so its charge cancels the extra gate charge there; XCP is its twin on the VTH side for
* symmetry. Capacitors carry no DC, so offset and hysteresis stay as they are.
XCN SHO TRIMN cap_cmim w=1.5u l=1.5u $ ~3.7 fF: inside 30 e of the static trip at every corner (pulse_threshold)
XCP VTH TRIMP cap_cmim w=1.5u l=1.5u $ twin of XCN, so both load nodes carry the same capacitance

* FIRST-STAGE LOAD
* Cross/diode ratio 0.5 for a gain of ~3 with tau = C / (0.5 gm), ~20 ns at tt. The ratio stays
* far below 1 at 3 sigma of mismatch, so the stage never latches and has no hysteresis.
XMNDA TRIMP TRIMP VSS VSS sg13_lv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, for a low gm/I and little offset
XMNDB TRIMN TRIMN VSS VSS sg13_lv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNXA TRIMP TRIMN VSS VSS sg13_lv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half the diode
XMNXB TRIMN TRIMP VSS VSS sg13_lv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SECOND STAGE
* The same 0.5 ratio on PMOS loads, for a gain of ~2.5.
XMNA QA TRIMP VSS VSS sg13_lv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half the diode, ~50 nA
XMNB QB TRIMN VSS VSS sg13_lv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPDA QA QA VDD VDD sg13_lv_pmos w=0.8u l=0.4u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ short, QA's gates set the pole
XMPDB QB QB VDD VDD sg13_lv_pmos w=0.8u l=0.4u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPXA QA QB VDD VDD sg13_lv_pmos w=0.4u l=0.4u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ half the diode
XMPXB QB QA VDD VDD sg13_lv_pmos w=0.4u l=0.4u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* THIRD STAGE
XMPC QC QA VDD VDD sg13_lv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 1.5 diodes, ~100 nA to slew OUT
XMPO OUT QB VDD VDD sg13_lv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNC QC QC VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNO OUT QC VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* FOURTH STAGE
* XMNK is a copy of XMNC at about its current density, so OUT trips near QC's level. Both halves
* of the third stage then see the same drain levels at the trip, and the disc has no systematic
* offset at any corner.
XMPS1 N1 VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit, 100 nA only while HIT is high
XMNK N1 OUT VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT INVERTER
* Starved by four units a side, ~400 nA, because N1 can rest mid-rail on a noise-free vote. The
* current is drawn only during an edge; it sets HIT's rise into ~20 fF.
XMPS2A NS2 VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPS2B NS2 VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPS2C NS2 VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPS2D NS2 VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPI2 HIT N1 NS2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI2 HIT N1 NN2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNS2A NN2 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNS2B NN2 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNS2C NN2 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNS2D NN2 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends disc
