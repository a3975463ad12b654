* Known-answer case for benches/loopgain.inc: two loops of two poles each, built from
* transconductors and RC loads, opened at a point loaded on both sides. Their phase margins
* follow from the circuit alone (tests/test_loopgain.py computes them): with a 10 kohm load
* 19.29 deg at 34.6 MHz, with a 5 kohm load 31.41 deg. Loop 1 is worse in case 1, loop 2 in
* case 2, so the worst is picked in both orders.
.param va1=0 ia1=0 va2=0 ia2=0 rl=10k
* loop 1: b -> gm 1 mS into 100k||10p (n1) -> gm 1 mS back into a, loaded by rl||1p and,
* through the break, by 20k||1p on b
g1 n1 0 b 0 1m
r1 n1 0 100k
c1 n1 0 10p
g2 a 0 n1 0 -1m
r2 a 0 {rl}
c2 a 0 1p
rb b 0 20k
cb b 0 1p
vz1 b a DC 0 AC {va1}
iz1 0 a DC 0 AC {ia1}
* loop 2: the same with the load 15k - rl, so its margin moves the other way
g3 n3 0 d 0 1m
r3 n3 0 100k
c3 n3 0 10p
g4 c 0 n3 0 -1m
r4 c 0 {15k - rl}
c4 c 0 1p
rd d 0 20k
cd d 0 1p
vz2 d c DC 0 AC {va2}
iz2 0 c DC 0 AC {ia2}
.control
set num_threads=1
set loopids = ( 1 2 )
set anodes = ( a c )
set bnodes = ( b d )
set pmnames = ( first_pm second_pm )
set caseparam = rl
set cases = ( 10k 5k )
.include ../../benches/loopgain.inc
.endc
.end
