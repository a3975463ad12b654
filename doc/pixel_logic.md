# Pixel logic

The pixel's logic is the calibrator and a 12-bit hit counter that share one set of flops
(`rtl/pixel.sv`, `rtl/calibrator.sv`). After reset the counter belongs to the calibrator: its low
six bits time the waits between looks and count the votes of a pass, its high six bits count the
votes above, and the calibrator keeps no counter or timer of its own. A wait of n clocks loads the
low half with 64 - n, whose top bit stays set until it wraps to zero on the clock of the next look
or vote. Three phases and done are held in two flops, one bit changing a step. From DONE on, it counts hits while SHUTTER is high and shifts out through
DIN and DOUT while READ is high, so a column of pixels reads out as one chain. The calibrator's
cycle plan and decisions are those of the landed calibrator: the calibrator bench (10,000 seeds)
and the six study cases print the same figures before and after the change. Each table bound is
a constant count fixed at elaboration, ceil(votes x bound / 1000), and each pass's step for every
count and decision is a table fixed at elaboration, so neither a multiplier nor a comparator is
built.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | input | 10 MHz |
| RST_N | input | asynchronous assertion, release synchronised in two flops; starts the calibration |
| HIT | input | the discriminator, synchronised in two flops |
| SHUTTER | input | counting window, driven from the column's foot at the falling edge of CLK |
| READ | input | shift the chain by one bit per clock, driven at the falling edge of CLK |
| DIN | input | chain input, from the previous pixel's DOUT |
| DOUT | output | chain output, through a latch open while CLK is low |
| T0 to T4 | output | trim code to the DAC |
| DONE | output | calibration finished; SHUTTER and READ are ignored until it rises |
| VOTE | output | one clock high at each vote of the calibration, for the benches |

## Counting

A hit counts when HIT, first sampled high at rising edge n of CLK, finds SHUTTER high at edge
n + 2, with READ low and the mask bit clear. A pulse whose HIT is already high when SHUTTER rises
is not counted, and one whose HIT rose in time is counted even if SHUTTER falls while HIT is still
high. HIT must stay high, and low between pulses, for at least one clock period (100 ns). The
counter saturates at 4095 and never wraps. Opening the shutter does not clear the counter: the
readout shifts in the next frame's start values, normally zeros.

## Readout chain

Each pixel puts 13 bits in the chain, count MSB first and the mask bit last. With READ high, every
rising edge of CLK moves the chain one bit towards DOUT and takes DIN into the mask bit's place.
The last pixel of the column (the one driving the column's DOUT) comes out first. A full readout
of K pixels takes 13 K clocks and loads the chain with what DIN carried, in the same order, so
reading a frame also writes the next frame's counts and masks. A set mask bit blocks counting and
is read back at every readout, so the column's foot shifts the masks in again each time.

| column | bits | readout at 10 MHz |
|---|---|---|
| 16 pixels (bench) | 208 | 20.8 us |
| 256 pixels | 3,328 | 332.8 us |

DOUT leaves through a latch that is open while CLK is low, so it changes half a period after the
counter's MSB and the next pixel's flop keeps half a period of hold against any clock skew along
the column. The stock flow times DIN, SHUTTER and READ from the falling edge for the same reason.

## Verification

`make rtl-bench` runs the calibrator bench, the column bench, the reset test and the study. The
column bench (`rtl/tb/column_tb.sv`) puts 16 pixels, each on its own channel model with its own
offset and noise, in one chain. Each of its six runs calibrates the column at once and checks
every code as the calibrator bench does, then reads four frames through the chain: random photon
trains with one pixel loaded 6 below full scale and one at full scale, 6100 e test pulses every
5 us with two pixels masked, one photon about each shutter edge (the counting rule above decides),
and photon trains again with the masks lifted. Every count and mask bit read back is compared
with what was loaded and sent, and every photon must give exactly one hit. The reset test
(`rtl/tb/reset_tb.sv`, Icarus) runs three chained pixels through calibration, a shutter and a
readout and counts unknown output bits. The planted fault `counter_wraps` (a counter that wraps
at 4095) makes the column bench print count failures.

Figures of `make rtl-bench` on commit 7c1d5ad (CPU with the machine shared):

| figure | value |
|---|---|
| calibrator bench failures, 10,000 seeds | 0 |
| column bench failures, 6 runs of 16 pixels, 24 frames | 0 |
| photons and test pulses sent | 2,346 and 2,016 |
| pixels saturated, pixels masked | 18, 12 |
| edge-frame hits counted and not counted by the rule | 100, 92 |
| unknown outputs after reset | 0 |
| CPU of the column bench's run | 9.0 s |
| CPU of the whole make rtl-bench, builds included | 205 s |

## Area

The stock flow (`bash flow/pixel.sh`) takes the pixel logic as one block at 10 MHz with followpin
rails tied by TopMetal1 straps and no ring. It routes with no violation and meets timing at the
slow and fast corners with the 5 % derate. Gates are kept to their first drive strength, and the
ports take no buffers of their own because the block sits inside the pixel tile. The area still
misses the tile's logic budget of 2,500 um2.

Figures of `bash flow/pixel.sh` (run by `signoff sim signoff/girnel.toml flow`) on commit 8762c06,
beside those of commit 7c1d5ad with the hold margin of the next commit:

| figure | before | now |
|---|---|---|
| detailed-route violations | 0 | 0 |
| worst slack, slow / fast Liberty, 5 % derate | 0.343 / 0.082 ns | 0.273 / 0.056 ns |
| standard-cell area, fill left out (cell_area_um2) | 4,093 um2 | 3,411 um2 |
| of it: flops (sg13g2_dfrbpq_1) | 31, 1,519 um2 | 26, 1,274 um2 |
| of it: gates of logic | 260, 2,201 um2 | 240, 1,967 um2 |
| of it: clock tree | 9 buffers, 131 um2 | 5 buffers, 73 um2 |
| of it: port, fanout and hold buffers, DOUT latch, ties | 242 um2 | 98 um2 |
| die area at 55 % utilisation (die_area_um2) | 7,561 um2 | 6,615 um2 |
| synthesised area (Yosys) | 3,785 um2 | 3,289 um2 |

The five flops saved are the calibrator's four-bit timer and its done flag. The flops alone take
51 % of the budget, so the gates would have to shrink to about 1,000 um2 to meet it. In the
flow's synthesis the code's step, sum and clamp take about 690 um2 (the step table about 270 of
them), the coarse bit's update about 140 um2, and the counter's shift and hit path about 190 um2.
