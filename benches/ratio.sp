* ratio: the pole-zero block's current ratio under mismatch, and the undershoot it leaves at 1 nA
* Prints ratio_err_pct = 100 x (I(Mpz) / (N x I(Mf)) - 1) at the 1 nA operating point, from the
* DC currents into FB (Mf's drain) and out of SHI (restorer in, Rf out), and us_1n_pct after a
* 6100 e pulse at 1 nA, measured as in the undershoot bench over a shorter run.
.param ileak=1n qin={6100*1.602177e-19} tq=2u vref0=0.27 vth0=0.9 ibias0=500n
.param b0=0 b1=0 b2=0 b3=0 b4=1
.include fixture.inc
.include trimbits.inc
vthsrc vth_src 0 {vth0}
rthsrc vth_src VTH 10k
cthpad VTH 0 1p
iq 0 IN PULSE(0 {qin/10n} {tq} 1n 1n 9n 1)
xch VDD VSS IBIAS IN FB SHI SHF BLR VREF VTH T0 T1 T2 T3 T4 HIT channel_core
.include ../cells/channel.spice

* Loop nodes tied through ammeters, as the channel ties them
vfb  IN  FB  0
vshf SHI SHF 0
vblr BLR SHI 0
.save v(xch.sho) i(vfb) i(vshf) i(vblr)

.control
set num_threads=1
optran 1 1 1 100n 500u 10u

* Ratio at the 1 nA operating point; Mpz is 112 units and Mf 2, so N = 56
op
let npz = 56
let imf = i(vfb)
let impz = i(vblr) - i(vshf)
let ratioerr = 100*(impz/(npz*imf) - 1)
let imfna = imf*1e9
let impzna = impz*1e9
echo "ratio_err_pct = $&ratioerr"
echo "i_mf_na = $&imfna"
echo "i_mpz_na = $&impzna"

* Undershoot at 1 nA. The restorer's dip is deepest 16 to 18 us after the pulse at tt (0.9 us at
* ff_hot) and is back under half of that by 40 us, so the run ends 40 us after the pulse. A
* dip still deepening in the last microsecond means the run was too short: no figure then.
tran 2n 42u 0 20n
meas tran base FIND v(xch.sho) AT=1.99u
meas tran peak MAX v(xch.sho) from=2u to=4u
meas tran low MIN v(xch.sho) from=2.4u to=42u
meas tran tlow MIN_AT v(xch.sho) from=2.4u to=42u
let us1 = 100*(base - low)/(peak - base)
if us1 < 0
  let us1 = 0
end
let tlowus = (tlow - 2u)*1e6
echo "t_low_us = $&tlowus"
let atend = 0
if tlow > 41u
  if us1 > 0
    let atend = 1
  end
end
if atend > 0
  echo "ratio: the deepest undershoot lies at the end of the run"
else
  echo "us_1n_pct = $&us1"
end
.endc
.end
