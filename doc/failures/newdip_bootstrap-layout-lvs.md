# Bootstrapped switch layout: shorts and split nets found by LVS

## What was seen

While the switch was drawn, the LVS check of `signoff run signoff/bootstrap.toml --only drc,lvs` failed four times, each time with DRC clean.

| Run | What LVS reported |
|---|---|
| 1 | boost_p, with CBp's top plate, joined to the port vdd |
| 2 | base_p and base_n, with CBp's and CBn's bottom plates, joined to the port vss |
| 3 | delay_true, late_hold and hold each split into a p-side and an n-side net |
| 4 | the boost_p well and MPp's gate each on a net of their own |

## Cause

1. The metal 2 strap of the boost_p well tap ran 0.1 um from MCp's vdd source stub and overlapped it.
2. The substrate tap strap of the segment booster was placed from MBp's left contact to MHp's right one instead of in the gap between the two devices, so it landed on MHp's base_p drain.
3. A shared net whose devices are drawn as half-width pairs is whole only where one of its tracks crosses the centre line. The control outputs had tracks on one side only, and delay_true's gate track stopped short of its trunk.
4. Two tracks were drawn as separate short pieces at their trunks, apart from the tracks of the devices.

## Fix

Each strap now sits midway between two devices (the script's `between`), every track is drawn through all of its trunks in one call, and every shared net has a track that runs to the centre line. The last run matches the schematic, and the mirror check finds no difference.

## Source of the figures

The reports come from Magic's extraction of the drawn layout and the netgen match that `signoff run signoff/bootstrap.toml --only drc,lvs -j 1` runs, on successive versions of `layout/newdip_bootstrap.tcl` before commit 608509b, which recorded this note. Those versions are in no commit.
