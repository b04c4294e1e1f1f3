# Whole-stage operating point

## What was seen

The benches that hold the whole stage failed before their first time step at the typical corner: gmin and source stepping failed, the transient operating point stopped with "timestep too small", and every node became NaN. Small changes in any cell moved the failure in and out, and a hint on the comparator's output latch helped only until the next change.

## Cause

At DC the stage has bistable latches (the StrongARM's SR latch), floating boost capacitors in the bootstrapped switch and the CMFB hold capacitors, and logic driven through bridges. The operating point has no unique answer, so the solver's result depends on its path.

## Fix

The stage, power, powerdown and wakeup benches start from power-on (`.tran ... uic`): every node starts at zero, the logic is held in reset by rst_n, and the bias generator starts itself. The first conversion is not used. At the typical corner the second conversion already gives the ideal residue within 0.2 mV (-0.3124 V against -0.3125 V at level 0).

The sampler bench, which holds the bootstrapped switch and the CDAC without the logic, met the same problem in a milder form: gmin and source stepping failed and its operating point came only from ngspice's transient fallback. It now starts from power-on too (`tran ... uic`), with the references and vcm set to their levels by `.ic`. Its first two conversions, which are not measured, charge the boost capacitors. At the typical corner sfdr_db moved from 100.91 dB to 100.87 dB.

## Source of the figures

The figures come from runs of the stage deck on the schematic, made while the stage was put together, before the project's first commit, bbfab37, which recorded this note with the fix in place. The sampler figures come from `signoff sim signoff/newdip.toml sampler --corner typ --schematic --samples 0 -j 1` before and after the change, recorded at commit e23a593.
