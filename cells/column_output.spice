* One pixel's line currents, placed at the column's foot beside its bias bank (column_bias):
* copies of the bank's devices that fed each line's diode in the single channel, so that a pixel's
* diodes carry today's currents. Every output is cascoded or long, so that the line's far-end
* level moves its current little.
.subckt column_output VDD VSS IBIAS vcni ps vbpi vcpi vbpcopy vkp IBN ICN IBP ICP IBND IBPD IPAREF
* IBN: five units 1:1 with the master copy's diode, 500 nA into the pixel's master, each with a
* second cascode on VKP, so that its first cascode's drain sits at the copy's diode level; the
* second cascode has the first's size, whose VSG the VKP reference copies
XMOB1 ob1 vbpcopy VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOC1 oc1 vcpi ob1 VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOD1 IBN vkp oc1 VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOB2 ob2 vbpcopy VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOC2 oc2 vcpi ob2 VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOD2 IBN vkp oc2 VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOB3 ob3 vbpcopy VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOC3 oc3 vcpi ob3 VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOD3 IBN vkp oc3 VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOB4 ob4 vbpcopy VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOC4 oc4 vcpi ob4 VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOD4 IBN vkp oc4 VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOB5 ob5 vbpcopy VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOC5 oc5 vcpi ob5 VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOD5 IBN vkp oc5 VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ICN: the VCN generator's PMOS, 50 nA
XMOS ICN ps VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* IBP: the VBP master's NMOS unit and cascode
XMOP1 op IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOP2 IBP vcni op VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ICP: the VCP generator's NMOS and cascode
XMOQ1 oq IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOQ2 ICP vcni oq VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* IBND: the PMOS unit and cascode that fed the VBND diode
XMODP1 odp vbpi VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMODP2 IBND vcpi odp VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* IBPD: the NMOS unit and cascode that fed the VBPD diode
XMODN1 odn IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMODN2 IBPD vcni odn VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* IPAREF: stage A's long sink, ~9 nA out of the pixel's IPA diode
XMOA IPAREF IBIAS VSS VSS sg13_lv_nmos w=0.3u l=30u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends column_output
