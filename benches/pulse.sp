* pulse: gain and peaking time of the channel for a 5.9 keV photon (1640 e) at zero leakage
* Prints gain_vfc = (peak of SHO - baseline) / Q and tpeak_ns = time from the start of the
* 10 ns charge pulse to the SHO peak. The disc and trim DAC load SHO as in use (code 16).
* The same pulse at 1 nA gives gain_1n_vfc, tpeak_1n_ns and gain_change_pct = 100 x (G(1 nA) /
* G(0 nA) - 1).
.param ileak=0 qin={1640*1.602177e-19} tq=0.5u vref0=0.27 vth0=0.6 ibias0=500n
.param b0=0 b1=0 b2=0 b3=0 b4=1
.include fixture.inc
.include trimbits.inc
vthsrc vth_src 0 {vth0}
rthsrc vth_src VTH 10k
cthpad VTH 0 1p
* Charge: 10 ns current pulse with 1 ns edges into IN (holes).
iq 0 IN PULSE(0 {qin/10n} {tq} 1n 1n 9n 1)
xch VDD VSS IBIAS IN VREF VTH T0 T1 T2 T3 T4 HIT channel
.include ../cells/channel.spice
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
echo "baseline_v = $&base"
set gain0 = "$&gain"

* 1 nA: new names, so that a failed measurement leaves no figure instead of the 0 nA one
alterparam ileak=1n
reset
tran 1n 3u 0 5n
meas tran base1 FIND v(xch.xcore.sho) AT=0.49u
meas tran peak1 MAX v(xch.xcore.sho) from=0.5u to=3u
meas tran tpk1 MAX_AT v(xch.xcore.sho) from=0.5u to=3u
let gain1 = (peak1 - base1)/(1640*1.602177e-19)*1e-15
let tpeak1ns = (tpk1 - 0.5u)*1e9
let change = 100*(gain1/$gain0 - 1)
echo "gain_1n_vfc = $&gain1"
echo "tpeak_1n_ns = $&tpeak1ns"
echo "gain_change_pct = $&change"
.endc
.end
