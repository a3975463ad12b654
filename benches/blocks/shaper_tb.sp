* Girnel shaper block bench: operating point, loop gains, pulse gain, undershoot, baseline
* shift and start-up, at one corner.
* Corner: edit the four lines below (three .lib lines, one .param line for supply and
* temperature):
*   tt      : mos_tt  res_typ  cap_typ  vsup=1.20 tdeg=27
*   ss_cold : mos_ss  res_wcs  cap_wcs  vsup=1.14 tdeg=-20
*   ff_hot  : mos_ff  res_bcs  cap_bcs  vsup=1.26 tdeg=70
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vsup=1.20 tdeg=27
*
* Run from a folder holding the kit's .spiceinit, with PDK=ihp-sg13g2:
*   ngspice -b shaper_tb.sp
.temp {tdeg}
.include ../../cells/shaper.spice
.options method=gear reltol=1e-4

* charge: N = 50, Cpz = 250 fF; OUTs falls by N*Q/Cpz (Q/5fF) for 1640 e and 6100 e
.param nq1=0.26276f nq2=0.97733f
.param dv1={50*nq1/250f} dv2={50*nq2/250f}

*--------------------------------------------------------------------------------------------
* bias stand-ins (the bias bank's job): 100 nA into diode units; they follow VDD at start-up
Bbn vdd vbn I=100n*min(max(v(vdd)/0.8,0),1)
XMbn vbn vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Bcn vdd vcn I=100n*min(max(v(vdd)/0.8,0),1)
XMcn1 vcn vcn cn1 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcn2 cn1 cn1 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Bbp vbp 0 I=100n*min(max(v(vdd)/0.8,0),1)
XMbp vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Bcp vcp 0 I=100n*min(max(v(vdd)/0.8,0),1)
XMcp1 cp1 cp1 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcp2 vcp vcp cp1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* supply: constant; the start-up run alters it to a 1 us ramp
Vdd vdd 0 dc {vsup} pulse({vsup} {vsup} 0 1u 1u 1 2)
* FAST: low; the start-up run alters it to rise with VDD and fall at 60 us
Vfast fast 0 dc 0 pulse(0 0 0 1u 100n 59u 1)
* VREF: bench voltage through 10 kohm
Vref vref0 0 0.27
Rref vref0 vref 10k

*--------------------------------------------------------------------------------------------
* the block, with the preamp stand-in: OUTs falls by dv with a 10 ns ramp (the charge pulse)
* and a 60 ns pole (the preamp's rise); Cpz = 250 fF into SHI; Mpz's DC current N*(ILEAK+IPA)
* sunk out of SHI (1 nA at no leakage, 51 nA at 1 nA); 30 fF of wiring and Mpz drain
Vq q 0 dc 0 pulse(0 0 1u 10n 10n 1 2)
Rq q q1 60k
Cq q1 0 1p
Eo outs vo0 q1 0 -1
Vo0 vo0 0 0.7
Cpz outs shi 250f
Cw shi 0 30f
Ipz shi 0 dc 1n
Cdisc sho 0 10f
XSH vdd 0 shi shi shi sho vref vbn vcn vbp vcp fast shaper

*--------------------------------------------------------------------------------------------
* loop copies, on a constant supply: the same leaf cells with one loop opened at a gate
* (DC closed through 1 GH, AC injected through 1 F). The opened gate's own capacitance
* (a few fF) is missing from the closed node.
Vddl vddl 0 {vsup}
* restorer loop, opened at the OTA's SHO input: T = -v(shor)/v(shob)
Cpzr outr shir 250f
Vor outr 0 0.7
Cwr shir 0 30f
Ipzr shir 0 dc 1n
Cdr shor 0 10f
XAr vddl 0 shir xr vbn vcn vcp shaper_amp
XNr shir xr shor 0 shaper_rc
XBr vddl 0 shir xr shob vref vbp 0 shaper_blr
Lr shor shob 1e9
Cr shob injr 1
Vir injr 0 dc 0 ac 1
* integrator loop, opened at M1's gate: T = -v(shii)/v(gi)
Cpzi outi shii 250f
Voi outi 0 0.7
Cwi shii 0 30f
Ipzi shii 0 dc 1n
Cdi shoi 0 10f
XAi vddl 0 gi xi vbn vcn vcp shaper_amp
XNi shii xi shoi 0 shaper_rc
XBi vddl 0 shii xi shoi vref vbp 0 shaper_blr
Li shii gi 1e9
Ci gi inji 1
Vii inji 0 dc 0 ac 1

.control
set num_threads=1
option noinit
save all
*---------------- operating point at 1 nA (no leakage)
op
let vb1 = v(sho)
set vb1 = $&vb1
let vsupv = v(vdd)
set vsupv = $&vsupv
echo "=== operating point, Ipz = 1 nA (V)"
print v(vdd) v(vbn) v(vcn) v(vbp) v(vcp) v(vref)
print v(shi) v(xsh.x) v(sho) v(xsh.xb.g) v(xsh.xb.tail) v(xsh.xa.d1) v(xsh.xa.n3)
print v(xsh.xb.na) v(xsh.xb.nb) v(xsh.xb.pa) v(xsh.xb.dc)
let sho_minus_vref_mv = 1000*(v(sho)-v(vref))
print sho_minus_vref_mv
echo "=== branch currents (A): M1 (2 units), sink M4 (10 units), Mr, Mrc, Mxc, OTA tail, OTA outputs"
let im1 = @n.xsh.xa.xm1a.nsg13_lv_pmos[ids]+@n.xsh.xa.xm1b.nsg13_lv_pmos[ids]
print im1
let isink = @n.xsh.xa.xm4a.nsg13_lv_nmos[ids]+@n.xsh.xa.xm4b.nsg13_lv_nmos[ids]+@n.xsh.xa.xm4c.nsg13_lv_nmos[ids]+@n.xsh.xa.xm4d.nsg13_lv_nmos[ids]+@n.xsh.xa.xm4e.nsg13_lv_nmos[ids]+@n.xsh.xa.xm4f.nsg13_lv_nmos[ids]+@n.xsh.xa.xm4g.nsg13_lv_nmos[ids]+@n.xsh.xa.xm4h.nsg13_lv_nmos[ids]+@n.xsh.xa.xm4i.nsg13_lv_nmos[ids]+@n.xsh.xa.xm4j.nsg13_lv_nmos[ids]
print isink
print @n.xsh.xb.xmr.nsg13_lv_pmos[ids] @n.xsh.xb.xmrc.nsg13_lv_pmos[ids] @n.xsh.xb.xmxc.nsg13_lv_nmos[ids]
print @n.xsh.xb.xmts.nsg13_lv_pmos[ids] @n.xsh.xb.xmoa1.nsg13_lv_nmos[ids] @n.xsh.xb.xmob1.nsg13_lv_nmos[ids] @n.xsh.xb.xmpo.nsg13_lv_pmos[ids] @n.xsh.xb.xmsf.nsg13_lv_pmos[ids]
echo "=== saturation margins vds - vdsat (V): M1 M2 M3 M4a Mr Mxc"
print @n.xsh.xa.xm1a.nsg13_lv_pmos[vds]-@n.xsh.xa.xm1a.nsg13_lv_pmos[vdss]
print @n.xsh.xa.xm2a.nsg13_lv_pmos[vds]-@n.xsh.xa.xm2a.nsg13_lv_pmos[vdss]
print @n.xsh.xa.xm3a.nsg13_lv_nmos[vds]-@n.xsh.xa.xm3a.nsg13_lv_nmos[vdss]
print @n.xsh.xa.xm4a.nsg13_lv_nmos[vds]-@n.xsh.xa.xm4a.nsg13_lv_nmos[vdss]
print @n.xsh.xb.xmr.nsg13_lv_pmos[vds]-@n.xsh.xb.xmr.nsg13_lv_pmos[vdss]
print @n.xsh.xb.xmxc.nsg13_lv_nmos[vds]-@n.xsh.xb.xmxc.nsg13_lv_nmos[vdss]
print @n.xsh.xb.xmr.nsg13_lv_pmos[gm] @n.xsh.xa.xm1a.nsg13_lv_pmos[gm]
echo "=== block supply current (A), the four 100 nA bias stand-ins excluded:"
let iblk = -i(vdd) - 4*100n
print iblk
*---------------- operating point at 51 nA (1 nA leakage): baseline shift
alter ipz dc=51n
op
echo "=== operating point, Ipz = 51 nA"
print v(shi) v(xsh.x) v(sho) v(xsh.xb.g) @n.xsh.xb.xmr.nsg13_lv_pmos[ids]
let shift_mv = 1000*(v(sho) - $vb1)
print shift_mv
alter ipz dc=1n
*---------------- loop gains at 1 nA and 51 nA
echo "=== loops (fc in Hz, phase margin in deg)"
ac dec 40 10 100meg
let tb = -v(shor)/v(shob)
let ti = -v(shii)/v(gi)
let tbdb = db(tb)
let tidb = db(ti)
let tbph = 180/pi*cph(tb)
let tiph = 180/pi*cph(ti)
meas ac fc_blr when tbdb=0 fall=1
meas ac ph_blr find tbph at=fc_blr
meas ac fc_int when tidb=0 fall=1
meas ac ph_int find tiph at=fc_int
let pm_blr_1n = 180 + ph_blr
let pm_int_1n = 180 + ph_int
print fc_blr pm_blr_1n fc_int pm_int_1n
alter ipzr dc=51n
alter ipzi dc=51n
ac dec 40 10 100meg
let tb = -v(shor)/v(shob)
let ti = -v(shii)/v(gi)
let tbdb = db(tb)
let tidb = db(ti)
let tbph = 180/pi*cph(tb)
let tiph = 180/pi*cph(ti)
meas ac fc_blr when tbdb=0 fall=1
meas ac ph_blr find tbph at=fc_blr
meas ac fc_int when tidb=0 fall=1
meas ac ph_int find tiph at=fc_int
let pm_blr_51n = 180 + ph_blr
let pm_int_51n = 180 + ph_int
print fc_blr pm_blr_51n fc_int pm_int_51n
alter ipzr dc=1n
alter ipzi dc=1n
*---------------- transients: close the loop copies (they idle), keep few vectors
alter lr 1e-12
alter li 1e-12
alter cr 1e-15
alter ci 1e-15
save v(sho) v(xsh.x) v(shi) v(vdd) v(fast) v(xsh.xb.g)
*---------------- gain and peaking time, 1640 e, Ipz = 1 nA
let dv1 = 50*0.26276e-15/250e-15
let dv2 = 50*0.97733e-15/250e-15
set dv1 = $&dv1
set dv2 = $&dv2
alter @vq[pulse] = [ 0 $dv1 1u 10n 10n 1 2 ]
tran 1n 4u
meas tran base find v(sho) at=0.99u
meas tran pk max v(sho) from=1u to=4u
let dsho = deriv(v(sho))
meas tran tpk when dsho=0 fall=1 from=1.05u
let gain_vfc = (pk-base)/0.26276
let tpeak_ns = 1e9*(tpk-1u)
echo "=== 1640 e: gain (V/fC) and peaking time (ns)"
print gain_vfc tpeak_ns
*---------------- 6100 e at 1 nA and 51 nA: X peak, headroom, undershoot
alter @vq[pulse] = [ 0 $dv2 1u 10n 10n 1 2 ]
tran 5n 150u
meas tran base find v(sho) at=0.99u
meas tran xbase find v(xsh.x) at=0.99u
meas tran pk max v(sho) from=1u to=5u
meas tran xpk max v(xsh.x) from=1u to=5u
meas tran umin min v(sho) from=1.5u to=150u
meas tran tmin min_at v(sho) from=1.5u to=150u
let us_1n_pct = 100*(base-umin)/(pk-base)
let xpk_above_mv = 1000*(xpk-xbase)
let xheadroom_mv = 1000*(v(vdd)[0]-0.2-xpk)
let gain6100 = (pk-base)/0.97733
echo "=== 6100 e, Ipz = 1 nA"
print gain6100 xpk xpk_above_mv xheadroom_mv us_1n_pct tmin
alter ipz dc=51n
tran 5n 150u
meas tran base find v(sho) at=0.99u
meas tran xbase find v(xsh.x) at=0.99u
meas tran pk max v(sho) from=1u to=5u
meas tran xpk max v(xsh.x) from=1u to=5u
meas tran umin min v(sho) from=1.5u to=150u
meas tran tmin min_at v(sho) from=1.5u to=150u
let us_51n_pct = 100*(base-umin)/(pk-base)
let xpk_above_mv = 1000*(xpk-xbase)
let xheadroom_mv = 1000*(v(vdd)[0]-0.2-xpk)
let gain6100 = (pk-base)/0.97733
echo "=== 6100 e, Ipz = 51 nA"
print gain6100 xpk xpk_above_mv xheadroom_mv us_51n_pct tmin
alter ipz dc=1n
*---------------- start-up: VDD ramps in 1 us, FAST high with it until 60 us, then low
alter @vq[pulse] = [ 0 0 1u 10n 10n 1 2 ]
alter @vdd[pulse] = [ 0 $vsupv 0 1u 1u 1 2 ]
alter @vfast[pulse] = [ 0 $vsupv 0 1u 100n 59u 1 ]
tran 20n 600u
let err = abs(v(sho) - $vb1)
meas tran tset when err=0.5m cross=last
meas tran sho60 find v(sho) at=59.9u
meas tran sho100 find v(sho) at=100u
meas tran sho300 find v(sho) at=300u
meas tran sho600 find v(sho) at=599u
let settle_us = 1e6*tset
let step_at_release_mv = 1000*(sho100-sho60)
echo "=== start-up (baseline at the operating point: $vb1 V)"
print settle_us sho60 sho100 sho300 sho600
wrdata startup_sho.txt v(sho) v(xsh.xb.g) v(fast)
.endc
.end
