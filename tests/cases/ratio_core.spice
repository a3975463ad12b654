* Stand-in for channel_core with a known answer for benches/ratio.sp: Mf carries exactly 1 nA
* from FB, the pole-zero path {impz} out of SHI, the restorer {irst} into BLR and Rf the rest
* through SHF; SHO follows a written pulse whose dip sits at {tdip}.
.param impz=58.8n irst=60n tdip=20u
.subckt channel_core VDD VSS IBIAS IN FB SHI SHF BLR VREF VTH T0 T1 T2 T3 T4 HIT
imf  FB  VSS 1n
rin  IN  nin 1Meg
vin  nin VSS 0.8
impz SHI VSS {impz}
irst VDD BLR {irst}
rf   SHF x 10Meg
vx   x   VSS 0.27
vsho sho VSS PWL(0 0.27 2u 0.27 2.3u 0.70 5u 0.28 {tdip} 0.26 {tdip+3u} 0.269 60u 0.27)
rib  IBIAS VSS 1Meg
rhit HIT VSS 1Meg
.ends channel_core
