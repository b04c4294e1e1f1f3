# Bias start-up bench without the real preamp load

## What was seen

The startup bench loaded vbn with a stand-in for the preamp's tail of ten units of the bias diode, while the preamp's tail had 28 units. With the real preamp in the bench the bias current settled within 1% 310 ns after pd fell at cold, against the 300 ns limit, where the stand-in had given 255 ns. After the preamp's tail grew to 52 units for its gain at slow, the figure at cold became 361 ns, and 309 to 311 ns at typ and slow.

## Cause

The preamp's tail gates hung on vbn, the node inside the constant-gm loop, and every unit of gate there slows the loop's settling, as the design failure note on the bias's start-up settling found for decoupling. The stand-in hid most of that load. Its tail also sat above a 20 to 26 mV drop across the preamp's cut switch, which the bias diode does not have, so the tail carried less current than its unit count said.

## Fix

The preamp now mirrors its tail from a local diode. A PMOS of four bias units on vbp feeds an NMOS diode of four units, which shares the cut switch with the tail, and the tail is 39 units of that diode. vbn no longer reaches the preamp, and vbp sees the local source and the bleed sources only. The startup bench loads the bias with the real preamp in place of the stand-in, and its figure at cold is 241 ns. The bleed sources' gates later moved from vbp to a local PMOS diode, and the figures became 211 to 253 ns over the four corners, at worst at slow. Because the local diode sits above the same cut switch, the tail now carries its full ratio, and 39 units give the current that 52 units gave before.

## Source of the figures

The figures come from `signoff sim signoff/newdip.toml startup --corner cold --samples 0 -j 1` on the schematic, with each version of the preamp's netlist, recorded at commit 3a05fa4, and the last from `signoff sim signoff/newdip.toml comparator startup loop powerdown --corner typ,slow,cold,fast --samples 0 -j 4`, recorded at commit 4e60dbf.
