* loops: phase margins of the three feedback loops, each opened at its break point in
* channel_core by Tian's double injection, at zero leakage and at 1 nA (the restorer's and the
* CSA's loop gains move with leakage); each locked figure is the worse of the two.
*   loop 1, CSA: IN (input gate, detector 50 fF) against FB (Cf and Mf)
*   loop 2, shaper integrator: SHI (input gate) against SHF (Rf and Cfs)
*   loop 3, baseline restorer: SHI against BLR (the restorer's output current)
.param ileak=0 vref0=0.27 vth0=0.6 ibias0=500n
.param b0=0 b1=0 b2=0 b3=0 b4=1
.param va1=0 ia1=0 va2=0 ia2=0 va3=0 ia3=0
.include fixture.inc
.include trimbits.inc
vthsrc vth_src 0 {vth0}
rthsrc vth_src VTH 10k
cthpad VTH 0 1p
xch VDD VSS IBIAS IN FB SHI SHF BLR VREF VTH T0 T1 T2 T3 T4 HIT channel_core
.include ../cells/channel.spice
vz1 IN FB 0 AC {va1}
iz1 0 FB 0 AC {ia1}
vz2 SHI SHF 0 AC {va2}
iz2 0 SHF 0 AC {ia2}
vz3 SHI BLR 0 AC {va3}
iz3 0 BLR 0 AC {ia3}
.control
set num_threads=1
optran 1 1 1 100n 500u 10u
set loopids = ( 1 2 3 )
set anodes = ( fb shf blr )
set bnodes = ( in shi shi )
set pmnames = ( csa_pm_deg shaper_pm_deg blr_pm_deg )
* case1: zero leakage, case2: 1 nA; each locked figure is the worse of the two.
set caseparam = ileak
set cases = ( 0 1n )
.include loopgain.inc
.endc
.end
