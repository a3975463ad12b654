* Test pulse: a known charge onto IN from the global TP step, in the photon's polarity. TP rests at
* 0 V and its fast rising edge pushes Ctest x dV of holes into IN as the sensor does; its return
* is a slow ramp (>= 0.7 ms for 6100 e, design review R18), so that IN's charge leaves at under
* IPA and OUT never rises above IN. TPEN, a logic level on VDDD, passes TP to Ctest; with TPEN
* low Ctest's lower plate is held at VSS, so a TP edge moves it only through the off pass's
* overlap and nets no charge into IN.
.subckt testpulse VDDD VSSD VSS IN TP TPEN
* Ctest: one 1.77 um square of cap_cmim, Cf's unit (~5 fF): ~31 e per mV of TP, 1640 e at ~53 mV and
* 6100 e at ~196 mV, inside the NMOS pass's range
XCT IN ct cap_cmim w=1.77u l=1.77u
* pass, minimum NMOS: TP stays under ~0.3 V, so its VGS stays >= 0.8 V; small overlap to ct
XMTP ct TPEN TP VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* shunt, minimum NMOS: holds ct at VSS while TPEN is low, so that a TP step couples ~nothing
XMTS ct tpenb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* TPEN inverter on the logic supply, minimum size: it switches only between test runs
XMTIP tpenb TPEN VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTIN tpenb TPEN VSSD VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends testpulse
