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

## Results of the second generation

The second-generation channel (N = 56 with two Cf units and balance units, the integrator's
cascode at the master's density, the faster neutralised disc), preamp and shaper simulated from
their extraction: `make crossings CROSSINGS_JOBS=4` on the circuits of commit cefd404. Phase
margins are the worse of 0 and 1 nA.

| figure (bar) | ff_hot_low | ss_cold_bcs | ff_hot_wcs | ss_cold_high | ss_hot_low | ff_cold_high |
|---|---|---|---|---|---|---|
| gain, V/fC (0.25 to 0.5) | 0.299 | 0.363 | 0.364 | 0.427 | 0.358 | 0.368 |
| gain change 0 to 1 nA, % (+-3) | -0.87 | +0.17 | -0.70 | -0.32 | -0.90 | +0.02 |
| peaking time, ns (150 to 450) | 241 | 246 | 331 | 336 | 336 | 241 |
| undershoot 0 nA, % (< 5) | 0.55 | 0.50 | 0.87 | 0.71 | 1.30 | 0.84 |
| undershoot 1 nA, % (< 5) | 1.09 | 1.49 | 1.12 | 0.86 | 1.08 | 1.43 |
| X headroom 0 / 1 nA, V (>= 0) | 0.36 / 0.36 | 0.28 / 0.27 | 0.39 / 0.39 | 0.30 / 0.30 | 0.28 / 0.28 | 0.40 / 0.39 |
| baseline shift, mV (< 20) | 0.22 | 0.12 | 0.21 | 0.12 | 0.21 | 0.10 |
| CSA phase margin, deg (>= 60) | 107.2 | 106.4 | 113.8 | 110.7 | 113.6 | 106.9 |
| integrator phase margin, deg (>= 60) | 97.8 | 99.7 | 107.5 | 107.9 | 105.3 | 101.3 |
| restorer phase margin, deg (>= 60) | 69.0 | 64.7 | 63.7 | **58.7** | 69.0 | **55.4** |
| start-up, us (<= 500) | 171 | 242 | 220 | 272 | 327 | 178 |
| short pulse less static trip, e (+-30) | +27.3 | +1.7 | +9.3 | -24.4 | +5.8 | +1.9 |
| disc first-stage time constant, ns (<= 60) | 47.9 | 15.4 | 41.1 | 18.5 | 25.6 | 24.6 |
| analog power, uW (printed) | 8.60 | 7.96 | 9.39 | 8.79 | 7.95 | 9.34 |

Every row but the restorer's margin holds at every crossing. The restorer's margin falls to
55.4 deg at ff_cold_high and 58.7 deg at ss_cold_high (56.9 and 60.5 deg with the first
generation): the cold, high-supply crossings give the restorer its largest loop gain.

## Results on the schematic

The same run on the schematic netlists with the estimated wire loads, before the core was drawn
(Cint 2 pF, the fast tail ~50 nA, the default 10 us transient fallback of the operating point).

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

- The restorer's phase margin at ff_cold_high (55.4 deg) and ss_cold_high (58.7 deg) with the
  second-generation channel, against 60 deg. Open (signoff/pending, crossings-restorer-margin).

The earlier misses of the drawn core are gone in this run: every crossing finds its operating
point (ss_cold_high gave none before, while gmin and source stepping failed and the short
transient fallback stopped with FAST high), and every start-up runs to its end.

Every other row is met at every crossing. The lowest gain is 0.271 V/fC at ff_hot_low with the
drawn core, and the deepest undershoot is 3.09 % at ff_hot_low and 1 nA.
