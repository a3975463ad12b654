* core: gain and peaking time of the whole channel on the extracted preamp and shaper, 1640 e at
* zero leakage, once as extracted and once with the n-well under Rf on X (design review R10: the
* kit's Magic rules extract no well capacitance). Prints gain_vfc, tpeak_ns, gain_well_vfc,
* tpeak_well_ns. bias, disc and trimdac are not drawn: their schematics come in by .include.
.param ileak=0 qin={1640*1.602177e-19} tq=0.5u vref0=0.27 vth0=0.6 ibias0=500n
.param b0=0 b1=0 b2=0 b3=0 b4=1
.param wellon=0
.include fixture.inc
.include trimbits.inc
.include ../build/layout/well.inc
vthsrc vth_src 0 {vth0}
rthsrc vth_src VTH 10k
cthpad VTH 0 1p
iq 0 IN PULSE(0 {qin/10n} {tq} 1n 1n 9n 1)
xch VDD VSS IBIAS IN VREF VTH T0 T1 T2 T3 T4 HIT channel inner=0
.include ../cells/channel.spice
.include ../cells/bias.spice
.include ../cells/disc.spice
.include ../cells/trimdac.spice
* Rf's n-well to the substrate on X: the kit's n-well/substrate junction, bottom and edge
* ($PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib, subckt ddnwpsub, model
* doutcaparea_mod at xd = 0: cj 70.13e-18 F/um2, mj 0.3874, vj 0.3357 V; cjsw 471.3e-18 F/um,
* mjsw 0.2843, php 0.6372 V; area in um2, edge in um); no current, only its capacitance.
* wellon = 0 leaves a millionth of it.
.model dnwsub D (is=1e-30 cj=70.13e-18 mj=0.3874 vj=0.3357 cjsw=471.3008e-18 mjsw=0.2842892 php=0.6372219)
dwell VSS xch.xcore.xsh.x dnwsub area={max(wellon,1e-6)*rf_well_a*1e12} pj={max(wellon,1e-6)*rf_well_p*1e6}
.save v(xch.xcore.sho)
.control
set num_threads=1
optran 1 1 1 100n 500u 10u
tran 1n 3u 0 5n
meas tran base FIND v(xch.xcore.sho) AT=0.49u
meas tran peak MAX v(xch.xcore.sho) from=0.5u to=3u
meas tran tpk MAX_AT v(xch.xcore.sho) from=0.5u to=3u
let gain = (peak - base)/(1640*1.602177e-19)*1e-15
let tpeakns = (tpk - 0.5u)*1e9
echo "gain_vfc = $&gain"
echo "tpeak_ns = $&tpeakns"
alterparam wellon=1
reset
tran 1n 3u 0 5n
meas tran basew FIND v(xch.xcore.sho) AT=0.49u
meas tran peakw MAX v(xch.xcore.sho) from=0.5u to=3u
meas tran tpkw MAX_AT v(xch.xcore.sho) from=0.5u to=3u
let gainw = (peakw - basew)/(1640*1.602177e-19)*1e-15
let tpeakw = (tpkw - 0.5u)*1e9
echo "gain_well_vfc = $&gainw"
echo "tpeak_well_ns = $&tpeakw"
.endc
.end
