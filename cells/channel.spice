* FB, SHF and BLR are separate nets so that the loops bench can open the CSA, integrator and
* restorer loops by double injection; channel ties them as the drawn wires do. The disc and trim
* DAC take their gate levels from lines of their own (VBND, VBPD), so that their switching does
* not reach the front end's filtered bias lines.
.subckt channel_core VDD VSS IBIAS IN FB SHI SHF BLR VREF VTH T0 T1 T2 T3 T4 HIT inner=0
xbias VDD VSS IBIAS VBN VCN VBP VCP IN VGF VSF FAST VBND VBPD bias
xpre  VDD VSS IN FB OUT SHI VBN VCN VBP VCP VGF preamp
xsh   VDD VSS SHI SHF BLR SHO VREF VBN VCN VBP VCP FAST shaper
xdisc VDD VSS SHO VTH TRIMP TRIMN HIT VBND VCN VBPD VCP disc
xdac  VDD VSS VBND T0 T1 T2 T3 T4 TRIMP TRIMN trimdac
* WIRE LOADS
* Estimated routes, metal over substrate at about 0.1 fF/um; plain capacitors because they model
* routing, not a drawn device. The sign-off simulates the preamp and shaper from their extraction,
* which carries their inner wiring, so inner = 0; inner = 1 adds an estimate of it for a run on
* their schematics (signoff sim --schematic).
cw_in   IN   VSS 5f            $ detector bump to the CSA gate, ~50 um
cw_out  OUT  VSS {8f*inner}    $ inside the preamp: Cf, Mf, the Mpz array and Cpz
cw_shi  SHI  VSS {2f+8f*inner} $ preamp to shaper ~20 um; inside: Mpz drains, Cpz, integrator gate
cw_sho  SHO  VSS {4f+9f*inner} $ shaper to the discriminator ~40 um; inside: C2, R2, restorer gate
cw_vgf  VGF  VSS {5f+5f*inner} $ bias bank to the preamp ~50 um; inside: across the Mpz array
cw_trp  TRIMP VSS 3f           $ trim DAC to the discriminator load, ~30 um
cw_trn  TRIMN VSS 3f           $ trim DAC to the discriminator load, ~30 um
.ends channel_core

.subckt channel VDD VSS IBIAS IN VREF VTH T0 T1 T2 T3 T4 HIT inner=0
xcore VDD VSS IBIAS IN IN SHI SHI SHI VREF VTH T0 T1 T2 T3 T4 HIT channel_core inner={inner}
.ends channel
