Design review
=============

The stage plan was reviewed before design work by reading and arithmetic only. Each finding below names a case that fails, how serious it is, what the design does about it and the test or run that covers it. A second reading of the plan added the cases R1 to R5. Where a covering test is not built yet, the row says so and the item stands in ``signoff/pending``. The figures in the failing cases come from that arithmetic on the plan, not from a simulation.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - serious
     - Top-plate sampling stores the input on the top-plate parasitic, which the DAC cannot take back. Code 31 is reached at 0.417 V and level 63 leaves a residue of 0.8 to 0.97 V.
     - Bottom-plate sampling. The top plates are held at vcm by switches that open first, each bottom plate tracks through its own bootstrapped segment, and the DAC drivers are tri-stated while sampling.
     - Stage bench: levels 0 to 2 and 61 to 63 printed with code, dithered code and residue, every level printed, ``first_code31_mv`` and ``residue_max_v``. Run at typ in CI, and at slow, cold and fast by the corner rows.
   * - DR2
     - serious
     - With top-plate sampling the preamp is overdriven while tracking, and its signal-dependent charge reaches Cf as an S-shaped error near -41 dBc.
     - Bottom-plate sampling keeps the preamp inputs at vcm at the sampling instant and at the end of amplification.
     - Stage bench ``error_lsb`` with the error plotted against the input (``stage_error.png`` in the run folder). The forced-code fixture of ``make review-dr2`` samples eight DC levels, forces their codes without the logic and amplifies, with and without the preamp and latch on the top plates. On the schematic switch the two residues differed by at most 0.028 LSB (10-bit, input-referred) at fast, 0.019 at typ, 0.018 at slow and 0.012 at cold.
   * - DR3
     - serious
     - A running clock in power-down lets 25 to 50 flip-flops draw 50 to 300 uA against the 10 uA limit.
     - pd stops the clock at the root with the kit's clock-gate cell (``sg13g2_lgcp_1``) and holds the registers in reset, with a synchronised release.
     - Icarus check ``pd_toggles`` (row ``powerdown_no_toggle``) and the powerdown bench with the logic as its synthesised kit cells on vddd, 6.11 uA at fast and 100 C in the clean-clone CI run of the README's Results. ``make review-dr3`` holds the clock gate open in the same bench, and the stage then draws 547.6 uA (on the schematic CDAC).
   * - DR4
     - serious
     - Back-end hold, amplifier disconnect and reset on one edge let the reset collapse the residue before the back-end opens.
     - The back-end holds at R_19, the amplifier disconnects and resets at F_19, and the reset is released at F_8.
     - Stage bench prints the amplifier output 0.2 ns before R_19 beside the held residue for every level, and ``hold_step_mv`` as their largest difference. ``make review-dr4`` moves the back-end's edge by 0.3 ns either way over eight conversions at slow and fast. On the schematic switch the held residue moved by at most 0.0054 LSB (10-bit, input-referred) after the first conversion from power-on, whose residue is still rising and moved by 0.056 LSB at slow.
   * - DR5
     - serious
     - Dropping only the flipped conversions from the gain estimate biases it by 2.5% and costs 4 dB of SNDR.
     - The estimate uses codes 1 to 30 only, over a separate calibration run of 2^17 conversions.
     - ``tests/test_model.py`` with an ideal stage (G = 8, no noise) and the 2007/4096 sine. G_est is 8.0014 at 0 dBFS and 7.9858 at -0.5 dBFS, and the SNDR 61.91 and 61.26 dB. With codes 0 and 31 let into the correlation G_est becomes 8.30 at 0 dBFS, which a second case checks.
   * - DR6
     - serious
     - Without a DC path at the summing nodes and the CMFB node, the loop bench's operating point is set by leakage and its phase margin is that of a triode stage.
     - The loop deck replaces the open phases' switched capacitors by their T/C resistors, so both loops are closed at DC.
     - Loop bench ``pm_deg`` and ``cm_pm_deg`` with the .op output common mode printed beside the transient's.
   * - DR7
     - serious
     - The stage deck at 30 us per device and time point takes 24 CPU-minutes or more a corner, beyond signoff's 30-minute default.
     - The stage bench sets ``minutes = 90``, and planted faults are aimed at short benches.
     - CPU time of every bench read from the CI run's signoff logs, in doc/ci_cost.md.
   * - DR8
     - minor
     - Clock to Q, an XOR into four mux selects, the mux and the buffer give 1.2 ns after the last decision.
     - Bit 5 is latched already compared with the dither sign, so the path is clock to Q, mux and driver.
     - The flow's ``decision_to_dac_ns``, 1.574 ns at slow from the clock pin, of which the clock takes 0.53 ns to reach the flip-flop (``doc/flow.md``). After the flip-flop lie the one mux of the DAC select and the flow's placement and port buffers. The 1 ns stretch row is missed.
   * - DR9
     - minor
     - With 0.8 ns of logic and a 2 ns DAC, an 8-LSB step is 0.1 to 0.5 LSB short at the strobe.
     - Clock to DAC pin 0.5 ns or less, DAC time constant 0.25 ns or less, preamp 0.15 ns or less, at slow.
     - ``make review-dr9`` converts levels 2 mV either side of each of the 31 thresholds at slow, dither on, in two runs of 31 levels that each start with two settling conversions, and prints every level's expected code, code, dithered code, dither and residue. With the drawn switch and its extracted capacitance, every other block as schematic and the preamp as it was before its bleed sources and local mirror, all 62 levels were decided as expected, and the largest residue over both dither signs was 0.358 V at a fitted gain of 7.969 (``signoff sim benches/review/review.toml threshold_sweep --corner slow --at slice=0,1 --samples 0 -j 2``, as the target runs it, 14 minutes of wall time). Row ``threshold_range`` converts levels 0.05 mV either side of the thresholds of codes 1, 16 and 31 at every corner, and the threshold bench prints ``strobe_kick_lsb``, how far the top plates move while the latch is strobed. The DAC's and the preamp's settling before a strobe is measured with the latch's clock held low by the settling fixture of DR17. ``make review-dac-late`` holds the DAC bits back by 0.8 ns against the strobe, as the routed logic drives them, at slow and cold (``doc/flow.md``).
   * - DR10
     - minor
     - beta is 0.080 to 0.086, not 0.1, which leaves 1.6 to 2.6% of settling error at 25 MHz and 60 dB.
     - beta f_u of 33 MHz or more and DC gain of 66 dB or more at slow and cold.
     - Loop bench unity-gain frequency and stage bench ``gain_error_pct``.
   * - DR11
     - minor
     - The amplifier's offset was missing from the residue-range budget, which then reaches 512 mV.
     - Amplifier input pair of 14 um^2 or more, 462 mV in all at 3 sigma.
     - Row ``threshold_mismatch``: the threshold bench, with levels next to the thresholds and at both ends, on 10 fixed-seed mismatch samples at typ, every sample at 0.5 V or less. The 64 levels on five samples at cold and fast were not run.
   * - DR12
     - minor
     - valid after ten conversions comes 1105 ns after pd falls.
     - valid rises with the third conversion, about 308 ns after pd falls (see R4).
     - Wakeup bench ``wake_ns`` and ``settled_conversion`` at every corner, and at the seven crossed corners of ``doc/crossings.md``, with pd released on a falling clock edge. ``make review-dr12`` releases it on a rising edge instead. With valid still on the ninth conversion, that run gave 910.3 ns and no unsettled valid residue at every corner on the schematic switch. It was not repeated after valid moved to the third conversion.
   * - DR13
     - minor
     - A switch at 64 dB SFDR and a 4096-sample gain estimate leave SNDR below the 59 dB stretch row.
     - The switch aims at 70 dB and the estimate runs over 2^17 conversions.
     - The model bench prints ``sndr_db`` and ``sndr_true_gain_db`` at every corner, equal to 0.01 dB, with the estimate within 0.016% of the true gain (``doc/model.md``). ``tests/test_model.py`` holds the two within 0.2 dB.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - ID
     - Case
     - Fix
     - Test or run
   * - R1
     - No pin marks R_19. The internal count restarts after each power-down and pd passes a synchroniser, so a back-end counting from pd can hold one cycle late, after the reset has closed.
     - The registered output ``hold`` rises at R_19 of every conversion and falls at R_9. The benches' back-end switch is clocked from it alone.
     - Logic bench ``hold_misalignments`` with pd released at ten offsets across one clock period (row ``hold_at_r19``).
   * - R2
     - Separate flip-flop copies of bit 5 can capture a late decision differently, so one block carries and the other does not.
     - One flip-flop holds bit 5 compared with the sign. It drives both block muxes and both code bits, and the carry and end-code conditions are folded into the mux data before it.
     - Logic bench ``dpcsn_failures`` over all codes and signs. The metastable case itself is not simulated.
   * - R3
     - A power-down resets the dither generator, so short bursts repeat the same signs and calibration does not converge.
     - The generator is reset by rst_n alone and keeps its state while the clock is stopped.
     - Logic bench ``lfsr_restarts`` (row ``dither_continues``).
   * - R4
     - valid may flag an eighth conversion whose residue is still settling.
     - valid rises at R_19 of the third conversion after the release, together with that conversion's codes. At the wakeup bench's one input, a quarter LSB into code 19's bin, every residue lies within 1% of settled from the second conversion on, at the four corners and the seven crossed corners.
     - Logic bench ``valid_misplacements`` and wakeup bench ``valid_unsettled``, which counts residues flagged valid but outside 1% of settled (row ``valid_settled``).
   * - R5
     - The range row sees each level with one dither sign only, so a late threshold can hide behind the sign that was drawn.
     - ``residue_max_v`` takes the undithered residue of each level and reports the largest magnitude over every sign that its code allows.
     - Pytest cases with a late threshold under both signs, and the stage bench at every corner.

Findings on the first landing
-----------------------------

The first landing of the stage was read again against its benches. The findings below came from that reading and from short runs of the schematic, each named in the row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - a
     - serious
     - The bootstrapped switch put 1.49 to 1.57 V across MPG, MSTT, MHT and MND for a few hundred picoseconds at typ. The top boost base fell below vss when tracking started, and the long-channel delay inverters were kicked past the rails.
     - Minimum-length delay inverters with cap_cmim loads, 3 um top base holds, a gate discharge gated by hold and late_hold that keeps the node under each cascode at vdd in track, and smaller buffers.
     - Row ``bootstrap_overstress`` on ``benches/overstress.sp`` at every corner. On the schematic switch the worst device sits 0.065 to 0.072 V above vdd. The first drawn switch put 0.150 to 0.160 V above vdd, from wire coupling between each control inverter's input and output tracks. With the tracks reordered and the delay chain resized for the drawn loads, the extracted switch gave 0.066 to 0.078 V, as the design failure note on the extracted switch's overstress describes. The top boost capacitor then grew to 1 pF for the drawn gate_top, as the design failure note on the cold reconstruction error describes. The extracted switch gives 0.071 to 0.084 V in the clean-clone CI run, while the schematic alone, without the drawing's wiring, reaches 0.100 to 0.124 V, which ``signoff/pending`` lists.
   * - d
     - minor
     - The loop and sampler benches loaded each top plate with 20 fF for the preamp, whose input presents several hundred fF. The feedback factor in the stage is then about 0.06, not the benches' 0.08, so the phase margins were signed off on another load.
     - The loop bench puts the preamp, biased from newdip_bias, on each summing node, with the latch behind it in reset. The amplifier needed no change, because the lower feedback factor raises both margins. The preamp's input pair keeps its size, as the paragraph below explains. The sampler bench keeps its 20 fF, because the preamp's gate capacitance varies with the held voltage and the stage returns the top plates to vcm before the residue is held.
     - Loop bench ``pm_deg``, ``cm_pm_deg`` and ``beta`` at typ, slow, cold and fast (rows ``amp_phase_margin`` and ``cmfb_phase_margin``).
   * - e
     - minor
     - Every level of the stage bench sits a quarter LSB from a threshold and every dither is plus or minus one, so ``residue_max_v`` is 0.3125 V by construction and no decision near a threshold is exercised.
     - The threshold bench converts levels 0.05 mV either side of the thresholds of codes 1, 16 and 31 and 0.05 mV inside both ends of the input range, dither on, after two settling conversions. There the residue reaches 1.5 LSB whichever way the comparator decides, so a late threshold or a slow DAC shows up as residue beyond 0.375 V.
     - Threshold bench ``residue_max_v`` against 0.5 V at every corner (row ``threshold_range``) and on 10 mismatch samples (row ``threshold_mismatch``). The bench also prints how far the top plates move while each strobe is high (``strobe_kick_lsb``, mostly the latch's kick through the preamp, DR17) and the MSB drivers' 63% times.
   * - f
     - serious
     - The startup bench loaded vbn with ten units of the bias diode for the preamp's tail, which had 28. With the real preamp as load the bias settled 310 ns after pd fell at cold, against 300 ns.
     - The preamp mirrors its tail and its bleed sources from local diodes fed from vbp through one gate, so its gates leave the constant-gm loop, and the startup bench loads the bias with the real preamp.
     - Row ``bias_startup`` on ``benches/startup.sp`` at every corner, and the design failure note on the bias start-up bench.
   * - g
     - minor
     - The preamp's gain was 4.53 at slow and its time constant 0.162 ns at cold, against the plan's 5 and 0.15 ns.
     - PMOS bleed sources beside the loads, biased from a local diode, smaller loads and more tail current. The offset sigma at the preamp is 1.84 mV on 30 samples at typ.
     - Rows ``preamp_gain`` and ``preamp_time_constant`` on the comparator bench at every corner.

Preamp input pair
~~~~~~~~~~~~~~~~~

The preamp's input pair keeps its 25 um^2. What matters at the stage input is the offset at the preamp divided by the top plates' attenuation a, which the threshold bench measures as the top-plate step of the first decision over its ideal 0.25 V (``attenuation``). At typ a is 0.611, so each top plate carries about 306 fF beside the CDAC's 480 fF, most of it the preamp's input. A smaller pair raises a but also the offset at the preamp. By arithmetic on these figures, halving the pair would raise a to about 0.73, while the pair's share of the offset (1.35 mV by the cell's sizing note of that time) would grow by the square root of 2 and the offset sigma at the preamp would go from 1.75 mV to about 2.2 mV. The offset at the stage input would then stay near 3 mV, while the row ``comparator_offset``, which is taken at the preamp, would lose margin and the preamp would lose gain. The amplifier does not need the higher feedback factor, since its margins and settling hold with the present pair.

The preamp later reached its gain of 5 at slow and its 0.15 ns time constant at cold through PMOS bleed sources beside its loads, with the pair unchanged, as the design failure note on the preamp's gain at slow describes. A minimum-length pair of 10.4 um^2 met both targets too, but raised the offset sigma at the preamp to 3.74 mV, which confirms the choice above. Rows ``preamp_gain`` and ``preamp_time_constant`` now hold both targets at every corner.

DR14 below then measured the pair's input capacitance and found most of it to be Miller capacitance. The pair is now cascoded, so the argument above no longer holds: with the Miller part gone, the attenuation rose to about 0.66 and a pair of the same area gave nearly the least offset at the stage input, as the design failure note on the preamp's input capacitance describes.

Findings on the third landing
-----------------------------

The landing with the bootstrapped switch and the CDAC drawn was read again against its netlists, benches, logic, model and documents, with short runs. Each finding below names the run that shows its fix, or stands in ``signoff/pending`` with its figure. DR15, the amplifier's feedback capacitors, is mended with the drawn amplifier.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR14
     - serious
     - The preamp's input pair, 100 um by 0.25 um a side, drove its loads directly, so each top plate saw its gate-drain capacitance times one plus the preamp's gain of 5 to 6.6. The input capacitance was 350 to 428 fF a side, 59 to 65% of it Miller, and the top plates' small-signal attenuation was 0.490 to 0.581. The comparator's 1.84 mV offset sigma at the preamp was 3.2 mV at the stage input, and the amplifier's feedback factor fell to 0.049 at fast.
     - NMOS cascodes of 20 um by 0.13 um above the pair, with their gates on a local diode branch decoupled by a 200 fF cap_cmim. The pair was sized again for the least offset at the stage input, two units of 36 um by 0.35 um a half. The amplifier's input pair grew from 20 to 40 um, in two fingers of 20 um. The design failure notes on the preamp's input capacitance and on the cascode gates' kick give the sizing and the figures a corner.
     - ``signoff sim benches/review/review.toml preamp_input --corner typ,slow,cold,fast -j 3`` and ``top_plate`` at commit e12fc74 give an input capacitance of 206 to 232 fF a side, of which 49 to 57 fF is Miller, and an attenuation of 0.622 to 0.686. The comparator bench's offset sigma at the preamp is 1.55 mV over 30 samples at typ (``signoff sim signoff/newdip.toml comparator --corner typ --samples 30 -j 3`` at commit 08a672c), 2.36 mV at the stage input. The residue's 3-sigma budget below uses these figures.
   * - DR16
     - serious
     - The model's sampling-noise fixture loaded the top plates with 35 fF of stand-ins, while the noise charge frozen when the top switches open is kT(Cs + Cp) and all of it reaches Cf. The kT/C estimate was 18 to 33% low (137.3 uV at typ).
     - The fixture puts the preamp, biased from newdip_bias, on the top plates with its latch in reset, and the amplifier in reset behind its open summing-node switches. The held-harmonics fixture keeps its linear load, since the preamp's voltage-dependent gate capacitance would add a distortion that the stage does not see.
     - Model bench ``sampling_noise_uv`` and ``sndr_db`` at every corner, ``signoff sim signoff/newdip.toml model --corner typ,slow,cold,fast --samples 0 -j 2``. At commit b6b6b73, on the earlier preamp, the estimate rose to 153.1 to 187.7 uV and the SNDR fell to 58.69 to 59.49 dB, under the 59 dB stretch row at slow. With the cascoded preamp of DR14 the clean-clone CI run of commit 2ef17d8 gives 142 to 177 uV and 59.03 to 59.84 dB, so the stretch row holds at every corner.
   * - DR17
     - minor
     - The threshold bench took the top plates' "after" sample while comp_clk was still high, so its settling figure held the latch's kick through the preamp (0.134 LSB at typ, 0.038 at slow, 0.122 at fast), in no settling order. The SDC's DAC budget rested on it.
     - A settling fixture, built from the forced-code fixture, steps the DAC through the search with the latch's clock held low and reads how far the preamp's output still is from its final value after each DAC edge. The SDC gives the DAC pins 1.75 ns before the strobe, from slow. The threshold bench's figure is now named ``strobe_kick_lsb``.
     - ``signoff sim benches/review/review.toml settling --corner typ,slow,cold,fast --samples 0 -j 1`` at commit aca6e35 gave 1.165, 1.719, 2.822 and 0.853 ns to 0.1 LSB at typ, slow, cold and fast, and ``make flow`` at commit 8865305 closes the 1.75 ns with 0.213 ns of slack on the DAC pins. With the cascoded preamp of DR14 the same command at commit 2ef17d8 gave 1.174, 1.739, 2.857 and 0.878 ns. At cold the drawn CDAC's 1 and 2 LSB steps need more than the 2.5 ns half cycle, so ``dac_settling_budget`` stays in ``signoff/pending``.
   * - DR18
     - minor
     - In the stage, threshold and wake-up benches the d_cosim bridges drove sample, en, comp_clk, amp, amp_rst and the ten DAC driver gates with zero impedance and 50 ps edges, and compp fed a bridge with no load.
     - Behind each bridge output the kit cell that synthesis places on the pin, at transistor level on vddd: a mux on DAC bits 1 to 4, an XOR or XNOR on bit 5, an AND on amp, a NOR on comp_clk, an inverter on amp_rst and hold, and the two output inverters of the kit flip-flop on sample, en and term. compp drives the five cell inputs that it drives in the synthesised logic.
     - The stage, threshold and wake-up benches at every corner in CI. At typ the cells took the stage bench from 1101 to 1759 CPU-seconds and the wake-up bench from 343 to about 591 (``signoff sim signoff/newdip.toml stage --corner typ --samples 0 -j 1`` at commits 4955edb and 6061f42, on the 8-core Xeon at 2.0 GHz of ``doc/ci_cost.md``). error_lsb went from 0.1604 to 0.1559 LSB and residue_max_v stayed at 0.3259 V. The cells also delay the strobe. At cold comp_clk rises 0.5 ns after its clock edge, so the threshold bench's ``strobe_kick_lsb``, whose first sample lies 0.1 ns before the clock edge, reads the top plates 0.6 ns before the strobe, while they still settle from the first DAC step, and gives about 1.2 LSB. At the strobe itself the plates lie within 1 mV, 0.04 LSB at the input, of their final value, in a copy of that bench's deck that records them over the first two conversions at cold (``ngspice -b`` on the deck of ``signoff sim signoff/newdip.toml thresholds --corner cold --samples 0 -j 1`` at commit 2ef17d8).
   * - DR19
     - minor
     - The wake-up check took "settled" as the mean of the run's own last three conversions, so a stage that woke into a steady wrong state passed.
     - Each residue is held within 1% of G (Vin - (c_new - 15.5) LSB), with Vin read from the source and G the slope of the residue against the remainder over the conversions whose remainder recurs, which the two dither signs put a whole LSB apart. A gain more than 10% from 8 fails.
     - ``tests/test_wake.py`` with a known answer, steady offset, clipped, other-input and halved-gain states that must fail, and garbled records. Wakeup bench rows ``wake_time`` and ``valid_settled`` at every corner.
   * - DR20
     - serious
     - ``tb/dpcsn_tb.sv`` compared outputs with ``!=``, so an unknown output passed. Copies of the DPCSN with ``end_code = 1'bx`` or ``lsb_match <= 1'bx`` gave no failure.
     - Every comparison is ``!==``.
     - ``bash tests/cases/logic_mutants.sh`` runs the logic benches on mutant copies in ``build/mutants``. With ``end_code`` unknown the DPCSN bench now counts 64 failures and the sequencer bench 59, where both counted 0. With ``lsb_match`` unknown they count 256 and 124, where they counted 0 and 66.
   * - DR21
     - serious
     - No bench checked the dither sign against the generator. With the sign tied to 1 every counter stayed 0, and the check for a generator restarted by a burst could never fire.
     - ``tb/sar_tb.sv`` runs a reference generator of its own (x^15 + x^14 + 1 from the seed) and compares every conversion's dither and dithered code with it, counts both signs, and compares the generator's state one conversion after each release.
     - Rows ``dither_sign``, ``dither_positive`` and ``dither_negative`` on the logic bench. By ``bash tests/cases/logic_mutants.sh``, a sign tied to 1 gives 57 conversion failures, 57 sign mismatches and no negative sign, a generator reset in power-down gives 12 restarts where it gave 1, and one reset synchronously at each release gives 11 where it gave 0.
   * - DR22
     - minor
     - The stage benches held rst_n low from time zero, which the d_cosim model never sees as an edge, so its generator started unreset. The model's sign sequence and the stage bench's sign check followed the co-simulation, one step off the circuit.
     - rst_n starts high and is pulsed low from 0.5 to 2 ns, and ``newdip.model.lfsr_signs`` advances the seed before the first sample, as the RTL does.
     - ``tests/test_lfsr_signs.py`` compares 300 signs with those of the RTL in Icarus (``tb/lfsr_signs_tb.sv``). The stage bench's ``dither_mismatches`` is 0 with no offset of a step.
   * - DR23
     - minor
     - The SDC timed comp from the registers' clock arrival, not from the strobe, about 0.28 ns optimistic.
     - comp is timed from a generated clock on comp_clk once the clock tree is built, as the DAC pins are.
     - ``make flow``: at commit 8865305 setup slack 0.182 ns at slow and 0.516 ns at fast, hold slack 0.300 and 0.126 ns, no routing violation.
   * - DR24
     - minor
     - The held-harmonics test compared magnitudes only, so a harmonic of the wrong sign passed.
     - The test asserts signed harmonics on records bent by the model's own Chebyshev terms, at five phases and with each sign flipped.
     - ``python3 -m pytest -q tests/test_held_harmonics.py``. A copy of the reader without the sign fails 3 of its 5 cases and a copy that conjugates aliased bins fails 2, where the earlier test passed both.
   * - DR25
     - minor
     - ``make stage``, the README's first command, failed in a fresh clone with no file ``build/layout/newdip_bootstrap.gds``.
     - ``make stage`` draws the layout first, and the netlist rule makes ``$HOME/.xschem`` itself.
     - ``make stage`` in a fresh clone with an empty HOME, as the README's first run gives it.
   * - DR26
     - minor
     - Documents cited run folders of one machine, README figures named no run, the datasheet put the switch's harmonics more than 95 dB below the tone where the model's fixture gave -94.31 dB at cold, and the pending row on the schematic overstress gave 0.072 V where both runs gave 0.071 V.
     - Every figure names its run as a command at a commit, and CPU figures name the machine.
     - The documents themselves. ``doc/ci_cost.md`` holds the CI cost and the simulator settings.
   * - DR27
     - serious
     - A copy of the stage deck with another input sequence stopped at cold with "timestep too small" at vrefp, 126 ns in, under a 1 ns maximum step and trtol 7.
     - No cause was found, so the decks' step, tolerance and reference path are unchanged. 51 runs at cold of the two conversions before 126 ns, with other levels, steps of 2 and 4 ns, trtol 20 and larger bench decoupling, all ended.
     - ``make review-dr27`` converts the 64 levels in an order shuffled from seed 27 at the four corners. At commit 038a1d3 every corner ended with the right codes, error_lsb 0.1499 to 0.1594 LSB and residue_max_v 0.3237 to 0.3273 V. The fault came back in the CI run of commit 6ae76ba, where the threshold bench at cold stopped at 726.07 ns. That run is reproduced on this machine, and the same deck with the cascoded preamp of DR14 ran to the end, as did copies of the failing deck with a 0.5 ns step or trtol 3 (the design failure note on the stage deck's time step). ``stage_deck_timestep`` stays in ``signoff/pending``.

Residue under mismatch
~~~~~~~~~~~~~~~~~~~~~~

The threshold bench's levels 0.05 mV from a threshold put the residue next to its largest value whichever way the comparator decides. Mismatch adds two terms to it. The nominal residue comes from the threshold bench with the switch and CDAC extracted, and both offsets from the schematic preamp, latch and amplifier. The comparator's offset moves every threshold by the same voltage, so the residue there grows by the residue gain times that offset at the stage input. The amplifier's offset adds at its output as it stands.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Term at typ
     - Residue (mV)
     - Source
   * - Nominal residue next to the thresholds
     - 389.6
     - Row ``threshold_range`` at typ in the README's CI run, the clean-clone ``.ci/run`` of commit 2ef17d8
   * - Comparator offset, 3 sigma
     - 58.8
     - 1.55 mV sigma at the preamp (DR14), over the small-signal attenuation of 0.655 at typ (``top_plate`` at commit e12fc74), times the residue gain of 8.3
   * - Amplifier offset, 3 sigma
     - 73.4
     - 24.45 mV sigma at the output, 1.33 mV at the input, over 30 samples, ``signoff sim benches/review/review.toml amp_offset --corner typ --samples 30 -j 3`` at commit 9cd9410
   * - Both offsets, 3 sigma of their sum
     - 94.0
     - The two terms are independent, so their sigmas add in quadrature
   * - Largest residue, 3 sigma
     - 483.6
     - Against the row's 0.5 V

The residue's 3-sigma budget is 0.484 V, 16 mV under the 0.5 V row. Both 3-sigma terms added in full would reach 0.522 V, so the budget holds only because the two offsets are independent. The row ``threshold_mismatch`` draws both offsets at once on 10 samples, and its largest residue in the README's CI run is 0.4313 V, against 0.4994 V on the earlier preamp and amplifier in the clean-clone CI run of commit 7450b6d.
