* enc_leakage: ENC at one leakage (the parameter ileak, swept by `signoff sim --at`), from .noise
* with the leakage's shot noise, an estimate; the gain is a 1640 e pulse's at the same leakage.
.param ileak=0 qin={1640*1.602177e-19} tq=0.5u vref0=0.27 vth0=0.6 ibias0=500n
.param b0=0 b1=0 b2=0 b3=0 b4=1
.include fixture.inc
.include trimbits.inc
vthsrc vth_src 0 {vth0}
rthsrc vth_src VTH 10k
cthpad VTH 0 1p
iq 0 IN PULSE(0 {qin/10n} {tq} 1n 1n 9n 1) AC 1
xch VDD VSS IBIAS IN VREF VTH T0 T1 T2 T3 T4 HIT channel
.include ../cells/channel.spice
.control
set num_threads=1
optran 1 1 1 100n 500u 10u
tran 1n 3u 0 5n
meas tran base FIND v(xch.xcore.sho) AT=0.49u
meas tran peak MAX v(xch.xcore.sho) from=0.5u to=3u
let gpe = (peak - base)/1640
set gpe0 = "$&gpe"
noise v(xch.xcore.sho) iq dec 20 1 1g
let enc = onoise_total/$gpe0
echo "enc_at_e = $&enc"
echo "note: ENC is a .noise estimate, not a measurement of a clocked circuit"
.endc
.end
