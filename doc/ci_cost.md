# CI cost

`.ci/run` builds and tests the project, runs `signoff run` on each configuration one after the other with as many jobs as the machine has cores, and then prints the time of every simulation from the run folders (`scripts/ci_cost.py`) and the shell's own account of its commands' CPU time. Each ngspice run has one thread, so a run's time from its deck, or a command bench's command line, to its log is its CPU time as long as no more runs than cores go at once. The flow bench runs OpenROAD on two threads.

The budget is 150 CPU-minutes and 25 minutes of wall time on 8 cores, so that CI ends within 120 minutes on 2 cores, with room for the three analog configurations of the drawn comparator, amplifier and bias generator. The present run misses it, and `signoff/pending` lists it as `ci_budget`.

## Present run

The clean-clone `.ci/run` of commit 2ef17d8, with ../shared beside it and an empty HOME, exited with 0 after 64.3 minutes of wall time on an 8-core Intel Xeon at 2.0 GHz under KVM. Its simulations took 440.6 CPU-minutes in 98 runs by `scripts/ci_cost.py`, and the shell counted 432.5 minutes of user time. During its first quarter hour a run of `make stage` in another clone shared the machine for 8.5 minutes. `signoff run signoff/newdip.toml` spent 3,205 s of wall time in its spec rows and 516 s in its planted faults.

| Configuration | Bench | Runs | CPU s | Longest run s |
|---|---|---|---|---|
| newdip | stage | 4 | 8551 | 2200 |
| newdip | thresholds | 14 | 4311 | 321 |
| newdip | comparator | 34 | 2546 | 87 |
| newdip | wakeup | 4 | 2493 | 648 |
| newdip | model | 8 | 2074 | 275 |
| newdip | power | 1 | 1615 | 1615 |
| newdip | sampler | 9 | 1287 | 159 |
| newdip | overstress | 4 | 1180 | 314 |
| newdip | loop | 8 | 1140 | 154 |
| newdip | powerdown | 1 | 518 | 518 |
| bootstrap | sampler | 4 | 388 | 102 |
| newdip | flow | 1 | 235 | 235 |
| newdip | startup | 4 | 101 | 26 |
| newdip | logic | 2 | 0 | 0 |

The four stage runs alone take a third of the CPU time, and at 2,200 s each they set the wall time of the spec rows. The kit cells behind the logic's bridges made them so, as DR18 of the design review gives. By arithmetic on these figures, the same runs on 2 cores would take some 220 minutes, against the 120 that CI must end within there.

The budget stays out of reach with the attempts below. What remains are changes to the benches' coverage, such as fewer levels in the stage bench or the kit cells at one corner only, which would weaken what the rows show and are not made.

## Earlier runs

| Commit | Machine | Wall time (min) | CPU (min) | What the run held |
|---|---|---|---|---|
| 5008d4b | not recorded | 22 | 147.2 | The drawn switch, before the model, the gate-level power benches and the drawn CDAC |
| f040830 | not recorded, with another simulation beside it | 34 | 186.5 | The drawn switch and CDAC, the model and the gate-level power benches |
| 6e9e1c3 | not recorded | 40.5 | 281.6 | The same, with both configurations side by side, twelve runs on eight cores |
| 7450b6d | the session machine of that landing, 8 cores | 30.4 | 197.2 | The same, one configuration after the other |
| 4777a51 | the project's CI machine, 8 cores | 45 | 295 | The same circuits as 7450b6d |
| 6ae76ba | the project's CI machine | 57.8 | 397.2 | The kit cells behind the logic's bridges, the reset pulse and the settling fixture's changes, stopped by the threshold bench at cold |

The CPU figures of 5008d4b to 7450b6d are the shell's, and those of 6ae76ba are `scripts/ci_cost.py`'s. Between 7450b6d and 6ae76ba most of the growth came from the kit cells behind the d_cosim bridges, whose cost on the stage and wake-up benches DR18 of the design review gives.

## Attempts

Each attempt was kept only where the figures it touches held at every corner.

| Attempt | Effect | Kept |
|---|---|---|
| The model bench's sampler fixture takes 17 held samples in place of 25 | 47.5 s in place of 66.3 s a run at slow, with the SNDR within 0.02 dB, at commit 514f057 (doc/model.md) | yes |
| The power bench runs at reltol 3e-3 | 856 s in place of 978 s at typ, with the power within 0.15%, at commit f4be2f7 | yes |
| The overstress bench at a 20 ps step in place of 10 ps | The same 0.0841 V at fast in 53 s in place of about 104 s at commit f4be2f7, but at cold the run stopped with a time step too small | no |
| Both configurations side by side | The run of 6e9e1c3 above | no |
| The sampler bench takes 17 held samples on evenly spaced phases in place of 100 | See below. 94 to 250 s a run at typ in place of 535 s, with every SFDR within 1 dB, in `signoff sim signoff/newdip.toml sampler --corner typ --samples 0 -j 1` at commit 182757c and its parent, on the machine above under varying load | yes |
| The benches' clock from a smooth source with 50 ps edges in place of the pulse source, which sets breakpoints at every edge | The threshold bench took about 32% less time, but the stage deck at typ stopped with a time step too small at 512.7 ns. The d_cosim model cannot take back a time step, and without the source's breakpoints the steps ran past its 200 ps output delay, which is the likely cause (the design failure note on the smooth clock). Commit 98b50af, reverted in 4700808 | no |
| Looser tolerances on the stage decks, in `signoff sim signoff/newdip.toml BENCH --corner typ --samples 0 -j 1` on copies of the benches at commit 658f719 | vntol and abstol ten times looser took the threshold bench at typ from 319 s to 315 and 300 s. reltol 2e-3 stopped with a time step too small, and so did the power bench with a maximum step of 250 ps, 500 ps or 1 ns at clk, vrefp or rst_n | no |
| The configuration's benches listed with the longest runs first | The power and stage runs start at once and no longer set the end of the run alone | yes |

The sampler change was checked against the 100-sample record of the clean-clone CI run of commit 7450b6d, with `signoff sim signoff/newdip.toml sampler --corner typ,slow,cold,fast -j 4` and `signoff sim signoff/newdip.toml sampler --corner typ --samples 5 -j 5` at commit 182757c, on the drawn switch and CDAC extracted.

| Held-output SFDR (dB) | typ | slow | cold | fast | 5 mismatch samples |
|---|---|---|---|---|---|
| 100 samples of a free-running tone | 101.23 | 96.52 | 96.32 | 106.12 | 100.42 to 102.2 |
| 17 samples on evenly spaced phases | 100.34 | 97.33 | 96.14 | 106.98 | 99.91 to 102.23 |

The bench steps the tone's phase by 2π(8/17 - 0.49) in hold, so that 17 conversions sample eight periods of the 4.9 MHz tone on evenly spaced phases, and the held harmonics are read by a fit at the known frequency.

## Simulator settings

The signoff simulations run at `reltol=1e-3` with Gear integration. Six benches set their own step or tolerance in their decks, and the model bench's sampler fixture uses the sampler bench's.

| Bench | Setting | Reason |
|---|---|---|
| comparator | reltol 1e-4, trap integration, maximum step 0.25 ns | Its ramps step by 0.1 mV. The design failure notes on the preamp bias time step and on the cascode gates' kick give the reasons for trap and the step. |
| sampler | reltol 1e-4, maximum step 250 ps | The harmonics lie some 90 dB below the held sample, so the held values need about 15 uV of accuracy. |
| power | reltol 3e-3 | The logic's 2,782 transistors make this the longest single run of CI. |
| stage, thresholds, wakeup | maximum step 1 ns, trtol 7 | ngspice lowers trtol from 7 to 1 whenever XSPICE devices are present, as the d_cosim logic is. On a twelve-conversion copy of the stage deck at typ, trtol 7 alone took the time points from 25,582 to 19,695, and with the 1 ns step to 11,561. |

Before the three stage benches moved to the present setting, each was run at both settings on the drawn switch, with `signoff sim signoff/newdip.toml BENCH --corner CORNER --samples 0 -j 1`. At typ, slow and fast the earlier setting's figures are those of the clean-clone CI run before the top boost capacitor grew, and the present setting ran on the same circuits. At cold both runs have the 1 pF top boost capacitor. All figures are extracted, on the logic's ideal bridges of that time.

| Stage bench | Setting | error_lsb | residue_max_v | gain_error_pct | hold_step_mv | Run time (s) |
|---|---|---|---|---|---|---|
| typ | 100 ps, trtol 1 | 0.0204 | 0.3123 | 0.089 | 0.006 | 1111 |
| typ | 1 ns, trtol 7 | 0.0199 | 0.3124 | 0.088 | 0.006 | 510 |
| slow | 100 ps, trtol 1 | 0.0231 | 0.3114 | 0.393 | 0.012 | 1078 |
| slow | 1 ns, trtol 7 | 0.0197 | 0.3114 | 0.386 | 0.013 | 506 |
| fast | 100 ps, trtol 1 | 0.0160 | 0.3124 | 0.073 | 0.005 | 1090 |
| fast | 1 ns, trtol 7 | 0.0166 | 0.3124 | 0.072 | 0.006 | 505 |
| cold | 100 ps, trtol 1 | 0.0115 | 0.3121 | 0.168 | 0.021 | 946 |
| cold | 1 ns, trtol 7 | 0.0116 | 0.3121 | 0.167 | 0.023 | 461 |

At every corner the codes of all 68 conversions are the same under both settings, and after the four start-up conversions no held residue moves by more than 0.084 mV. The threshold bench gave a residue_max_v of 0.3752 V at fast under both settings and 0.3740 and 0.3747 V at cold, in 181 and 76 s at fast and 137 and 75 s at cold. Its levels 0.05 mV from a threshold are decided by what is left of the comparator's offset and by the simulator's error, so two or three of those decisions change with the setting. Either decision is correct there, which is what the redundancy is for. The wake-up bench gave 307.8 and 307.9 ns and no unsettled valid residue at cold under both, in 293 and 153 s. The design failure note on the stage deck's time step gives the runs in which this setting stopped with a time step too small.

The sampler's step was chosen on the extracted switch at cold, which reads the SFDR lowest, on the 100-sample bench of that time. Before the top boost capacitor grew, the figures at 100 ps come from the earlier clean-clone CI run, reltol 1e-3 from `signoff/newdip.toml` and 1e-4 from `signoff/bootstrap.toml`, and the others from `signoff sim signoff/newdip.toml` of copies of the bench at each setting. With the 1 pF capacitor each figure comes from `signoff sim ... sampler --corner cold --samples 0 -j 1`, of `signoff/newdip.toml` and of `signoff/bootstrap.toml` with the bench before its change, and of the bench after it.

| Sampler at cold | Before the top boost capacitor grew | With the 1 pF top boost capacitor |
|---|---|---|
| reltol 1e-4, 50 ps | 88.08 dB | not run |
| reltol 1e-4, 100 ps | 88.08 dB | 97.11 dB, 400 s |
| reltol 1e-4, 250 ps | 89.88 dB | 95.32 dB, 241 s |
| reltol 1e-3, 100 ps | 88.36 dB | 97.31 dB, 325 s |
| reltol 1e-3, 250 ps | 84.25 dB | not run |
| reltol 1e-3, 1 ns | 77.73 dB | not run |
| reltol 1e-4, 1 ns | 76.72 dB | not run |

A step of 1 ns loses 11 dB whatever the tolerance, while 100 ps and 50 ps agree. At 250 ps and reltol 1e-4 the figure stays within 2 dB of the converged one.

The benches' back-end sampler simulates its copy of the switch from the schematic, as `bench_bootstrap`, which the Makefile writes from the schematic netlist of `newdip_bootstrap`. The stage's own switch stays extracted, so the stage, threshold, wake-up, power and power-down benches carry one extracted switch and not two. That change took the stage bench at fast from 1895 to 1410 CPU-seconds with the same codes and held residues within 0.014 mV, at commit 1845dad.
