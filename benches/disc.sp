* disc: the discriminator and its trim DAC on the bias bank, as in the channel. SHO and VTH come
* from sources through 10 kohm; the bench current reaches the bank as in the fixture.
.param ibias0=500n b0=0 b1=0 b2=0 b3=0 b4=1

* SUPPLY AND BENCH CURRENT
vsup   VDD 0 {vdd}
vgnd   VSS 0 0
ibsrc  VDD IBIAS {ibias0}
rbsrc  VDD IBIAS 200Meg
cbpad  IBIAS 0 10p
* each block's supply through its own ammeter
vdisc  VDD VDDD 0
vdac   VDD VDDT 0

* INPUTS
vthsrc vth_src 0 0.31
rthsrc vth_src VTH 10k
cthpad VTH 0 1p
vshsrc sho_src 0 DC 0.29 AC 1 PWL(0 0.29 1 0.29)
rshsrc sho_src SHO 10k
* trim bits through 1 kohm: code 16 at DC; in the second transient code 0 from 16 us, 31 from 53 us
vtb0 t0_src 0 DC 0 PWL(0 0 53u 0 53.01u {vdd})
vtb1 t1_src 0 DC 0 PWL(0 0 53u 0 53.01u {vdd})
vtb2 t2_src 0 DC 0 PWL(0 0 53u 0 53.01u {vdd})
vtb3 t3_src 0 DC 0 PWL(0 0 53u 0 53.01u {vdd})
vtb4 t4_src 0 DC {vdd} PWL(0 {vdd} 16u {vdd} 16.01u 0 53u 0 53.01u {vdd})
rtb0 t0_src T0 1k
rtb1 t1_src T1 1k
rtb2 t2_src T2 1k
rtb3 t3_src T3 1k
rtb4 t4_src T4 1k

xbias VDD VSS IBIAS VBN VCN VBP VCP IPA VGF VSF FAST VBND VBPD bias
xdisc VDDD VSS SHO VTH TRIMP TRIMN HIT VBND VCN VBPD VCP disc
xdac  VDDT VSS VBND T0 T1 T2 T3 T4 TRIMP TRIMN trimdac

* WIRE LOADS as in the channel
cw_sho SHO VSS 4f
cw_trp TRIMP VSS 3f
cw_trn TRIMN VSS 3f
chit   HIT 0 20f
* IPA sources ~0.7 nA, into a grounded node here
ripa   IPA VSS 1Meg

.save v(SHO) v(HIT) v(TRIMP) v(TRIMN) i(vdisc) i(vdac) v(VDD)
.control
set num_threads=1
let nfail = 0
optran 1 1 1 100n 500u 10u
op
let vddv = v(VDD)
let vh = vddv/2
set vhv = "$&vh"
set vddset = "$&vddv"

* TRIP AT CODE 16, RISING AND FALLING
dc vshsrc 0.28 0.34 0.05m
let tup = -1
meas dc tup when v(HIT)=$vhv rise=1
set tupv = "$&tup"
dc vshsrc 0.34 0.28 -0.05m
let tdn = -1
meas dc tdn when v(HIT)=$vhv fall=1
set tdnv = "$&tdn"
if $tupv < 0 | $tdnv < 0
  echo "FAIL: no trip at code 16"
  let nfail = nfail + 1
end

* FIRST STAGE: differential gain from SHO at the trip
alter vshsrc dc = $tupv
ac dec 40 10k 1g
let a1 = abs(v(TRIMN) - v(TRIMP))
let a1max = vecmax(a1)
let a1half = a1max/sqrt(2)
set a1maxv = "$&a1max"
set a1halfv = "$&a1half"
let f3 = -1
meas ac f3 when a1=$a1halfv fall=LAST
set f3v = "$&f3"
if $f3v < 0
  echo "FAIL: no first-stage pole found"
  let nfail = nfail + 1
end

* IDLE CURRENT AND LATENCY
* SHO 20 mV below the trip (idle), then from 10 mV below to 1 mV above at 3 us, back at 6 us,
* then 10 mV above at 9 us
let sa = $tupv - 0.020
let sb = $tupv - 0.010
let sc = $tupv + 0.001
let sd = $tupv + 0.010
alter @vshsrc[pwl] = [ 0 $&sa 2u $&sa 2.001u $&sb 3u $&sb 3.001u $&sc 6u $&sc 6.001u $&sb 9u $&sb 9.001u $&sd 12u $&sd ]
tran 1n 12u
let ldec = -1
let lbig = -1
meas tran ldec trig at=3.001u targ v(HIT) val=$vhv rise=1
meas tran lbig trig at=9.001u targ v(HIT) val=$vhv rise=2
meas tran idisc avg i(vdisc) from=1u to=2u
meas tran idac avg i(vdac) from=1u to=2u
set ldecv = "$&ldec"
let idisc_na = idisc*1e9
let idac_na = idac*1e9
set idiscv = "$&idisc_na"
set idacv = "$&idac_na"
set lbigv = "$&lbig"
if $ldecv < 0 | $lbigv < 0
  echo "FAIL: HIT did not rise on a step"
  let nfail = nfail + 1
end

* TRIP AT CODES 16, 0 AND 31
* A transient from code 16's operating point, since a new operating point at code 0 or 31 does not
* converge at every corner. SHO ramps at 2 mV/us through each code's trip: code 16 from 20 mV below
* its DC trip (3 to 15.5 us), code 0 from 45 mV below (28 to 53 us), code 31 from 5 mV below (55 to
* 80 us). Each trip lags the ramp alike, so differences from code 16 are clean.
let ra = $tupv - 0.020
let rb = $tupv + 0.005
let rc = $tupv - 0.045
let rd = $tupv - 0.005
let re = $tupv + 0.045
set rav = "$&ra"
set rcv = "$&rc"
set rdv = "$&rd"
alter @vshsrc[pwl] = [ 0 $&ra 3u $&ra 15.5u $&rb 16u $&rb 16.01u $&rc 28u $&rc 53u $&rb 53.01u $&rd 55u $&rd 80u $&re ]
tran 10n 80u 0 20n
let t16c = -1
let t0c = -1
let t31 = -1
meas tran t16c when v(HIT)=$vhv rise=1 td=3u
meas tran t0c when v(HIT)=$vhv rise=1 td=28u
meas tran t31 when v(HIT)=$vhv rise=1 td=55u
set t16v = "$&t16c"
set t0tv = "$&t0c"
set t31tv = "$&t31"
if $t16v < 0 | $t0tv < 0 | $t31tv < 0
  echo "FAIL: no trip at code 16, 0 or 31"
  let nfail = nfail + 1
else
  if $t16v > 16e-6 | $t0tv > 53e-6
    echo "FAIL: no trip at code 16, 0 or 31"
    let nfail = nfail + 1
  end
end
let vr16 = $rav + 2e3*($t16v - 3u)
let vr0 = $rcv + 2e3*($t0tv - 28u)
let vr31 = $rdv + 2e3*($t31tv - 55u)
set t0v = "$&vr0"
set t31v = "$&vr31"
set tr16v = "$&vr16"

if nfail = 0
  let tau1_ns = 1e9/(2*pi*$f3v)
  let a1_lf = $a1maxv
  let disc_na = $idiscv
  let dac_na = $idacv
  let lsb_mv = ($t31v - $t0v)/31*1000
  let range_low_mv = ($t0v - $tr16v)*1000
  let range_high_mv = ($t31v - $tr16v)*1000
  let hyst_mv = ($tupv - $tdnv)*1000
  let offset_mv = ($tupv - 0.31)*1000
  let latency_1mv_ns = $ldecv*1e9
  let latency_10mv_ns = $lbigv*1e9
  echo "tau1_ns = $&tau1_ns"
  echo "gain1 = $&a1_lf"
  echo "disc_na = $&disc_na"
  echo "dac_na = $&dac_na"
  echo "lsb_mv = $&lsb_mv"
  echo "range_low_mv = $&range_low_mv"
  echo "range_high_mv = $&range_high_mv"
  echo "hyst_mv = $&hyst_mv"
  echo "offset_mv = $&offset_mv"
  echo "latency_1mv_ns = $&latency_1mv_ns"
  echo "latency_10mv_ns = $&latency_10mv_ns"
end
.endc
.end
