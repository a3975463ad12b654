* noise: equivalent noise charge at the shaper output, from .noise (an estimate: ngspice has no
* periodic noise analysis, and the channel runs unclocked here), at zero leakage and at 1 nA.
* The sensor leakage carries its shot noise 2qI (design review R7, see fixture.inc).
* ENC = (output noise rms, 1 Hz to 1 GHz) / (gain in V per electron, from a 1640 e pulse at the
* same leakage). Also printed: the share that the leakage's own shot noise adds, from .noise
* with the shot-noise source silenced, against 2q*ileak times the integral of |Z(f)|^2 from an
* .ac run of IN's current to SHO (design review R7: they should agree within 10 %).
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
* --- zero leakage
tran 1n 3u 0 5n
meas tran base FIND v(xch.xcore.sho) AT=0.49u
meas tran peak MAX v(xch.xcore.sho) from=0.5u to=3u
let gpe = (peak - base)/1640
set gpe0 = "$&gpe"
noise v(xch.xcore.sho) iq dec 20 1 1g
let enc = onoise_total/$gpe0
set enc0 = "$&enc"
* --- 1 nA
alterparam ileak=1n
reset
tran 1n 3u 0 5n
meas tran base FIND v(xch.xcore.sho) AT=0.49u
meas tran peak MAX v(xch.xcore.sho) from=0.5u to=3u
let gpe = (peak - base)/1640
set gpe1 = "$&gpe"
noise v(xch.xcore.sho) iq dec 20 1 1g
let vn = onoise_total
set vn1 = "$&vn"
let enc = onoise_total/$gpe1
set enc1 = "$&enc"
* --- the leakage's own shot noise: the same run with its source silenced (R -> 1e12 times)
alterparam rshotk=1e12
reset
noise v(xch.xcore.sho) iq dec 20 1 1g
let encs = sqrt($vn1^2 - onoise_total^2)/$gpe1
set encshot = "$&encs"
ac dec 50 1 1g
let z2 = mag(v(xch.xcore.sho))^2
let iz = integ(z2)
let nz = length(iz)
let encexp = sqrt(2*1.602177e-19*1e-9*iz[nz-1])/$gpe1
let shotratio = $encshot/encexp
echo "enc_0n_e = $enc0"
echo "enc_e = $enc1"
echo "enc_shot_e = $encshot"
echo "enc_shot_expected_e = $&encexp"
echo "shot_ratio = $&shotratio"
echo "note: ENC is a .noise estimate, not a measurement of a clocked circuit"
.endc
.end
