# CDAC layout: tap strips two metal 1 pieces at the centre line

## What was seen

The first KLayout DRC run of the drawn CDAC in `signoff run signoff/bootstrap.toml --only drc,lvs,pex -j 1` found two M1.b errors, metal 1 space below 0.18 um, at x = 0 on the n-well tap strip and on the substrate tap strip.

## Cause

The tap strips were drawn from the drivers to x = 0 and mirrored. The tap procedure pulls its metal 1 in by 0.02 um from the strip's ends, so the two halves left a 0.04 um slot on the centre line.

## Fix

Each strip is drawn across the whole width and mirrored onto itself, as the switch's substrate strips are. The next run was DRC clean.

## Source of the figures

The KLayout report of `signoff run signoff/bootstrap.toml --only drc,lvs,pex -j 1` on the first version of `layout/newdip_cdac.tcl`, before commit c019e75, which recorded this note. That version is in no commit.
