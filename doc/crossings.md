# Crossings of process, supply, temperature and passives

The three locked corners put each process at its own worst supply, temperature and passives.
Before the corners count as closed we run the channel's short benches once at the crossings
that the specification's ranges also allow, outside CI. The crossings are the corners of
`crossings/crossings.toml`, a configuration of its own, because every row of
`signoff/girnel.toml` runs at all of its locked corners. It holds the same cells, benches and
spice options as `signoff/girnel.toml`, and the specification's bars as rows.

| corner | process | VDD, vddd | temperature | rhigh, MIM | what it crosses |
|---|---|---|---|---|---|
| ff_hot_low | ff | 1.14 V | 70 C | bcs | fast and hot at the low supply |
| ss_cold_bcs | ss | 1.14 V | -20 C | bcs | slow transistors, fast passives |
| ff_hot_wcs | ff | 1.26 V | 70 C | wcs | fast transistors, slow passives |
| ss_cold_high | ss | 1.26 V | -20 C | wcs | slow and cold at the high supply |
| ss_hot_low | ss | 1.14 V | 70 C | wcs | slow and hot |
| ff_cold_high | ff | 1.26 V | -20 C | bcs | fast and cold |

The run is

    make crossings

which calls `signoff sim crossings/crossings.toml pulse undershoot baseline loops power startup`
at the six corners, two simulations at a time, and leaves its table in
`build/crossings/spec/table.md`. It takes about 19 minutes on two cores, most of it in the
six 2 ms start-up transients.

## Results with the drawn core

This is the configuration as it stands, with the preamp and shaper simulated from their
extraction. Phase margins are the worse of 0 and 1 nA. A dash is a run that gave no valid figure.

| figure (bar) | ff_hot_low | ss_cold_bcs | ff_hot_wcs | ss_cold_high | ss_hot_low | ff_cold_high |
|---|---|---|---|---|---|---|
| gain, V/fC (0.25 to 0.5) | 0.271 | 0.319 | 0.333 | - | 0.319 | 0.335 |
| peaking time, ns (150 to 450) | 221 | 226 | 301 | - | 306 | 226 |
| undershoot 0 nA, % (< 5) | 0.70 | 0.62 | 0.98 | 0.90 | 0.58 | 0.97 |
| undershoot 1 nA, % (< 5) | 3.13 | 1.74 | 1.11 | 0.91 | 1.11 | 1.73 |
| X headroom 0 / 1 nA, V (>= 0) | 0.38 / 0.30 | 0.32 / 0.19 | 0.41 / 0.32 | 0.33 / 0.20 | 0.31 / 0.22 | 0.40 / 0.30 |
| baseline shift, mV (< 20) | 0.19 | 0.11 | 0.19 | - | 0.18 | 0.09 |
| CSA phase margin, deg (>= 60) | 84.2 | 82.6 | 89.7 | - | 90.4 | 81.7 |
| integrator phase margin, deg (>= 60) | 97.6 | 97.9 | 103.1 | - | 104.1 | 97.0 |
| restorer phase margin, deg (>= 60) | **57.1** | **51.2** | **50.4** | - | **56.5** | **41.0** |
| start-up, us (<= 500) | 208 | 171 | 233 | - | - | 211 |
| analog power, uW (printed) | 7.67 | 7.13 | 8.34 | - | 7.13 | 8.27 |

## Results on the schematic

The same run on the schematic netlists with the estimated wire loads, before the core was
drawn.

| figure (bar) | ff_hot_low | ss_cold_bcs | ff_hot_wcs | ss_cold_high | ss_hot_low | ff_cold_high |
|---|---|---|---|---|---|---|
| gain, V/fC (0.25 to 0.5) | 0.291 | 0.342 | 0.352 | 0.398 | 0.340 | 0.357 |
| peaking time, ns (150 to 450) | 196 | 201 | 271 | 281 | 276 | 206 |
| undershoot 0 nA, % (< 5) | 0.85 | 0.78 | 1.12 | 1.03 | 0.72 | 1.13 |
| undershoot 1 nA, % (< 5) | 2.34 | 1.20 | 1.08 | 1.11 | 0.73 | 1.23 |
| X headroom 0 / 1 nA, V (>= 0) | 0.36 / 0.28 | 0.29 / 0.17 | 0.38 / 0.30 | 0.30 / 0.17 | 0.28 / 0.19 | 0.37 / 0.28 |
| baseline shift, mV (< 20) | 0.20 | 0.11 | 0.19 | 0.11 | 0.18 | 0.09 |
| CSA phase margin, deg (>= 60) | 84.7 | 83.2 | 89.5 | - | 91.1 | 81.4 |
| integrator phase margin, deg (>= 60) | 107.1 | 106.6 | 110.3 | - | 111.9 | 105.5 |
| restorer phase margin, deg (>= 60) | 69.1 | 66.2 | 63.8 | - | 70.7 | **55.3** |
| start-up, us (<= 500) | 103 | - | 144 | 214 | 178 | - |
| analog power, uW (printed) | 7.68 | 7.13 | 8.34 | 7.85 | 7.13 | 8.28 |

X keeps at least 0.17 V of headroom at every crossing, the least at slow and cold with 1 nA.
The locked ss_cold (1.14 V with wcs passives) stays the tighter case, at 0.06 V.

## What misses

- The restorer's phase margin. On the schematic it misses only at ff_cold_high (55.3 deg at
  1 nA, 57.8 deg at 0 nA), where the loop crosses over at 12.6 to 13.7 kHz against 3.7 to
  8.5 kHz at the other crossings: fast and cold gives the restorer its largest loop gain. With the drawn core
  it misses at every crossing (41.0 deg at ff_cold_high), and also at the locked corners with the
  same netlists (49.5 deg at tt, 55.4 deg at ff_hot). A trial on the schematic with Cint raised
  from 2 to 3 pF gave 64.7 deg at ff_cold_high (crossover 9.7 kHz). That trial is not in the
  cells.
- No operating point at ss_cold_high. With the drawn core, the pulse, baseline, loops, power and
  startup decks fail gmin and source stepping there, and ngspice falls back to a transient
  operating point that stops while FAST is still high (OUT at 1.25 V, SHO at 1.0 V). Their
  figures at that corner (gain 0.080 V/fC, shift 700 mV, 4.1 uW) describe that stopped state.
  The undershoot deck converges there. On the schematic only the loops deck failed this way. The
  same pulse deck with gmin = 1e-12 finds the normal point (gain 0.377 V/fC, SHO at 0.2705 V),
  and so did the schematic loops deck (86.4, 108.4 and 60.7 deg). The startup deck at that
  corner takes its reference from the same failed point, so its band is never met.
- Start-up stopped by ngspice ("timestep too small", node ibias). Seen at ss_cold_bcs (51 us)
  and ff_cold_high (38 us) on the schematic, and at ss_hot_low (37 us) with the drawn core. The
  stop moves with the step control (at ff_cold_high 38 us with the bench's 200 ns maximum step,
  61 us with 100 ns), so it is taken to be numerical. On the schematic the same decks run
  to the end with KLU: 126 us at ss_cold_bcs, and 112 us at ff_cold_high, where trapezoidal
  integration and tighter vntol and abstol agree within 1 us.

Every other row is met at every crossing. The lowest gain is 0.271 V/fC at ff_hot_low with the
drawn core, and the deepest undershoot is 3.13 % at ff_hot_low and 1 nA.
