# Design failures met, with cause and fix

Each entry: what failed, why, and what was changed. Figures name the run that showed them.

## Benches and measurements

- **ngspice control vectors lost between analyses.** The undershoot, noise and startup decks
  first computed a figure with `let` in one analysis and printed it after the next; ngspice
  keeps `let` vectors in the plot of the analysis that made them, so the later `echo` failed.
  Fix: a figure that must outlive its analysis is kept in a control variable (`set`).
- **.noise with `.save` of one node.** The noise deck saved only SHO; ngspice then stored no
  noise data at all ("no data saved for Noise analysis"). Fix: no `.save` in the noise deck.
- **A loop whose probe node is missing printed the previous loop's margin.** In the first
  version of benches/loopgain.inc the running worst was a control variable left over from the
  loop before, so a failed measurement printed a stale number. Fix: the variables are unset at
  the start of each loop and each case; tests/test_loopgain.py keeps the case.
