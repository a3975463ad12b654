* One pixel's analog part: its bias diodes, the channel's blocks and the test pulse. The pixel's
* logic (calibrator, counter) joins later through d_cosim on VDDD and VSSD, which stay apart from
* VDD and VSS: only the test pulse's TPEN inverter draws from them here. The line ends IBN ..
* IPAREF take the column's currents; VGF, FAST, BG, BSTB and N1B are the column's shared lines.
.subckt pixel VDD VSS VDDD VSSD IN VREF VTH TP TPEN T0 T1 T2 T3 T4 HIT
+ IBN ICN IBP ICP IBND IBPD IPAREF VGF FAST BG BSTB N1B inner=0
xbias VDD VSS IBN ICN IBP ICP IBND IBPD IPAREF BG BSTB N1B VBN VCN VBP VCP IN pixel_bias
xpre  VDD VSS IN IN OUT SHI VBN VCN VBP VCP VGF preamp
xsh   VDD VSS SHI SHI SHI SHO VREF VBN VCN VBP VCP FAST shaper
xdisc VDD VSS SHO VTH TRIMP TRIMN HIT IBND VCN IBPD VCP disc
xdac  VDD VSS IBND T0 T1 T2 T3 T4 TRIMP TRIMN trimdac
xtp   VDDD VSSD VSS IN TP TPEN testpulse
* WIRE LOADS
* Estimated routes, metal over substrate at about 0.1 fF/um, as in the channel; inner = 1 adds
* the preamp's and shaper's inner wiring for a run on their schematics.
cw_in   IN   VSS 5f            $ detector bump to the CSA gate, ~50 um
cw_out  OUT  VSS {8f*inner}    $ inside the preamp: Cf, Mf, the Mpz array and Cpz
cw_shi  SHI  VSS {2f+8f*inner} $ preamp to shaper ~20 um; inside: Mpz drains, Cpz, integrator gate
cw_sho  SHO  VSS {4f+9f*inner} $ shaper to the discriminator ~40 um; inside: C2, R2, restorer gate
cw_vgf  VGF  VSS {5f+5f*inner} $ column line to the preamp ~50 um; inside: across the Mpz array
cw_trp  TRIMP VSS 3f           $ trim DAC to the discriminator load, ~30 um
cw_trn  TRIMN VSS 3f           $ trim DAC to the discriminator load, ~30 um
cw_tp   TP   VSS 2f            $ column line to the pass, ~20 um
.ends pixel
