# Whole-stage operating point

## What was seen

The benches that hold the whole stage failed before their first time step at the typical corner: gmin and source stepping failed, the transient operating point stopped with "timestep too small", and every node became NaN. Small changes in any cell moved the failure in and out, and a hint on the comparator's output latch helped only until the next change.

## Cause

At DC the stage has bistable latches (the StrongARM's SR latch), floating boost capacitors in the bootstrapped switch and the CMFB hold capacitors, and logic driven through bridges. The operating point has no unique answer, so the solver's result depends on its path.

## Fix

The stage, power, powerdown and wakeup benches start from power-on (`.tran ... uic`): every node starts at zero, the logic is held in reset by rst_n, and the bias generator starts itself. The first conversion is not used. At the typical corner the second conversion already gives the ideal residue within 0.2 mV (-0.3124 V against -0.3125 V at level 0).

## Source of the figures

The figures in this note come from ngspice runs of the stage deck on the schematic, made while the stage was put together.
