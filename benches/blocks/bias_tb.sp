* Girnel bias bank block deck: operating point, branch currents, probe units, boost and FAST timers.
* IPA is printed with this deck's sign (negative = into the CSA input); ipa_at_10us is IPA plus the
* phase-1 boost, boost_ends the rise of BSTB, fast_falls the fall of FAST; BIAS_FILTER_DC is the DC
* drop across each bias-line filter resistor.
* Corner: edit the five lines below the title (tt: mos_tt res_typ cap_typ 1.2 V 27 C;
* ss_cold: mos_ss res_wcs cap_wcs 1.14 V -20 C; ff_hot: mos_ff res_bcs cap_bcs 1.26 V 70 C).
* Run from benches/blocks (with the kit's .spiceinit there): ngspice -b bias_tb.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27

.include ../../cells/bias.spice
.options method=gear reltol=1e-4 gmin=1e-15

vdd vddb 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vmdd vddb vdd 0
vss vss 0 0

* bench current: 500 nA with a real source impedance (100 Mohm, 10 pF as the channel fixture's pad:
* with 1 pF ngspice stopped with 'timestep too small' at node ib at the end of the boost)
ibias 0 ib 500n
rib ib 0 100meg
cib ib 0 10p
vmib ib ibx 0
Xb vdd vss ibx vbn vcn vbp vcp ipa vgf vsf fast vbnd vbpd bias

* IPA into a stand-in for the CSA input: an ideal source at the level of a CSA input unit
* (sg13_lv_pmos w=2u l=0.5u at 0.5 uA), set from that replica in .control
iinr inr vss 0.5u
XMinr inr inr vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vin ipa vss 0.8
* VGF load: the 2N+2 = 102 gates of Mf and Mpz (unit w=0.5u l=10u), sources on a stand-in OUT at VSF
vout outs vss 0.7
XMload dload vgf outs vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=102
vdload dload vss 0.8

* probe units: one NMOS sink unit with its cascode, one PMOS source unit with its cascode, into 0.6 V
XMpn1 pn1 vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpn2 pn2 vcn pn1 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vpn pn2 vss 0.6
XMpp1 pp1 vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpp2 pp2 vcp pp1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vpp pp2 vss 0.6

* no .nodeset: the operating point must be found without help (timers latched at DC)

.control
set num_threads=1
op
let vs = v(inr)
alter vin dc = $&vs
let vsf0 = v(vsf)
alter vout dc = $&vsf0
op
let vs2 = v(inr)
alter vin dc = $&vs2
let vsf1 = v(vsf)
alter vout dc = $&vsf1
alter vdload dc = $&vs2
op
echo "BIAS_OP vdd=$&v(vdd) vbn=$&v(vbn) vcn=$&v(vcn) vbp=$&v(vbp) vcp=$&v(vcp) ibias_pin=$&v(ibx)"
let dvs = v(vsf)-v(ipa)
echo "BIAS_OP in_standin=$&v(ipa) vsf=$&v(vsf) vsf_minus_in=$&dvs vgf=$&v(vgf) r=$&v(xb.r) pa=$&v(xb.pa) ct1=$&v(xb.ct1) ct2=$&v(xb.ct2) bstb=$&v(xb.bstb) fast=$&v(fast)"
let ipa = -i(vin)
let iunit_n = -i(vpn)
let iunit_p = i(vpp)
let idd = -i(vmdd)
let itot = idd + i(vmib)
echo "BIAS_I ipa=$&ipa nmos_unit=$&iunit_n pmos_unit=$&iunit_p i_vdd=$&idd i_vdd_plus_ibias=$&itot"
* every branch (ids of one device in each branch)
let b_master = 5*@n.xb.xmnm1.nsg13_lv_nmos[ids]
let b_vcnfeed = @n.xb.xmns1.nsg13_lv_nmos[ids]
let b_vcngen = @n.xb.xmng1.nsg13_lv_nmos[ids]
let b_vbp = @n.xb.xmnb1.nsg13_lv_nmos[ids]
let b_vcp = @n.xb.xmnv1.nsg13_lv_nmos[ids]
let b_vsf = @n.xb.xmnf1.nsg13_lv_nmos[ids]
let b_fol = @n.xb.xmfo.nsg13_lv_nmos[ids]
let b_stagea = @n.xb.xmna.nsg13_lv_nmos[ids]
let b_replica = 20*@n.xb.xmrf1.nsg13_lv_nmos[ids]
let b_timer = @n.xb.xmt1.nsg13_lv_pmos[ids] + @n.xb.xmt2.nsg13_lv_pmos[ids]
let b_stageb = @n.xb.xmnb.nsg13_lv_nmos[ids]
* DC across the four bias-line filters (gate leakage of the loads through ~10 Mohm; should stay < 1 mV)
let f_vbn = v(ibx) - v(vbn)
let f_vcn = v(xb.vcni) - v(vcn)
let f_vbp = v(xb.vbpi) - v(vbp)
let f_vcp = v(xb.vcpi) - v(vcp)
echo "BIAS_FILTER_DC vbn=$&f_vbn vcn=$&f_vcn vbp=$&f_vbp vcp=$&f_vcp"
echo "BIAS_BRANCH master=$&b_master vcn_feed=$&b_vcnfeed vcn_gen=$&b_vcngen vbp_master=$&b_vbp vcp_gen=$&b_vcp vsf=$&b_vsf follower=$&b_fol stageA=$&b_stagea replica=$&b_replica timer=$&b_timer stageB=$&b_stageb"
set vv = "$&v(vdd)"
set vgf0 = "$&v(vgf)"
* start-up of the bias alone: VDD ramp 0 -> VDD in 1 us
alter @vdd[pwl] = [ 0 0 1u $vv ]
tran 50n 300u 0 0.5u uic
let hv = $vv/2
let dvgf = abs(v(vgf) - $vgf0)
let ipat = -i(vin)
meas tran tfast when v(fast)=hv fall=last
meas tran tbst when v(xb.bstb)=hv rise=last
meas tran tvgf when dvgf=1m fall=last
meas tran ipa_bst find ipat at=10u
meas tran ipa_end find ipat at=299u
echo "BIAS_STARTUP boost_ends=$&tbst fast_falls=$&tfast vgf_within_1mV=$&tvgf"
echo "BIAS_BOOST ipa_at_10us=$&ipa_bst ipa_at_299us=$&ipa_end"
.endc
.end
