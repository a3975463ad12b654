* Trim bits held by the bench at a fixed code, through 1 kohm, at the corner's supply levels.
* Parameters: b0..b4 (0 or 1), least significant first. Decks where the calibrator drives the
* bits leave this file out.
vtb0 t0_src 0 {b0*vdd}
vtb1 t1_src 0 {b1*vdd}
vtb2 t2_src 0 {b2*vdd}
vtb3 t3_src 0 {b3*vdd}
vtb4 t4_src 0 {b4*vdd}
rtb0 t0_src T0 1k
rtb1 t1_src T1 1k
rtb2 t2_src T2 1k
rtb3 t3_src T3 1k
rtb4 t4_src T4 1k
