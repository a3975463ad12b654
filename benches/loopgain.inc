* Phase margin of each loop by Tian's double injection at one break: an ac run with a series
* voltage injection, then one with a current injection, combined by Middlebrook's formula
* T = (Tv*Ti - 1)/(Tv + Ti + 2), which holds for a bilateral loop loaded on both sides.
* Tv = -v(A)/v(B) with vzK in series (v(B) - v(A) = 1); Ti = -I_A/I_B with izK pushing 1 A
* into A, where I_B = -i(vzK) flows on to B and I_A = I_B - 1 comes from A's side.
* The phase margin is 180 deg + the phase of T where |T| first falls through 1, that phase
* taken in (-360, 0] deg.
* The deck sets: loopids (1 2 ..), anodes (feedback side A of each break), bnodes (side B,
* which drives the loop's input), pmnames (the figure of each loop), caseparam and cases (a
* parameter and the values it takes, such as the leakage), sources vzK (vzK B A 0 AC {vaK})
* and izK (izK 0 A 0 AC {iaK}) with parameters vaK = iaK = 0. It prints, for each loop, the
* margin in every case (NAME_caseN) and the worst over the cases (NAME).
define tian(tv, ti) (tv*ti - 1)/(tv + ti + 2)
foreach k $loopids
  set ncase = 0
  unset worst
  unset pmk
  foreach c $cases
    let ncase = $ncase + 1
    set ncase = "$&ncase"
    alterparam $caseparam=$c
    alterparam va$k=1
    alterparam ia$k=0
    reset
    ac dec 40 0.1 10g
    set vplot = $curplot
    let tv = -v($anodes[$k])/v($bnodes[$k])
    alterparam va$k=0
    alterparam ia$k=1
    reset
    ac dec 40 0.1 10g
    let ti = -(i(vz$k) + 1)/i(vz$k)
    unlet pmk
    let t = tian({$vplot}.tv, ti)
    let tm = mag(t)
    let tp = cph(t)*180/pi
    meas ac fc WHEN tm=1 FALL=1
    meas ac phc FIND tp AT=fc
*   The unwrapped phase can start near +180 deg where |T| < 1 at low frequency (the restorer
*   shapes the integrator's loop there); the margin takes the phase at crossover in (-360, 0].
    let ph = phc
    while ph > 0
      let ph = ph - 360
    end
    while ph <= -360
      let ph = ph + 360
    end
    let pmk = 180 + ph
    echo "$pmnames[$k]_case$ncase = $&pmk"
    if $ncase = 1
      set worst = "$&pmk"
    end
    if pmk < $worst
      set worst = "$&pmk"
    end
    alterparam ia$k=0
  end
  echo "$pmnames[$k] = $worst"
end
