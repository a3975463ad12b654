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
extraction (restorer risers beside the transistor rows, Cint 3 pF, the operating point's
fallback a 500 us power-up transient; `make crossings` on the working tree after commit 8de5ed2,
with one simulation at a time). Phase margins are the worse of 0 and 1 nA.

| figure (bar) | ff_hot_low | ss_cold_bcs | ff_hot_wcs | ss_cold_high | ss_hot_low | ff_cold_high |
|---|---|---|---|---|---|---|
| gain, V/fC (0.25 to 0.5) | 0.271 | 0.318 | 0.333 | 0.377 | 0.319 | 0.335 |
| peaking time, ns (150 to 450) | 221 | 226 | 301 | 311 | 306 | 226 |
| undershoot 0 nA, % (< 5) | 0.55 | 0.49 | 0.76 | 0.70 | 0.45 | 0.90 |
| undershoot 1 nA, % (< 5) | 3.09 | 1.70 | 1.07 | 0.72 | 1.07 | 1.68 |
| X headroom 0 / 1 nA, V (>= 0) | 0.38 / 0.30 | 0.32 / 0.19 | 0.41 / 0.32 | 0.33 / 0.20 | 0.31 / 0.22 | 0.40 / 0.30 |
| baseline shift, mV (< 20) | 0.19 | 0.11 | 0.19 | 0.11 | 0.18 | 0.09 |
| CSA phase margin, deg (>= 60) | 84.1 | 82.5 | 89.6 | 86.3 | 90.3 | 81.6 |
| integrator phase margin, deg (>= 60) | 97.7 | 97.9 | 102.9 | 100.8 | 104.0 | 97.0 |
| restorer phase margin, deg (>= 60) | 70.4 | 66.2 | 65.1 | 60.5 | 70.4 | **56.9** |
| start-up, us (<= 500) | 172 | 201 | 215 | 268 | 330 | 177 |
| analog power, uW (printed) | 7.67 | 7.13 | 8.34 | 7.85 | 7.13 | 8.28 |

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

- The restorer's phase margin at ff_cold_high: 56.9 deg at 1 nA and 59.4 deg at 0 nA with the
  drawn core, where the loop crosses over at 8.5 kHz against 4.1 to 4.8 kHz at the locked corners:
  fast and cold gives the restorer its largest loop gain. On the schematic with the former 2 pF
  Cint it was 55.3 deg there. Open (signoff/pending, crossings-restorer-margin).

The earlier misses of the drawn core are gone in this run: every crossing finds its operating
point (ss_cold_high gave none before, while gmin and source stepping failed and the short
transient fallback stopped with FAST high), and every start-up runs to its end.

Every other row is met at every crossing. The lowest gain is 0.271 V/fC at ff_hot_low with the
drawn core, and the deepest undershoot is 3.09 % at ff_hot_low and 1 nA.
