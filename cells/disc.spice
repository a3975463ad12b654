* VCN and VCP are not used, because at 1.14 V with SHO at 0.6 V the tail leaves no headroom for
* cascodes. They stay in the port list in the bias lines' common order.

.subckt disc VDD VSS SHO VTH TRIMP TRIMN HIT VBN VCN VBP VCP

* TAIL: three VBP units, 300 nA for the pair's gm against ~0.1 pF a load node, which sets the
* decision time
XMPT1 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPT2 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPT3 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INPUT PAIR: w/l 8, weak inversion at 100 nA, 8 um2 for sigma(Vt) ~0.8 mV
* bulk on TAIL in its own well, for the tail's headroom with SHO at 0.6 V and VDD at 1.14 V
XMP1 TRIMP SHO TAIL TAIL sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP2 TRIMN VTH TAIL TAIL sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* CROSS-COUPLED LOAD: cross/diode ratio 0.8 for ~5x gain, l=1u for little gate capacitance on the
* load nodes, which sets the first stage's time constant
* The ratio stays below 1 at 3 sigma of mismatch, so that the stage never latches and has no
* hysteresis.
XMNDA TRIMP TRIMP VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNDB TRIMN TRIMN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNXA TRIMP TRIMN VSS VSS sg13_lv_nmos w=1.6u l=1u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNXB TRIMN TRIMP VSS VSS sg13_lv_nmos w=1.6u l=1u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u

* STAGE 2 COMPARATOR
* half-size copies of the load diodes, ~50 nA, l=2u for output resistance
XMNO1 P3 TRIMN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* small PMOS mirror for a fast pole at P3
XMPO3 P3 P3 VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPO4 OUT1 P3 VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNO2 OUT1 TRIMP VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* STAGE 3 INVERTERS
* first inverter starved to ~100 nA, drawn only while OUT1 sits at its threshold during the
* calibrator's votes
XMPS1 NS1 VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* minimum inner devices, their gates are most of OUT1's load
XMPI1 N1 OUT1 NS1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNI1 N1 OUT1 NN1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNS1 NN1 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverter starved to ~200 nA by two units a side, because N1 can rest mid-rail on a
* noise-free vote
XMPS2 NS2 VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPS2B NS2 VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPI2 HIT N1 NS2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI2 HIT N1 NN2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNS2 NN2 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNS2B NN2 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends disc
