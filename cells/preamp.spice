* FB (Cf and Mf's drain) is a port of its own so that the loops bench can open the CSA loop;
* the channel ties it to IN.
.subckt preamp VDD VSS IN FB OUT SHI VBN VCN VBP VCP VGF
* INPUT DEVICE: 7 units of 2u/0.5u at 0.5 uA, gm ~78 uS in moderate inversion
* Units, not one wide device, because this kit's current does not scale with W; the shaper's
* input runs at the same density so that SHI tracks IN.
XMIN1 pc IN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN2 pc IN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN3 pc IN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN4 pc IN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN5 pc IN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN6 pc IN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN7 pc IN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PMOS CASCODE: one 2u/0.5u unit per input unit, few drains on OUT
XMCP1 OUT VCP pc VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCP2 OUT VCP pc VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCP3 OUT VCP pc VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCP4 OUT VCP pc VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCP5 OUT VCP pc VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCP6 OUT VCP pc VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCP7 OUT VCP pc VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NMOS SINK: 35 units of 1u/2u at 100 nA, a unit's density keeps the sink saturated
XMSN1 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN2 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN3 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN4 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN5 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN6 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN7 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN8 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN9 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN10 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN11 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN12 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN13 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN14 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN15 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN16 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN17 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN18 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN19 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN20 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN21 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN22 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN23 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN24 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN25 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN26 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN27 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN28 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN29 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN30 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN31 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN32 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN33 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN34 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN35 nc VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* NMOS CASCODE: one 1u/0.5u unit on each sink unit
XMCN1 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN2 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN3 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN4 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN5 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN6 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN7 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN8 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN9 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN10 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN11 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN12 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN13 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN14 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN15 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN16 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN17 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN18 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN19 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN20 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN21 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN22 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN23 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN24 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN25 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN26 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN27 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN28 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN29 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN30 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN31 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN32 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN33 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN34 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN35 OUT VCN nc VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* FEEDBACK
* Cf 10 fF: two 1.77u squares of cap_cmim (5 fF each). Twice the unit halves the charge that the
* CSA leaves on IN's ~120 fF at the peak, which Mf returns at 1 nA but not at 0 nA.
XCF1 OUT FB cap_cmim w=1.77u l=1.77u
XCF2 OUT FB cap_cmim w=1.77u l=1.77u
* Mf: two 0.5u/10u units, 10 um2 for ~3.7 % ratio mismatch; weak inversion, saturated
XMF1 FB VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMF2 FB VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* POLE-ZERO BLOCK, N = 56
* Mpz is 2N units of Mf's device on Mf's gate and source, drains on SHI, so the current leaving
* SHI is N x (ILEAK + IPA + i_signal) at every instant. N = 56 keeps Rf's distributed
* capacitance small beside N/Cfs in the shaper's gain, and the gain at ff_hot above 0.28 V/fC.
XMPZ1 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ2 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ3 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ4 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ5 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ6 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ7 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ8 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ9 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ10 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ11 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ12 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ13 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ14 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ15 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ16 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ17 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ18 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ19 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ20 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ21 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ22 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ23 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ24 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ25 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ26 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ27 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ28 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ29 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ30 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ31 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ32 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ33 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ34 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ35 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ36 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ37 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ38 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ39 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ40 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ41 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ42 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ43 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ44 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ45 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ46 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ47 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ48 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ49 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ50 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ51 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ52 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ53 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ54 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ55 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ56 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ57 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ58 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ59 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ60 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ61 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ62 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ63 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ64 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ65 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ66 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ67 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ68 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ69 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ70 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ71 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ72 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ73 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ74 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ75 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ76 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ77 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ78 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ79 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ80 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ81 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ82 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ83 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ84 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ85 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ86 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ87 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ88 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ89 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ90 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ91 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ92 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ93 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ94 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ95 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ96 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ97 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ98 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ99 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ100 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ101 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ102 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ103 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ104 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ105 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ106 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ107 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ108 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ109 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ110 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ111 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZ112 SHI VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Dummies at the column ends, drain and source on OUT, gate on the VGF sheet
XMD1 OUT VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD2 OUT VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD3 OUT VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD4 OUT VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD5 OUT VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD6 OUT VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD7 OUT VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD8 OUT VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* BALANCE UNITS: 38 units of Mf's device on Mf's gate and source, drains on VDD. OUT's own
* capacitance (junctions, wiring, ~80 fF extracted) is no part of the N+1 feedback copies on OUT,
* so at 0 nA it keeps charge on IN; these units give it a conductance in Mf's ratio, so that
* OUT's whole load scales with Cf and Mf alike and the leakage cannot move the gain.
XMB1 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB2 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB3 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB4 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB5 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB6 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB7 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB8 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB9 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB10 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB11 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB12 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB13 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB14 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB15 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB16 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB17 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB18 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB19 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB20 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB21 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB22 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB23 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB24 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB25 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB26 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB27 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB28 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB29 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB30 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB31 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB32 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB33 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB34 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB35 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB36 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB37 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB38 VDD VGF OUT VSS sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Cpz: N units of Cf, 112 of the cap_cmim unit, so Cpz/Cf = Mpz/Mf
XCPZ1 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ2 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ3 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ4 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ5 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ6 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ7 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ8 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ9 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ10 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ11 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ12 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ13 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ14 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ15 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ16 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ17 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ18 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ19 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ20 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ21 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ22 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ23 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ24 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ25 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ26 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ27 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ28 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ29 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ30 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ31 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ32 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ33 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ34 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ35 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ36 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ37 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ38 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ39 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ40 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ41 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ42 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ43 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ44 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ45 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ46 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ47 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ48 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ49 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ50 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ51 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ52 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ53 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ54 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ55 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ56 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ57 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ58 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ59 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ60 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ61 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ62 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ63 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ64 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ65 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ66 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ67 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ68 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ69 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ70 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ71 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ72 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ73 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ74 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ75 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ76 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ77 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ78 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ79 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ80 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ81 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ82 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ83 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ84 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ85 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ86 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ87 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ88 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ89 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ90 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ91 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ92 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ93 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ94 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ95 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ96 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ97 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ98 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ99 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ100 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ101 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ102 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ103 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ104 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ105 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ106 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ107 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ108 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ109 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ110 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ111 OUT SHI cap_cmim w=1.77u l=1.77u
XCPZ112 OUT SHI cap_cmim w=1.77u l=1.77u
.ends preamp
