# Time step too small at vrefp in a stage deck with other inputs

## What was seen

A copy of the stage deck with an input sequence other than the 64 levels stopped at cold with "timestep too small" at node vrefp, 126 ns into the run, under the deck's 1 ns maximum step and trtol 7. With a 100 ps step and trtol 1 the same copy ran to the end and converted correctly. The failing copy's inputs were not kept.

## Search

At 126 ns the run is in the track phase of conversion 1, 1.5 ns before the sampling instant, and no logic output changes near that time. Up to then a deck's course depends only on the inputs of conversions 0 and 1, so most of the search ran the first two conversions of the stage deck (212.5 ns) at cold, on the circuits and decks of commit 4955edb, before the changes of this landing.

| Runs | Decks | Result |
|---|---|---|
| 13 | Levels (32, 0), as in every project deck, and 12 chosen pairs from (0, 0) to (63, 63) | All ended |
| 24 | Pairs of levels drawn with seed 2027 | All ended |
| 2 | Level 32, then an input of +0.5 V or -0.5 V, which puts a bottom plate at a reference while vrefp is still charging | All ended |
| 1 | The threshold sweep's deck at a 1 ns step and trtol 7 | Ended, with the time points of the stage deck |
| 4 | Levels (32, 0) at a maximum step of 2 or 4 ns with trtol 7, and of 1 or 2 ns with trtol 20 | All ended, and the maximum step did not change the 226 rejected time points |
| 6 | Levels (32, 0) with each reference's bench decoupling at 2 uF, 2 mF or 2 F, started charged, with and without 0.1 ohm in series | All ended |
| 1 | The whole stage deck with the 64 levels shuffled with seed 27 | Ended, every code right |

## Cause

Not found. ngspice reports "timestep too small" once the step it needs, after Newton failures or truncation error, falls below 1e-11 of the maximum step (1e-20 s here), and it names the node that it last found at fault. At 126 ns the bench decoupling, which charges from zero through 10 ohm, still left vrefp 1.6 mV short in these runs, but neither inputs at the references nor a far stiffer decoupling made a deck fail, so the search gives no ground to change the reference path, and no run showed the step to be at fault.

## What was done

The decks keep their 1 ns maximum step and trtol 7, so CI pays nothing for this note. `make review-dr27` converts the 64 levels in an order shuffled with seed 27 (`scripts/make_stage_levels.py --seed`) at the four corners on the stage deck of this landing, whose analog pins are driven through kit cells and whose logic is reset by a pulse, and prints whether each corner ended, its wrong codes, its dither mismatches and its figures.

Every corner ended, with every code equal to that of an ideal search and every dither sign equal to the logic's sequence.

| Corner | Ended | Wrong codes | Dither mismatches | error_lsb | residue_max_v (V) | gain_error_pct | hold_step_mv | Run time (s) |
|---|---|---|---|---|---|---|---|---|
| typ | yes | 0 | 0 | 0.1538 | 0.3259 | 3.866 | 0.009 | 1725 |
| slow | yes | 0 | 0 | 0.1509 | 0.3237 | 3.191 | 0.021 | 1687 |
| cold | yes | 0 | 0 | 0.1499 | 0.3244 | 3.423 | 0.036 | 1769 |
| fast | yes | 0 | 0 | 0.1594 | 0.3273 | 4.310 | 0.007 | 1767 |

The same order at cold on the decks of commit 4955edb ended too, with error_lsb 0.1526 and residue_max_v 0.3244 V.

## Recurrence in the threshold bench

The CI run of commit 6ae76ba stopped the threshold bench at cold with "Timestep too small; time = 7.2607e-07, timestep = 1.25e-21: cause unrecorded". The same command on this machine stopped at the same time. The step of 1.25e-21 s is one eighth of the 1e-20 s minimum, the last cut that ngspice makes after a Newton failure, and no node is named. The wake-up bench's stop at cold in the design failure note on the wake-up bench ended the same way at 326.07 ns.

| Deck at cold | Result | CPU time (s) |
|---|---|---|
| Threshold bench of commit 6ae76ba, 1 ns step, trtol 7 | Stopped at 726.07 ns | 226 up to the stop |
| The same deck, trtol 3 | Ended | 346 |
| The same deck, 0.5 ns step | Ended | 304 |
| Threshold bench with the cascoded preamp, commit 2ef17d8 | Ended, residue_max_v 0.3894 V | not recorded |

The decks keep their step, since every change of the circuit or of the step moves the failure and none removes its cause. The fault stays listed as `stage_deck_timestep`.

## Source of the figures

The search decks were written from the stage deck and run with `ngspice -b` at cold with the corner's header and cells from a `signoff sim` run of commit 4955edb. The shuffled order at commit 4955edb comes from `signoff sim benches/review/review.toml stage_order --corner cold --samples 0 -j 1` on a copy of that commit with the bench added. The table above comes from `make review-dr27` at commit 038a1d3. All runs have the drawn switch and CDAC extracted and every other block as schematic, on this 8-core Intel Xeon at 2.0 GHz under KVM. The recurrence comes from `signoff sim signoff/newdip.toml thresholds --corner cold --samples 0 -j 1` at commits 6ae76ba and 2ef17d8, and its two variants from copies of the first run's deck with `set xtrtol=3` or a 0.5 ns maximum step, run with `ngspice -b` on the same machine.
