* trimdac: 5-bit offset-binary trim DAC of the Girnel discriminator (IHP SG13G2, sg13_lv)
*
* Code = {T4..T0} (full-swing logic, 0/VDD). Bit i steers 2^i unit currents Iu to
* TRIMP when Ti = 1 and to TRIMN when Ti = 0; one more unit always goes to TRIMN.
*   I(TRIMP) = code * Iu,  I(TRIMN) = (32 - code) * Iu,
*   I(TRIMP) - I(TRIMN) = 2 (code - 16) Iu: zero at code 16 (T4 = 1, others 0),
*   and the sum (32 Iu) does not depend on the code, so the disc's common mode
*   does not move with the trim.
* Both outputs SOURCE current (PMOS units); the disc takes TRIMP into its
* SHO-side load node and TRIMN into its VTH-side load node, so a higher code
* raises the trip point by LSB = 2 Iu / gm(pair).
*
* Reference and tracking: gm(pair) ~ I(tail) / (n UT) falls with temperature, so an Iu that
* is a fixed fraction of the 100 nA bias unit gives an LSB ~ T (0.80 / 1.04 / 1.30 mV at
* ss_cold / tt / ff_hot with a stack of l=2u VBN units). The reference here is two
* w=1u l=6u NMOS in series on VBN: a long lv NMOS has a lower threshold than the l=2u
* unit that defines VBN (halo implants), so it carries exp(dVt / (n UT)) times its w/l share,
* a factor that falls with temperature and cancels the UT in gm. Over l = 4u / 6u / 8u the
* LSB went from rising to falling with temperature; l=6u is flat: block deck LSB 1.078 /
* 1.037 / 1.047 mV at ss_cold / tt / ff_hot (range -16 LSB / +15 LSB from code 16).
* Reference ~30 nA (simulated) into the PMOS diode of 15 unit instances; each DAC unit
* is one more such instance: Iu ~ 2 nA.
* Matching: unit gate area 8 um2, sigma(Vt) = 2.2 mV*um / sqrt(8) ~ 0.78 mV
* (kit mismatch section), ~2.3 % of Iu in weak inversion; the worst step (code 15
* -> 16) has 31 units in it: sigma(DNL) ~ sqrt(31) x 2.3 % ~ 0.13 LSB.
* Every unit is a separate instance (a copy made with m= shares one mismatch draw).
* Switches: PMOS pairs, gate Ti to TRIMN and Tib to TRIMP (a PMOS conducts on a low gate);
* Tib from one minimum inverter per bit (no static current at full-swing inputs).
* Current (block deck): 0.10 uA tt, 0.13 uA ss_cold, 0.10 uA ff_hot.
*
* Junction areas: one finger each, as = ad = W*0.34u, ps = pd = 2*(W+0.34u).

.subckt trimdac VDD VSS VBN T0 T1 T2 T3 T4 TRIMP TRIMN
* reference: two w=1u l=6u NMOS in series on VBN (~30 nA): see the tracking note above
XMNR0 PD VBN RS1 VSS sg13_lv_nmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR1 RS1 VBN VSS VSS sg13_lv_nmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* PMOS diode: 15 instances of the DAC unit (w=1u l=8u), so Iu = I(reference) / 15
XMPD0 PD PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD1 PD PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD2 PD PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD3 PD PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD4 PD PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD5 PD PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD6 PD PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD7 PD PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD8 PD PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD9 PD PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD10 PD PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD11 PD PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD12 PD PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD13 PD PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD14 PD PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the always-on unit into TRIMN (makes code 16 the zero)
XMU_Z TRIMN PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 0: 1 unit(s) w=1u l=8u (~2 nA each) on node S0, steered by T0
XMU0_0 S0 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* switch to TRIMP when T0 = 1
XMSP0 TRIMP T0B S0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* switch to TRIMN when T0 = 0
XMSN0 TRIMN T0 S0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* inverter T0 -> T0B
XMIP0 T0B T0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN0 T0B T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 1: 2 unit(s) w=1u l=8u (~2 nA each) on node S1, steered by T1
XMU1_0 S1 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU1_1 S1 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* switch to TRIMP when T1 = 1
XMSP1 TRIMP T1B S1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* switch to TRIMN when T1 = 0
XMSN1 TRIMN T1 S1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* inverter T1 -> T1B
XMIP1 T1B T1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN1 T1B T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 2: 4 unit(s) w=1u l=8u (~2 nA each) on node S2, steered by T2
XMU2_0 S2 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU2_1 S2 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU2_2 S2 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU2_3 S2 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* switch to TRIMP when T2 = 1
XMSP2 TRIMP T2B S2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* switch to TRIMN when T2 = 0
XMSN2 TRIMN T2 S2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* inverter T2 -> T2B
XMIP2 T2B T2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN2 T2B T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 3: 8 unit(s) w=1u l=8u (~2 nA each) on node S3, steered by T3
XMU3_0 S3 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU3_1 S3 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU3_2 S3 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU3_3 S3 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU3_4 S3 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU3_5 S3 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU3_6 S3 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU3_7 S3 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* switch to TRIMP when T3 = 1
XMSP3 TRIMP T3B S3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* switch to TRIMN when T3 = 0
XMSN3 TRIMN T3 S3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* inverter T3 -> T3B
XMIP3 T3B T3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN3 T3B T3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 4: 16 unit(s) w=1u l=8u (~2 nA each) on node S4, steered by T4
XMU4_0 S4 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU4_1 S4 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU4_2 S4 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU4_3 S4 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU4_4 S4 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU4_5 S4 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU4_6 S4 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU4_7 S4 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU4_8 S4 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU4_9 S4 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU4_10 S4 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU4_11 S4 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU4_12 S4 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU4_13 S4 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU4_14 S4 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU4_15 S4 PD VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* switch to TRIMP when T4 = 1
XMSP4 TRIMP T4B S4 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* switch to TRIMN when T4 = 0
XMSN4 TRIMN T4 S4 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* inverter T4 -> T4B
XMIP4 T4B T4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN4 T4B T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends trimdac
