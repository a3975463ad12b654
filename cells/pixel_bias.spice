* Each pixel's bias: the column bank's line currents arrive here and each is taken into a diode of
* the pixel's own, so that every gate voltage is made against this pixel's VDD and VSS and not
* against the column's foot (design review R14). The diodes are copies of the bank's, so that at
* tt every stage of the pixel runs at the current of the single channel. Each line end is the
* diode's node: IBN the NMOS master, ICN the VCN diode, IBP the VBP diode, ICP the VCP diode,
* IBND and IBPD the discriminator's (their gate lines too), IPAREF stage A's PMOS diode. BG, BSTB
* and N1B come from the column's start-up boost and its timer.
.subckt pixel_bias VDD VSS IBN ICN IBP ICP IBND IBPD IPAREF BG BSTB N1B VBN VCN VBP VCP IPA

* NMOS MASTER
* The bank's master copied: 96 um2 of gate for its mismatch, which every stage of this pixel now
* shares, and the same stacked l=2u units and cascodes, so that its 500 nA line current sets
* today's VBN. Its cascodes take the pixel's own VCN diode.
XMNM1a nm1a IBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM1b nm1b IBN nm1a VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM1c nm IBN nm1b VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM2a nm2a IBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM2b nm2b IBN nm2a VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM2c nm IBN nm2b VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM3a nm3a IBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM3b nm3b IBN nm3a VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM3c nm IBN nm3b VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM4a nm4a IBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM4b nm4b IBN nm4a VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM4c nm IBN nm4b VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM5a nm5a IBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM5b nm5b IBN nm5a VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM5c nm IBN nm5b VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM6a nm6a IBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM6b nm6b IBN nm6a VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM6c nm IBN nm6b VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM7a nm7a IBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM7b nm7b IBN nm7a VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM7c nm IBN nm7b VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM8a nm8a IBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM8b nm8b IBN nm8a VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM8c nm IBN nm8b VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM9a nm9a IBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM9b nm9b IBN nm9a VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM9c nm IBN nm9b VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM10a nm10a IBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM10b nm10b IBN nm10a VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM10c nm IBN nm10b VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM11a nm11a IBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM11b nm11b IBN nm11a VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM11c nm IBN nm11b VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM12a nm12a IBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM12b nm12b IBN nm12a VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM12c nm IBN nm12b VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM13a nm13a IBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM13b nm13b IBN nm13a VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM13c nm IBN nm13b VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM14a nm14a IBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM14b nm14b IBN nm14a VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM14c nm IBN nm14b VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM15a nm15a IBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM15b nm15b IBN nm15a VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM15c nm IBN nm15b VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM16a nm16a IBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM16b nm16b IBN nm16a VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM16c nm IBN nm16b VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC1 IBN ICN nm VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC2 IBN ICN nm VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC3 IBN ICN nm VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC4 IBN ICN nm VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC5 IBN ICN nm VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VCN DIODE
* the bank's diode at the cascode units' density, fed 50 nA by the ICN line
XMNG1 ICN ICN ng VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNG2 ng ICN VSS VSS sg13_lv_nmos w=0.3u l=15u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* VBP DIODE
* the bank's VBP master's PMOS side, the IBP line sinking its ~100 nA
XMPB1 pb IBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB2 IBP ICP pb VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VCP DIODE
* the bank's weak-device diode, whose drop is every PMOS unit's VSD; the ICP line sinks 50 nA
XMPV1 ICP ICP pv VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPV2 pv ICP VDD VDD sg13_lv_pmos w=0.3u l=30u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* DISCRIMINATOR AND DAC DIODES
* own diodes, so that the comparator's and the DAC's edges kick only these lines
* NMOS diode cascoded as the master, fed by the IBND line
XMDN1 ndx IBND VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDN2 IBND ICN ndx VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* PMOS diode cascoded as the VBP diode, the IBPD line sinking its current
XMDP3 pdx IBPD VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDP4 IBPD ICP pdx VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ~0.34 pF per line to take the edges' charge
XCDN IBND VSS cap_cmim w=15u l=15u
XCDP IBPD VDD cap_cmim w=15u l=15u

* IPA OUTPUT
* stage A's PMOS diode copied from the bank; the IPAREF line sinks its ~9 nA from this pixel's VDD
XMPA1 IPAREF IPAREF VDD VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPA2 IPAREF IPAREF VDD VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* IPA output, ~1/700 of the diode, at this pixel's IN. Its gate is kept small because the model's
* induced gate noise grows with (f*Cg)^2 and flows into IN.
XMPO IPA IPAREF VDD VDD sg13_lv_pmos w=0.3u l=25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* START-UP BOOST AT IN
* While BSTB is low, one stage-B unit adds to IPA; the column's replica takes ten at the 1:10
* ratio, so that OUT stays near VSF. BG is the stage-B gate while boosting and VDD after, so the
* unit draws nothing at DC; BG is made at the column's foot, so a far pixel's boost runs up to
* ~10 % low with its VDD drop, during start-up only.
XMBI bi BG VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PMOS pass, full VSG with its gate at 0 V while boosting, minimum size for little charge into IN
* at turn-off
XMSI IPA BSTB bi VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* BI pull-down, a long PMOS: it draws little from IN while the pass turns off, and leaves BI at
* ~|VTP| below IN, so that the off pass leaks nothing into IN
XMDI VSS N1B bi VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* BIAS-LINE FILTERS
* ~10 Mohm and ~1 pF per line, a ~10 us time constant well inside the start-up, as in the bank:
* every unit copies its line's noise, now also that of the column's output devices.
XRFN IBN VBN VSS rhigh w=0.5u l=3675u
XCFN VBN VSS cap_cmim w=26u l=26u
XRFC ICN VCN VSS rhigh w=0.5u l=3675u
XCFC VCN VSS cap_cmim w=26u l=26u
XRFP IBP VBP VSS rhigh w=0.5u l=3675u
XCFP VBP VDD cap_cmim w=26u l=26u
XRFQ ICP VCP VSS rhigh w=0.5u l=3675u
XCFQ VCP VDD cap_cmim w=26u l=26u
.ends pixel_bias
