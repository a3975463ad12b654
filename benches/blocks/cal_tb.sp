* cal_tb: disc + trimdac + calibrator (Verilator, d_cosim), one corner a run
*
* Corner: edit the three lines below (MOS section, supply, temperature).
*   tt:      mos_tt  vddv=1.20  .temp 27
*   ss_cold: mos_ss  vddv=1.14  .temp -20
*   ff_hot:  mos_ff  vddv=1.26  .temp 70
* The blocks hold no resistor or capacitor, so the passive corner does not act here.
* The calibrator's interface supply vddd follows vddv.
* Build the library first (make cosim), then run from the repository root
* (paths are relative to it) in a folder view holding the kit's .spiceinit, PDK=ihp-sg13g2:
*   ngspice -b benches/blocks/cal_tb.sp
*
* VTH = 0.31 V; SHO is held at VTH + SHOFF (a few mV, standing in for an offset) while
* the calibrator searches: rst_n is released at 1.02 us, the clock runs at 10 MHz with
* 5 ns edges. After done, SHO steps 4 mV below its calibration level and ramps up
* 8 mV at 0.27 mV/us: the crossing is the trip point with the found code, which the
* deck compares with the calibration level (within 2 LSB) and with the code's LSB.
.lib cornerMOSlv.lib mos_tt
.param vddv=1.20
.temp 27

.param shoff=0.006
.param vthv=0.31
.csparam vddh={vddv/2}
.csparam shcal={vthv+shoff}
.include cells/disc.spice
.include cells/trimdac.spice
.options method=gear reltol=1e-4

VDDA vdda 0 {vddv}
* the stand-in bias draws through this 0 V source, whose current is taken out of vdda's
VDDB vdda vddb 0
* bias stand-ins (100 nA into a diode-connected unit: the bias bank's VBN and VBP)
IBN vddb vbn 100n
XMBN vbn vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
IBP vbp 0 100n
* decoupling of the stand-in bias nodes (the bias bank's outputs are not ideal either)
CBN vbn 0 100f
CBP vbp vddb 100f
XMBP vbp vbp vddb vddb sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VCN vcn 0 0.45
VCP vcp 0 {vddv-0.6}

VTH vth 0 {vthv}
* SHO: calibration level until 9.8 us, then -4 mV and a ramp of +8 mV over 30 us
VSHO sho 0 pwl(0 {vthv+shoff} 9.8u {vthv+shoff} 10u {vthv+shoff-0.004} 40u {vthv+shoff+0.004})

XD vdda 0 sho vth trimp trimn hit vbn vcn vbp vcp disc
XT vdda 0 vbn t0 t1 t2 t3 t4 trimp trimn trimdac
* bench load on HIT besides the adc_bridge: ~20 fF
CL hit 0 20f

* clock 10 MHz and reset, with real edges (5 ns)
VCLK clk 0 pulse(0 {vddv} 50n 5n 5n 45n 100n)
VRST rst 0 pwl(0 0 1.02u 0 1.025u {vddv})

* analog -> digital at vddd/2 (both thresholds), 1 ns delays set on purpose
.model adcmod adc_bridge(in_low={vddv/2} in_high={vddv/2} rise_delay=1n fall_delay=1n)
aclk [ clk rst hit ] [ clk_d rst_d dec_d ] adcmod

* the calibrator: din = {dec, rst_n, clk}, dout = {vote, done, trim[4:0]}
.model calmod d_cosim simulation="build/cosim/calibrator_cosim.so" delay=1n
acal [ clk_d rst_d dec_d ] [ t0_d t1_d t2_d t3_d t4_d done_d vote_d ] calmod

* digital -> analog, full swing, 2 ns edges: the trim bits drive the DAC's switches
.model dacmod dac_bridge(out_low=0 out_high={vddv} out_undef={vddv/2} t_rise=2n t_fall=2n)
adac [ t0_d t1_d t2_d t3_d t4_d done_d vote_d ] [ t0 t1 t2 t3 t4 done vote ] dacmod

.control
set num_threads=1
set vh = "$&vddh"
let vdd = vddh*2
let shcv = shcal
tran 2n 40u 0 10n
* --- cycles from the release of rst_n (1.025 us) to done ---
let t_done = -9
meas tran t_done when v(done)=$vh rise=1
if t_done = -9
  echo "FAIL: done never rose"
else
  let cycles = ceil((t_done - 1.025u)/100n)
  echo "cycles_to_done = $&cycles (done at $&t_done s)"
end
* --- final code (read at 9.5 us and at 39 us: it must hold) ---
meas tran b0 find v(t0) at=9.5u
meas tran b1 find v(t1) at=9.5u
meas tran b2 find v(t2) at=9.5u
meas tran b3 find v(t3) at=9.5u
meas tran b4 find v(t4) at=9.5u
let code = (b0 gt vddh) + 2*(b1 gt vddh) + 4*(b2 gt vddh) + 8*(b3 gt vddh) + 16*(b4 gt vddh)
meas tran c0 find v(t0) at=39u
meas tran c1 find v(t1) at=39u
meas tran c2 find v(t2) at=39u
meas tran c3 find v(t3) at=39u
meas tran c4 find v(t4) at=39u
let code_end = (c0 gt vddh) + 2*(c1 gt vddh) + 4*(c2 gt vddh) + 8*(c3 gt vddh) + 16*(c4 gt vddh)
echo "code_found = $&code (at 39 us: $&code_end)"
* --- votes and their spacing, counted from the vote strobe (bounded loop) ---
let nv = 0
let gapmin = 1000
let tprev = -1
let n = 1
while n le 40
  let tv = -9
  meas tran tv when v(vote)=$vh rise=$&n
  if tv = -9
    break
  end
  if tprev gt 0
    let g = floor((tv - tprev)/100n + 0.5)
    if g lt gapmin
      let gapmin = g
    end
  end
  let tprev = tv
  let nv = nv + 1
  let n = n + 1
end
echo "votes = $&nv"
echo "min_vote_gap_cycles = $&gapmin"
* --- trip point with the found code: HIT's rise on the ramp (0.27 mV/us from -4 mV) ---
let t_trip = -9
meas tran t_trip when v(hit)=$vh rise=1 from=10.2u
if t_trip = -9
  echo "FAIL: no trip on the check ramp"
else
  let v_trip = shcv - 0.004 + (t_trip - 10u)*0.008/30u
  let err_mv = (v_trip - shcv)*1000
  echo "trip_with_code_mv = $&err_mv (trip point minus the calibration level of SHO)"
  echo "(no noise reaches this deck, so every count is 0 or full and the counted passes step 4 and 2 LSB: expected within 2 LSB either way)"
end
let idd = -i(vdda) - i(vddb)
meas tran i_cal avg idd from=1.1u to=9u
let ical_na = i_cal*1e9
echo "i_disc_dac_during_search_na = $&ical_na"
.endc
.end
