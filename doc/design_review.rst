Design review
=============

The plan was reviewed before design began by reviewers who had only the
specification and the plan. A second reading of the plan added the cases
C1 to C3, the review of the logic change after the first transistor
run added R12 to R15, the review of the corner work added C4 to C7, and the
model's own runs added C8 and C9. The review of the overrange guards, which
the plan gained after the model and small-DC transistor runs, added R16 to
R21. A review of the extracted first integrator, run on the CI's extracted
netlists and waveforms, added C10 to C17, and the check of the drawn
top cell added C18. Each finding below gives the failing case, its
severity, the fix or the reason for none, what covers it, and its state in
this revision.
"Open" means the covering bench or model is not built yet, or the row or
budget is missed; every open item is listed in ``signoff/pending``. Unless a
state says otherwise, its figures come from ``.ci/run`` on a clean clone,
with the drawn cells (ota, switches, caps1, bias) extracted and the
StrongARM and caps2 from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - A DC or slow input smaller than the x comparator's offset is misread
       every clock, so dec() returns 0 and the residue integrates without
       limit (+6 mV in, 8 mV offset: past 1.1 VR in 4 clocks).
     - serious
     - Every comparator is chopped by the logic's chop bit.
     - Model residue check with 3-sigma offsets at a low tone and at
       +-0.01 FS DC; transistor agreement point at +0.01 FS.
     - Reopened as C8. With ideal blocks and 24 mV on all three
       comparators the model holds 1.067 VR at bin 3 and 1.060 VR at
       +-0.01 FS when the x and a1 offsets have the same sign, but not when
       they have opposite signs (27.7 VR at 0.00003 FS). The agreement point
       at +0.01 FS and the mismatch run of the datasheet hold: open.
   * - R2
     - OTA1 phase margin taken with the next stage as load hides the
       lighter hold load of p4 and p1 (23 to 34 deg where 60 was planned).
     - serious
     - pm_deg is the least over both OTAs in three configurations.
     - ``ota_loop`` bench, rows ota_phase_margin and cmfb_phase_margin.
     - Built. Least margins with integrator 1 from the extraction of
       integrator1_core: 66.8 to 70.1 deg differential and 82.4 to 90.1 deg
       common mode over the four corners (clean-clone ``.ci/run`` of
       c51e3e8). The row of ``signoff/integrator1.toml`` waits for the
       comparators, guards and caps2 to be drawn.
   * - R3
     - The DAC select arrived after its integrate phase had begun, because
       d_cosim's default 1 ns delay was not budgeted.
     - serious
     - d_cosim and both bridges set to 0.1 ns; s1 to p2 widened to 3.5 ns.
     - ``sine`` bench figure dac_select_lead_ns, row dac_select_lead
       (at least 0 ns at every corner); the flow's max-delay constraint.
     - Built. 1.68 ns at tt, 1.67 ns at ss_cold and 1.68 ns at ss_hot and
       ff_cold in the clean-clone CI of 458916a, where the t2 terms change
       at p3's fall (2.09 to 2.67 ns before the guards). The flow times
       the comparator-to-DAC-select paths at 0.54 to 0.55 ns at its slow
       corner, within the 0.6 ns bound.
   * - R4
     - A 1% difference between the +1 and -1 steps of integrator 1 costs
       19 dB, because it enters unshaped.
     - serious
     - One CD per side, switched from vcm to refp or refn.
     - Model block bench that measures both steps; row sndr.
     - Built. The model bench measures both steps of each integrator at
       every corner (integrator 1: -177 to -806 ppm in the clean-clone CI
       of 458916a) and applies them. In the model at the tt blocks of the
       clean-clone CI of f80e977, 0.1% of asymmetry costs 0.6 dB and 1%
       costs 12.3 dB at bin 17; the sndr row is met at every corner (62.5 to
       65.6 dB in the CI of 458916a).
   * - R5
     - One 336-clock sine run was estimated at 17.5 CPU-minutes, which
       would break the CI budget.
     - serious
     - CI budget set from a measured 32-clock run at ss_hot.
     - CPU time of each bench in the datasheet.
     - Measured: 144 CPU-seconds for 32 clocks at ss_hot on the
       schematic. With the extracted cells a whole CI run took 25.6 minutes
       on 8 cores and 123.5 CPU-minutes, within the 30-minute aim and the
       200 CPU-minutes (C7). With the model and agreement benches the
       clean-clone CI took 326 and 414 CPU-minutes in two runs of the same
       benches, and the clean-clone CI of 458916a, with the guards and the
       merged extraction, 523, that of b042abf 582 before it stopped, and
       that of 5cbb517 527 in 98 minutes (datasheet, CPU time): the budget
       is missed, listed as ci_time.
   * - R6
     - 3-sigma offsets of 8 mV on all three comparators and 3% for settling
       give a 1.107 VR residue peak, over the 1.10 row.
     - serious
     - Chopping and a 5 mV sigma design target.
     - Model residue check (R1); row comparator_offset.
     - Chopper switches widened to 4.5 um. Offset sigma 4.45 mV over
       30 samples at tt, under the 5 mV target. The model check holds for
       offsets of equal sign only (C8): open.
   * - R7
     - The settling window is p2 to p2e with two switches in series;
       tau(OTA) = 2 ns leaves 0.2% instead of 0.1%.
     - minor
     - tau(OTA) at most 1.7 ns with the switches; gm/ID at most 10.
     - OTA settling block bench for the model; rows match and sndr.
     - The OTA1 integrate-configuration crossover of the ota_loop bench
       gives tau = 1/(2 pi fc) = 1.59 ns at ss_hot on the schematic and
       2.00 ns on the extracted cells, over the budget. The match row holds
       (0.61% of full scale at ss_hot). Open, listed as ota1_settling.
   * - R8
     - The power row leaves out the logic, which has no transistors in
       ngspice.
     - minor
     - The datasheet adds the logic's power from the flow report.
     - Datasheet power table.
     - Built. 68 uW at the flow's slow corner and 96 uW at its fast corner
       at the sine run's activity, in the datasheet.
   * - R9
     - At power-up, forcing the latches to one state during reset makes
       every decision -1 and pumps a1 by VR a clock.
     - minor
     - rst_n clears only the codes and the chop state; decisions stay live.
     - ``startup`` bench, row startup; Icarus reset test.
     - Built. 5 clocks at tt, 7 at ss_cold, 4 at ss_hot and 5 at
       ff_cold on the extracted cells. The Icarus reset test reads no
       unknown output in 1584 checks (row logic_unknowns). Closed.
   * - R10
     - In the loop-gain bench, summing and CMFB nodes reach DC only through
       capacitors, so the operating point is wrong, and a failed measure
       keeps an old value.
     - minor
     - DC paths through kit resistors or switches open in the AC analysis;
       the bench compares its operating point with a transient and fails
       on a missing event.
     - ``ota_loop`` bench.
     - Built. The bench compares its operating point with a 12-clock transient and prints no figure when a check or a measure fails.
   * - R11
     - The integrator had no ibias port and ph_cm/ph_cmb were tied to no
       phase.
     - minor
     - Ports added; each CMFB takes ph_cm from its own integrate phase and
       ph_cmb from the other integrator's.
     - Netlisting in CI: ``spice/integrator.spice`` and
       ``spice/modulator.spice`` are simulated in every bench.
     - Closed.
   * - R12
     - d_cosim drops an output change when two input changes that each
       change an output arrive within one analog step. The x and a2
       comparators both resolve 20 to 90 ps after s1; with s(a2) read
       straight from ca2, t1 was lost at one clock near full scale and both
       residues ran off to 2.4 VR.
     - serious
     - s(a2) is registered on p2's rise and t2 uses the register, so no two
       output-changing inputs reach the logic within 1 ns of each other.
     - Logic bench through d_cosim with jittered decisions (row
       logic_failures); sine bench at every corner (rows residue and match).
     - Built. The sine bench meets residue and match at every corner with
       no wrong decision (Performance in ``doc/datasheet.rst``), and the logic bench
       finds no failure in 2000 clocks; the first landing's logic fails it
       with 34.
   * - R13
     - With Y loaded on p2's fall, the Y change and the a1 decision can share
       one step, and a lost Y leaves one output sample 1 LSB wrong (2.3% in
       the match figure).
     - serious
     - Y is loaded on p2's rise with s(a2); D1 updates on p2's fall from the
       held Y and changes no output.
     - Logic bench (R12); every bench reads Y at 62.0 ns of the period,
       after it is loaded.
     - Logic changed. The logic bench reads Y at 62.0 ns of every clock and
       finds no failure in 2000 clocks.
   * - R14
     - rst_n asserted mid-period with chop high clears chop at once, so held
       readings are decoded with the wrong chop and t2 turns from +1 to 0 in
       mid-p4.
     - minor
     - chop is cleared by rst_n only at p4's fall.
     - Icarus reset test with reset asserted at random instants; startup
       bench.
     - Logic changed. The logic bench asserts rst_n once at a random
       instant of a clock with chop high and finds no failure, and the
       Icarus reset test asserts rst_n at 12 random instants and reads no
       unknown output. Closed.
   * - R15
     - The held signs s(a1) and s(a2) have no reset, so in Icarus t1 and t2
       stay unknown until p2 has risen and p4 has fallen once; a reset value
       would bring R9 back.
     - minor
     - The reset test clocks both edges before it checks for unknown
       outputs.
     - Icarus reset test (row logic_unknowns).
     - Built. The test checks only after p2 has risen and p4 has fallen
       once after reset, and reads no unknown output. Closed.
   * - C1
     - At 250 kHz 32 clocks are half a sine period, so every decimated
       sample of one phase has the same magnitude. With the filter started
       at a zero crossing, an output that averages zero passes the 1.5%
       match limit; started at a peak, a one-clock misalignment shows
       0.04% instead of 2.3%.
     - serious
     - Both sinc3 filters are evaluated at every clock after settling, so
       all 32 decimation phases are compared.
     - ``ishvane/measure.py``; tests in ``tests/test_measure.py`` for a
       zero output at the zero-crossing phase and for a one-clock shift.
     - Closed.
   * - C2
     - The OTA leak makes the local mean of a1 equal x - 0.5 sgn(x), a
       square wave of 0.1% VR at 60 dB gain whose in-band harmonics cost
       about 6 dB at a 17 kHz tone; at bin 255 the harmonics fall out of
       band and the sndr row still passes.
     - serious
     - The model's FFT runs at bin 17 as well as bin 255 and reports the
       lower SNDR; the OTA1 gain target is 70 dB over its output swing.
     - Model sndr row (both tones).
     - The least gain of either OTA over plus and minus VR is 62.2 dB at
       ss_hot and 64 to 66 dB at the other corners on the extracted cells
       (``ota_gain`` bench, row ota_gain), and the 70 dB target is missed.
       The model reports the lower of both tones. Bin 17 is the lower at
       every corner (65.6, 65.3, 63.2 and 65.3 dB at tt, ss_cold, ss_hot
       and ff_cold, against 67.1 to 67.8 dB at bin 255), so the sndr row is
       met and the 66 dB stretch row is not. Open for the stretch row.
   * - C3
     - No configuration holds the drawn first integrator to DRC, LVS and
       the extracted phase-margin row, so a swapped capacitor or wiring
       parasitics in the layout pass unseen.
     - serious
     - A configuration of kind analog for integrator 1 with DRC, LVS and
       the phase-margin row on its extracted netlist, and the model's
       integrator 1 parameters from that netlist.
     - ``signoff/integrator1.toml`` (kind analog) and its layout fault, a
       CI unit wired to the other side.
     - Built. DRC clean, LVS match, and the extracted phase-margin row met
       at every corner; LVS catches the fault. The model bench takes its
       integrator 1 parameters from the extracted netlists. Closed.
   * - C4
     - The ff_cold sine run of the first landing ran off after one lost
       decision cascaded (match error 56.4% of full scale), a case of R12
       that the typical run did not show.
     - serious
     - The logic of R12 to R14, and a figure that counts every wrong
       decision of a whole-circuit run.
     - Rows wrong_decisions and wrong_decisions_startup (0 at every
       corner), the logic bench, and the residue and match rows at ff_cold.
     - Built. No wrong decision in any sine or start-up run at any corner, and
       at ff_cold a residue peak of 95.3% of VR and a match error of 0.18% of
       full scale.
   * - C5
     - OTA1's gain falls to 45 dB at the swing's edge at ss_hot, against the
       60 dB budget, so the integrator leak sets the stretch SNDR (66.4 dB
       at 45 dB of gain, 70.2 dB at 60 dB in the difference equations).
     - serious
     - Wider low-overdrive devices in the folded branch and a longer input
       pair, and a gain bench in the repository.
     - ``ota_gain`` bench, row ota_gain (at least 60 dB at every corner),
       and one planted fault (the PMOS cascode gates on the load bias).
     - Built. 62.2 dB at ss_hot and 65.3 to 65.7 dB at the other corners,
       62.0 dB at the fast, hot, 1.7 V crossing; the fault falls to 53.9 to
       57.0 dB and is caught.
   * - C6
     - The loop-gain bench repeated one configuration eight times and
       reached inside the OTA by net name, so it could not run on the
       extracted OTA.
     - minor
     - One stage subcircuit instantiated for the eight cases. The
       differential loop uses ports only; the common-mode loop reaches
       foldp, foldn and vctrl, which the layout labels in its top cell.
     - ``ota_loop`` bench in both configurations.
     - Built. The extracted pm_deg is 62.9 to 64.9 deg in both configurations at
       every corner.
   * - C7
     - A whole CI run took 57.5 minutes, and drawn cells simulated finger
       by finger would slow every whole-circuit run further.
     - serious
     - Fewer, longer fingers in the drawn OTA; the CPU time of every bench
       at every corner recorded with the extracted cells.
     - CPU table and CI wall time in ``doc/datasheet.rst``.
     - Built. The extracted OTA held 277 transistors drawn finger by
       finger; with fewer, longer fingers it holds 81. A whole CI run took
       25.6 minutes and 123.5 CPU-minutes, and one extracted sine run 1261 to
       1363 s.
   * - C8
     - The chopped loop with x and a1 comparator offsets of opposite sign
       and an input inside both offsets: t1 pairs s(x(n)) with s(a1(n-1)),
       read in the opposite chop state, so the two readings agree in every
       clock, t1 shifts in every clock, and integrator 2 integrates the
       misread small half of a1. 27.7 VR at 0.00003 FS DC with 24 mV
       offsets, 2.16 VR at 5 mV (model, ideal blocks).
     - serious
     - Overrange guards on both residues (R16 to R18); chopping the a1
       comparator every second clock cured this case alone and was not
       taken.
     - ``tests/test_model.py`` (listed miss), ``make model_review``.
     - Closed by the guards of R16 for the population of dies (R19); the
       all-signs case at 24 mV stays a listed miss (1.116 VR at 0.00003 FS),
       listed as model_residue_all_signs.
   * - C9
     - The model's first leak was 1/(A beta) a clock, the gain error of a
       transfer, which put the sndr row under 62 dB at three corners.
     - serious
     - The leak is (CS + CD)/(CI A), the charge that CS and CD take away
       when they are reset with the summing-node error on them.
     - ``tests/test_model.py``; the model bench.
     - Closed. The model bench at ss_hot gives 58.9 dB with the old leak and
       63.2 dB with the new one.
   * - R16
     - The x comparator reads x while integrator 1 integrates x plus its
       own input offset, and at the x strobe the input pins sit below the
       source in both chop states. At tt with no mismatch a +0.7 mV DC input
       ended a 336-clock run at 265.6% of VR with no t1 shift and no wrong
       decision.
     - serious
     - Two overrange guards per residue at +-0.9 VR shift the residue toward
       zero where dec() returns 0.
     - Row residue_small_dc (sine bench at +0.7 mV DC, tt);
       ``tests/test_model.py`` residue check over 1000 dies with the x
       comparator's unchopped error and both integrators' offsets;
       ``make dc_mismatch``.
     - Closed. residue_small_dc: 100.9% of VR at tt with no wrong
       decision (clean-clone ``.ci/run`` of 280a8fa); 265.6% without the
       guards. ``make dc_mismatch``, all 18 runs at 0 and +0.7 mV DC
       (``doc/datasheet.rst``): residue peaks 78.2 to 102.3% of VR, no wrong decision.
   * - R17
     - With chop toggling every clock, t1 pairs x and a1 readings of
       opposite chop states; x and a1 offsets of opposite sign with both
       inputs inside them fire t1 every clock, and a2 integrates the
       misread half (957 of 2000 random dies over 1.10 VR).
     - serious
     - The guards of R16.
     - ``tests/test_model.py``: the residue check over 1000 fixed-seed
       dies passes with the guards and fails without them.
     - Closed. With the guards 0 of 1000 dies over 1.10 VR (worst 1.076
       VR); without them 543 of 1000.
   * - R18
     - An a2 guard that fires against a large opposite a1 adds to the step
       that a1 already brings, and an input step from 0 to -1 dBFS throws a2
       past 1.10 VR.
     - serious
     - The a2 guard is suppressed when the a1 guard of the opposite sign
       reads the same a1; the a1 guards are registered on p3's fall.
     - Residue check with steps at 32 instants; logic bench (row
       logic_failures) with the suppression exercised in both signs.
     - Closed. The logic bench saw 26 and 32 suppressions of either
       sign with no failure; the die check includes steps at 32 instants.
   * - R19
     - Every sign combination of 3-sigma on all nine offsets cannot stay
       within 1.10 VR, because a dec() misfire on residues within an offset
       of zero is not seen by any guard.
     - serious
     - The bound is judged over 1000 fixed-seed random dies at the measured
       sigmas about the extracted systematic offsets; the all-signs worst
       is printed beside it.
     - ``ishvane/residue_check.py``, ``make model_review``.
     - Built. The all-signs worst of the nine offsets is 1.147 VR (83 of
       512 combinations over 1.10 VR), printed and not gated.
   * - R20
     - A guard threshold of 0.9 VR +- 0.05 VR cannot close with a 10 mV
       offset sigma and a 1% divider.
     - minor
     - Thresholds from 0.85 to 0.95 VR hold in the difference equations
       with steps, so the guard needs an offset sigma of at most 8 mV.
     - Rows guard_offset (30 samples at tt) and guard_threshold (every
       corner).
     - Closed. guard_offset 6.40 mV sigma over 30 samples at tt;
       threshold 0.903, 0.911, 0.902 and 0.899 VR at tt, ss_cold, ss_hot and
       ff_cold (``signoff sim``, schematic).
   * - R21
     - The integrator input offset budget of 0.05% of full scale was
       already missed and had no mismatch limit, though the residue bound
       depends on it.
     - minor
     - Systematic at most 0.05% FS and mismatch sigma at most 2 mV, both in
       the datasheet.
     - Drift of the model bench at every corner; ``make
       integrator_mismatch`` (8 samples at tt).
     - Open. Systematic +0.285 to +0.443 mV over the corners (clean-clone
       ``.ci/run`` of b042abf); mismatch sigma 4.38 mV (integrator 1) and
       3.47 mV (integrator 2) over 8 samples (``make integrator_mismatch``
       on the same tree); listed as integrator_offset_systematic and
       integrator_offset_mismatch.
   * - C10
     - The DAC charge reached integrator 1's summing node about 3 ns after
       the input charge: ph_i reached pos_on through NAND, NAND, NOR3 and six
       inverters, and pos_on_b drove about 120 fF from a 4/2 um inverter. At
       tt botdp floated from 17.0 to 18.7 ns and reached refp near 20 ns.
     - serious
     - Each DAC select is ph_i AND its enable through one NAND2 and two sized
       inverters; mid opens at p1's fall. Each driver sits beside its
       switches in the layout.
     - Row dac_bottom_settle (DAC bottom plate within 10% of its move at
       most 1.88 ns after p2's rise, every corner), its planted weak driver.
     - Closed. dac_bottom_settle 1.28, 1.75, 1.86 and 0.90 ns at tt, ss_cold,
       ss_hot and ff_cold (clean-clone ``.ci/run`` of b042abf,
       extracted); the planted weak driver gives 3.70 ns at tt
       (``signoff sim`` on a patched copy).
   * - C11
     - Integrator 1 settled slower than its budget: effective tau 4.97 ns
       at ss_hot with 2.6% of VR missing at the window's end, a slew rate of
       0.17 to 0.20 V/ns, and a DAC step asymmetry of 0.042 to 0.095%
       against 0.03%.
     - serious
     - The DAC arrives with the input charge (C10); the OTA's tail current
       rose from 15 to 24 times ibias and its loads from 5 to 6 times.
     - Rows ota1_settling (tail tau at most 1.7 ns) and dac1_asymmetry (at
       most 300 ppm) at every corner.
     - Open. Tail tau 2.40, 2.40, 3.14 and 1.99 ns at tt, ss_cold, ss_hot and
       ff_cold; DAC step asymmetry +177, +168, +243 and +141 ppm, met
       (``.ci/run`` of b042abf). ota1_settling is listed in
       ``signoff/pending``.
   * - C12
     - The DAC top plate floated from p2e's fall to p1e's rise while its
       bottom plate returned to vcm, and caps1 coupled it to the opposite
       summing node (16.7 and 5.9 fF): about 12 mV of a1 per unit of t1
       moved between p2's end and p3e.
     - serious
     - The top plate is reset to vcmi from p2e's fall to the next p1, and
       the bottom plate returns at p2's fall. caps1's top-plate buses have
       vss shields and no channel pairs a DAC top track with the opposite
       summing node (0.75 and 1.33 fF left).
     - The model bench's transfer fit and the sine rows (residue, match).
     - Closed. The t1-dependent a1 move from p2e to p3e fell from -14.8 to -2.4
       mV per unit of t1 at tt and from -26.9 to -7.1 mV at ss_hot
       (model bench transient, before CI); match error 0.108 to 0.127%
       FS against 0.179 to 0.645% before (``.ci/run`` of b042abf).
   * - C13
     - caps1's extraction left 210 fF of plate-to-substrate capacitance and
       24 dummies floating, so every deck with caps1 failed its operating
       point and fell back to a transient one, the noise estimate included.
     - serious
     - caps1 has a vss pin, substrate taps and its dummies on vss.
     - The sine post-processor, the block benches and the agreement bench
       fail a run whose log shows the transient fallback.
     - Closed. No run log of the ``.ci/run`` of b042abf shows the transient
       fallback; 15 logs show a gmin stepping that failed before another
       converged.
   * - C14
     - OTA1's noise was 70% its NMOS sinks, which carried 270 uA at low
       overdrive; the estimate missed the -74 dBFS budget.
     - serious
     - Longer sinks (L = 2 um) at higher overdrive, a narrower input pair.
     - Row noise_budget at every corner.
     - Open. -73.93, -75.58, -73.58 and -73.94 dBFS at tt, ss_cold, ss_hot and
       ff_cold (``.ci/run`` of b042abf); listed as noise_budget.
   * - C15
     - Integrator 1 had a systematic input offset of +0.11% FS from the
       layout's asymmetric couplings, and a mismatch sigma near 0.7% FS.
     - serious
     - The couplings of C12 removed; no trim.
     - Row integrator_offset_systematic at every corner; ``make
       integrator_mismatch`` (8 samples at tt) for the sigma.
     - Open. +0.367, +0.285, +0.314 and +0.443 mV at tt, ss_cold, ss_hot and
       ff_cold against 0.3 mV (``.ci/run`` of b042abf, the same in that of
       6c3a113); listed as integrator_offset_systematic, with the sigma as
       integrator_offset_mismatch. Model benches with one cell from its
       schematic put the offset in the drawn switches (+0.025 mV with the
       schematic switches); a symmetric switch layout brought it to +0.16
       to +0.22 mV but broke dac1_asymmetry at ss_hot and was not taken
       (``doc/failures.rst``).
   * - C16
     - OTA1's gain over the top tenth of a 1.1 VR swing was 60.7 dB at
       ss_hot while the gain bench stopped at VR, and the CMFB replica set
       the output common mode 12 to 22 mV low at the ss corners.
     - serious
     - The gain bench covers plus and minus 1.1 VR; wider NMOS cascodes, a
       lower fold node and a finger-matched replica.
     - Row ota_gain over plus and minus 1.1 VR at every corner.
     - Closed. ota_gain over plus and minus 1.1 VR 64.2, 65.1, 60.4 and 64.6 dB
       at tt, ss_cold, ss_hot and ff_cold (``.ci/run`` of b042abf).
   * - C17
     - The loop-gain bench stood plain resistors in for the switches and
       kit MIMs in for caps1 and the comparators, and no bench measured the
       comparators' resolution time or kickback.
     - serious
     - The loop-gain bench hangs the modulator's own switches, caps1, caps2,
       comparators and guards on each OTA, each switch as in its phase; a
       comparator resolution figure and a kickback bench.
     - Rows ota_phase_margin, comparator_resolve (1 mV within 1.5 ns) and
       comparator_kickback (within 1 mV at the next sample), every corner;
       the planted weak comparator tail.
     - Closed. Phase margin 64.4 to 67.0 deg on the real loads, comparator
       resolution 1.00, 1.41, 1.38 and 0.70 ns, kickback at most 0.029
       mV (``.ci/run`` of b042abf); the planted weak tail gives 2.33 ns
       at ss_hot.
   * - C18
     - integrator1_core had no port labels and vdd and vcm unwired, so it was
       never extracted or matched.
     - minor
     - Ports labelled, both nets wired.
     - DRC and LVS in ``signoff/integrator1.toml``; the loop-gain bench on its
       extraction.
     - Closed (``doc/failures.rst``).
   * - C19
     - With integrator 1 as drawn the match and sndr rows fail at ff, 1.7 V,
       110 C, yet the documents called both met.
     - serious
     - The documents limit both to the leaf cells.
     - ``signoff/pending``
     - Open (``doc/failures.rst``).
