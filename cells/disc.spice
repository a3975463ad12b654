* disc: discriminator of the Girnel channel (IHP SG13G2, sg13_lv devices only)
*
* HIT = VDD when SHO > VTH + trim, 0 V otherwise.
* Stage 1: PMOS differential pair (SHO on MP1, VTH on MP2), tail from VBP.
*   Load: NMOS diode MNDA/MNDB with cross-coupled MNXA/MNXB at a cross/diode
*   ratio of 0.8: the positive feedback raises the stage gain about 1/(1-0.8)
*   ~ 5x, and since the ratio stays below 1 (also at 3 sigma of mismatch) the
*   stage has a single stable state: no hysteresis (design review, R6).
* Stage 2: the load nodes mirrored into a current comparator (MNO1, MPO3/MPO4, MNO2)
*   that turns the difference into a near-rail swing at OUT1.
* Stage 3: two current-starved inverters (~100 nA and ~200 nA crowbar at most, since
*   the calibrator votes at the trip point); the second drives HIT (XSPICE adc_bridge
*   and ~20 fF) at full swing.
* Trip offsets at code 16 (block deck, no mismatch): -1.1 mV tt, -0.7 mV ss_cold, -2.9 mV
*   ff_hot: stage 2 needs the SHO-side load node ~8 mV above the other one at the trip point.
* Trim: the trim DAC sources its current TRIMP into the SHO-side load node
*   and TRIMN into the VTH-side one. At the trip point the load currents match:
*   I(MP1) + I(TRIMP) = I(MP2) + I(TRIMN), so the trip point is
*   SHO - VTH = (I(TRIMP) - I(TRIMN)) / gm(MP1): more TRIMP = higher threshold.
*
* Nodes: TRIMP is the SHO-side load node (drain of MP1) and TRIMN the VTH-side load
*   node (drain of MP2): the trim DAC's outputs land on them directly. TAIL = pair source.
* VCN and VCP are not used here (no room for cascodes: at
*   1.14 V with SHO at 0.6 V the tail keeps ~0.1 V); kept for the bias
*   convention's port list.
* Current (block deck): 0.35 to 0.38 uA with HIT low, 0.45 to 0.55 uA with HIT high, up to
*   ~0.75 uA while the input sits within ~1 mV of the trip point (stage 3 crowbar).
*
* Junction areas: one finger each, as = ad = W*0.34u, ps = pd = 2*(W+0.34u).

.subckt disc VDD VSS SHO VTH TRIMP TRIMN HIT VBN VCN VBP VCP

* tail: three VBP units (w=2u l=2u each = 100 nA): 300 nA at every corner; the pair's
* gm (~4 uS a side) against the ~0.1 pF on each load node sets the decision time
XMPT1 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPT2 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPT3 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair: w/l = 8 (weak inversion at 100 nA, gm ~ 3 uS; 8 um2 each gives
* sigma(Vt) ~ 0.8 mV per device). Bulk on TAIL (own n-well): removes the body
* effect so the tail keeps its headroom with SHO = 0.6 V at 1.14 V.
XMP1 TRIMP SHO TAIL TAIL sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP2 TRIMN VTH TAIL TAIL sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* load: diode w=2u l=1u, cross-coupled w=1.6u l=1u (ratio 0.8 < 1 by w/l: gain ~5x, no
* latch; no hysteresis in the block deck at the three corners). l=1u, not 2u: half the
* gate area on the load nodes, whose capacitance against gm_d*(1 - ratio) sets the
* first stage's time constant (1 mV decision 443 -> 347 ns at tt)
XMNDA TRIMP TRIMP VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNDB TRIMN TRIMN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNXA TRIMP TRIMN VSS VSS sg13_lv_nmos w=1.6u l=1u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNXB TRIMN TRIMP VSS VSS sg13_lv_nmos w=1.6u l=1u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u

* stage 2: the VTH-side diode current mirrored at half size (w=1u l=2u, ~50 nA;
* l=2u for output resistance) through the PMOS mirror MPO3/MPO4 pulls OUT1 up; the
* SHO-side mirror MNO2 pulls it down. The PMOS mirror is small (w=0.5u l=1u) to keep
* the pole at P3 fast; OUT1 carries only drains and stage 3's small gates (~3 fF),
* so a 1 mV overdrive (~5 mV between the load nodes, ~8 nA at OUT1) slews it quickly.
XMNO1 P3 TRIMN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPO3 P3 P3 VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPO4 OUT1 P3 VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNO2 OUT1 TRIMP VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stage 3a: inverter starved to ~100 nA by one VBP unit and one VBN unit (a 50 nA
* stack made 3a too slow: 1.4 us at ff_hot); it draws that only while OUT1 sits at its
* threshold (the calibrator's votes).
* The inner devices are minimum size: their gates are most of OUT1's load.
XMPS1 NS1 VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPI1 N1 OUT1 NS1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNI1 N1 OUT1 NN1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNS1 NN1 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stage 3b: output inverter, starved to ~200 nA by two VBP units and two VBN units
* (separate instances): when the input sits exactly at the trip point (a noise-free
* vote), N1 can rest mid-rail, and an unstarved inverter would then draw ~10 uA. HIT
* still swings rail to rail; its edges into ~20 fF take ~60 ns.
XMPS2 NS2 VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPS2B NS2 VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPI2 HIT N1 NS2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI2 HIT N1 NN2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNS2 NN2 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNS2B NN2 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends disc
