Design failures
===============

Each entry gives the symptom, the cause and the fix. Figures are from ngspice runs of the schematic netlists, and each
entry names the run.

Chopped comparator stand-in read the wrong polarity
---------------------------------------------------

Symptom
   In the first plumbing run of the sine bench, with behavioural stand-ins
   for the cells outside the repository, integrator 2 ran away to 190 VR
   as soon as reset was released and the chop bit began to toggle.

Cause
   The stand-in comparator used ``^`` in an ngspice B-source expression to
   invert its output with the chop bit. In ngspice ``^`` is a power, not an
   exclusive or, so every reading taken with chop low was forced high.

Fix
   The stand-in uses ``!=``. With it the stand-ins reproduce the difference
   equations (residue peak 98% of VR, match error 0.036% of full scale), which
   confirmed the integrator wiring, the logic and the bench before the
   transistor cells were connected. The stand-ins were never part of the
   repository.

Bias current fed into the wrong pin direction
---------------------------------------------

Symptom
   In the first 40-clock sine runs on transistors, integrator 1 moved by
   about a third of the expected step, often with the wrong sign. The
   summing nodes of OTA1 sat 80 mV apart in every hold, the CMFB reference
   ``vcmref`` was at -0.03 V and the CMFB control node near 0.05 V.

Cause
   The bias cell takes its current out of the ``ibias`` pin (a PMOS diode),
   but the sine and start-up benches pushed 20 uA into it. The OTAs were
   left with almost no bias, so their gain collapsed.

Fix
   Both benches pull 20 uA out of ``ibias``. While the cause was being
   found, the switched CMFB capacitors were made equal to the sense
   capacitors (100 fF) so that the output common mode settles within the
   16 reset clocks, and ``vcmref`` got a 1 pF MIM bypass so that the
   refresh charge does not move it. Both changes were kept.

Lost shift decision near full scale
-----------------------------------

Symptom
   In the first whole sign-off run the residue peaked at 243% of VR at tt,
   206% at ss_cold, 229% at ss_hot and 307% at ff_cold, and the match error
   was 2.36%, 4.65%, 1.60% and 56.4% of full scale. Every excursion started
   at one clock where t1 stayed 0 although x and the held a1 had the same
   clear polarity (tt clock 207: x = 0.53 V, a1 = 0.46 V). With x near full
   scale a shift takes only VR - x off a1 a clock, so one lost shift left a1
   above VR for about ten clocks and a2 integrated the excess up to 2.4 VR.
   A tt rerun with the time step held short after each strobe was worse
   (289% of VR, 46.6% of full scale), with t1p and t1n both high for 41
   clocks, which no state of the logic gives.

Cause
   d_cosim in ngspice 45 loses an output change when two input changes that
   each change an output reach it within one analog time step: the second
   update cancels the first, and the lost value stays until that output
   changes again. The x and a2 comparators both strobe at s1 and resolve 20
   to 90 ps apart, and the old logic fed ca2 straight into t2 and loaded Y
   on p2's fall, close to the a1 decision. In the event dump recorded with
   design review R12, cx and ca2 changed 22 ps apart and only the t2 change
   was emitted. This run was not repeated here.

Fix
   The logic registers s(a2) and Y on p2's rise, so the a2 reading changes
   no output at s1, updates D1 on p2's fall from the held Y, and clears chop
   only at p4's fall (R14). Every output-changing input now reaches the
   logic at least 1.7 ns from any other. With this logic the tt sine bench
   (``signoff sim signoff/ishvane.toml sine --corner tt``) gives a residue
   peak of 93.6% of VR and a match error of 0.045% of full scale. The sine
   and start-up benches now print wrong_decisions, and that tt run has none
   in 503 judged decisions. The logic bench (``signoff sim
   signoff/ishvane.toml logic``, seed 1) finds no failure in 2000 clocks
   with this logic. The logic of the first landing fails the same bench
   with 34 differing samples at seed 1 and 37 at seed 2 (a scratch copy
   outside the repository). Of those, 12 and 13 come from lost output
   changes and the rest from Y cleared in reset and chop cleared at once.

Logic bench barely saw the d_cosim defect
-----------------------------------------

Symptom
   With a uniform random input every clock, the first landing's logic lost
   only 2 output changes in 2000 clocks of the logic bench.

Cause
   A change is lost only when the x and a2 decisions both change outputs
   within about 25 ps, and cx changed in only half the clocks.

Fix
   The comparator streams come from the difference equations driven by a
   slow sine of 0.9 VR peak, so s(x) holds and cx toggles with chop in 98%
   of clocks. The old logic then loses 9 changes at seed 1 and 12 at
   seed 2. Decision times are written to the PWL sources with 0.1 ps
   resolution, because seven significant digits lose the spread of the
   decisions after about 10 us.

Logic bench passed without the logic
------------------------------------

Symptom
   With build/logic missing, ngspice exited 0 with every output low.

Cause
   d_cosim only prints "failed to load simulation binary" and the run goes
   on.

Fix
   The bench fails on that line.

Comparator SR latch gave a state-dependent offset
-------------------------------------------------

Symptom
   In the first comparator cut, with the NAND SR latch wired straight to the
   StrongARM outputs, the trip point moved 10 to 15 mV towards the stored
   state (comparator bench copies at tt, no mismatch).

Cause
   The NAND inputs load the two latch nodes differently depending on the
   stored state.

Fix
   An inverter pair buffers each latch node ahead of the SR latch, the first
   skewed to a low threshold so that the common-mode dip at the start of
   regeneration does not set both outputs.

Comparator offset set by the chopper switches
---------------------------------------------

Symptom
   With minimum-size chopper switches the offset sigma came out near 35 mV
   (comparator bench copies with mismatch, seeds 1 to 9, tt).

Cause
   At evaluation the tail node falls about 0.65 V and kicks both gates down
   about 0.2 V through the input pair; the mismatch of the series switch
   resistances turns that into a differential error.

Fix
   Larger chopper switches and a small MIM from each gate to the strobe that
   cancels the kick. With 1.5 um switches the sigma was 7.16 mV over the 30
   samples of ``.ci/run`` at tt, under the 8 mV row but over the 5 mV design
   target. Three more attempts were run with ``signoff sim`` on the comparator
   bench at tt, 30 samples each. A larger input pair (6/0.8 um, tail 6 um)
   made it worse, 7.93 mV, because its larger gate capacitance takes a larger
   kick. Larger latch pairs (4/0.5 um) gave 5.97 mV but slowed the 1 mV
   decision from 1.10 to 1.83 ns at tt. Chopper switches of 3 um gave 4.70 mV
   and of 4.5 um 4.45 mV, with the 1 mV decision unchanged (1.08 ns at tt,
   1.50 ns at ss_hot, where the sigma is 4.63 mV). The 4.5 um switches are
   kept.

Comparator bench read a decision from a long time step
------------------------------------------------------

Symptom
   With no mismatch the comparator bench found offsets of -14 mV.

Cause
   ngspice's step control does not see a millivolt difference at the start of
   regeneration, and a long step there settled the latch in the wrong state.

Fix
   The bench has a bench-side node that rings for 2.5 ns after each strobe,
   which keeps the steps short there.

Comparator bench failed on one mismatch sample
----------------------------------------------

Symptom
   In the first 30-sample ``signoff sim`` run at tt, sample 16 printed no
   offset: the fine ramp did not show exactly one flip.

Cause
   The fine pass starts a new transient from the operating point, and its
   first strobe starts from another tail precharge than every later strobe,
   so it is not typical of the latch.

Fix
   The fine pass does not read its first strobe, as the resolution pass
   already did. All 30 samples then measure, and the row is met with
   7.16 mV.

Loop-gain bench ran at 27 C at every corner
-------------------------------------------

Symptom
   In the first whole sign-off run the ota_loop bench gave no figure at
   ss_cold, ss_hot and ff_cold: the deck ran at 27 C.

Cause
   The deck kept a ``.temp 27`` line from its stand-alone use, which the
   sign-off tool does not replace.

Fix
   The line is gone; the bench meets both rows at all four corners
   (``signoff sim`` at each corner).

Output common mode off at ss_cold
---------------------------------

Symptom
   The start-up bench at ss_cold never settled in its 64 clocks
   (``signoff sim signoff/ishvane.toml startup --corner ss_cold``).
   Integrator 1's output common mode held 78 to 94 mV above VCM from
   clock 40 to the end, and integrator 2's 30 to 51 mV, against the 50 mV
   window. The residues stayed within 53% of VR.

Cause
   The mid-rail transmission gates of the CMFB (M23 to M30) are nearly off
   at 1.7 V and -20 C. With body effect the NMOS threshold is about 0.84 V
   against 0.85 V of gate drive and the PMOS threshold about 1.1 V, so the
   refresh capacitors never reach vcm and the common mode drifts 40 to
   150 mV after every output step. The replica that sets vcmref was ruled
   out first: at ss_cold vctrl differs from vcmref by 1.3 mV in the
   operating point.

Fix
   LVT NMOS in M23, M25, M27, M29 and M31 to M34. LVT in the low-side
   switches alone left 41 to 82 mV. The CMFB sinks M15 and M16 were resized
   to remove a 15 mV offset at tt. Start-up now settles in 7 clocks at
   ss_cold (``signoff sim`` on the schematic).

OTA1 gain low at the edge of the swing
--------------------------------------

Symptom
   OTA1's DC gain was 61 dB at mid-swing at tt but 58.6 dB at the swing's
   edge, and 49.9 dB at the edge at ss_hot (a DC sweep with an ideal
   common-mode servo, used while the cell was designed and not in the
   repository; an earlier sweep had read 45 dB).

Cause
   Headroom, not the cascode bias itself. At the 0.55 V and 1.15 V output
   extremes at ss_hot the sinks, cascodes and loads sat only 0.03 to 0.05 V
   above saturation, and the short (L = 0.5 um) input pair dominated the
   conductance of the fold nodes.

Fix
   Wider low-overdrive sinks, cascodes and loads and an input pair of
   L = 0.6 um. The gain bench ``benches/ota_gain.sp`` now holds the least
   gain of both OTAs over plus and minus VR; on the schematic it reads
   62.1 dB at ss_hot and 63.5 to 64.5 dB at the other corners. A trial with
   sinks of L = 2 um cut the phase margin to 57 deg at ff_cold (not
   analysed) and was dropped.

Gain bench clamped the summing nodes at reset
---------------------------------------------

Symptom
   OTA2 read a flat 50 dB at tt in the first cut of the gain bench.

Cause
   With the outputs forced to vcm, the output common-mode step at release
   pulled OTA2's summing nodes to -0.29 V, where the junctions clamped.

Fix
   Each OTA is reset in unity gain at 0.5 V, and vcm is ramped up while the
   sampling plates ramp down. Each OTA is also read at the modulator's own
   read instant (OTA1 at the end of p3, OTA2 at s1), because a read 1.5 ns
   before a step fell in OTA1's CMFB refresh recovery and gave erratic
   segment gains at ss_cold.

Layout generators drew distorted cells in microns
-------------------------------------------------

Symptom
   In the first LVS of caps1 every top plate was a net of its own and the
   dummies were not shorted. The extracted GDS showed every unit 0.725 um
   right of where it was placed.

Cause
   The kit's device procedures draw in Magic's current units, so under
   ``units microns`` they produced distorted cells.

Fix
   ``layout/integrator1.tcl`` calls the generators in Magic's default units
   and draws everything else in microns.

MIM bottom plates reached on metal3
-----------------------------------

Symptom
   48 ``capm.2b_a`` errors in KLayout and 384 ``capm.11`` errors in Magic.

Cause
   Metal3 beside a plate counts as unrelated metal3, which must keep 1.2 um
   (KLayout) or 1.34 um (Magic) from it.

Fix
   Every bottom plate is reached through the generator's metal4 strip, and
   other metal3 keeps at least 1.2 um away.

Guard-ring taps broken by a metal1 contact
------------------------------------------

Symptom
   10 ``li.6`` errors, and 10 device bodies floating in LVS.

Cause
   A ``viali`` painted over the tap's diffusion contact broke the tap there.

Fix
   The contact sits on a local-interconnect tab beside the ring.

Switch devices lost from the layout
-----------------------------------

Symptom
   10 of the 102 devices of the switch array were missing.

Cause
   ``save devices/NAME`` moved the cell's file, and the next ``getcell``
   placed nothing.

Fix
   Generated devices are saved in the working folder.

Bias mirrors left undrawn
-------------------------

Symptom
   The extracted phase-margin row failed with "bias has no layout yet".

Cause
   signoff holds a row on the layout only when every cell that its bench
   uses is drawn, and the loop-gain bench feeds both OTAs from the bias cell.

Fix
   The bias cell is drawn too, with a substrate tap on vss so that its vss
   port has a drawn shape (the cell has only PMOS devices).

Extracted modulator three times slower
--------------------------------------

Symptom
   With the OTA drawn finger by finger (72 fingers in the tail, 24 in the
   input pair, 30 in each PMOS cascode), 32 clocks of the sine bench took
   241 s at tt against 78 s on the schematic, and the loop-gain bench about
   400 s a corner against 35 s.

Cause
   Every finger of a drawn transistor is a device of its own in the extracted
   netlist, so the extracted OTA held 277 transistors against 47.

Fix
   The large devices have fewer, longer fingers (tail 12 of 30 um, input pair
   6 of 24 um each, cascodes and loads 2 to 6), in the schematic and the
   layout alike. The extracted OTA now holds 81 transistors, and the start-up
   bench takes about 215 s at tt and ss_cold against 143 s on the schematic.

Output common mode moved by clock feedthrough in the layout
-----------------------------------------------------------

Symptom
   On the extracted OTA the gain bench stopped at its common-mode check:
   45 mV of output common-mode error at tt, against 10.6 mV on the schematic
   (``signoff sim signoff/ishvane.toml ota_gain --corner tt``).

Cause
   The OTA's metal4 tracks were in alphabetical order, so ph_cmb_b ran beside
   shbn, the bottom plate of a CMFB refresh capacitor, over the whole row.
   Its 5 fF and the smaller couplings of the other CMFB clocks fed charge into
   the refresh capacitors at every switching edge. Deleting the extracted
   couplings between the clocks and shbp and shbn alone, in a copy of the
   run's netlist, brought the error back to 12.5 mV.

Fix
   The OTA's channel is ordered by hand: the clocks run beside vdd, and the
   2 um vss track lies between them and the capacitor plates. The extracted
   error is now 12.5 mV.

Extracted OTA1 slower than its settling budget
----------------------------------------------

Symptom
   The integrate-configuration crossover of the loop-gain bench gives
   tau = 2.00 ns for OTA1 at ss_hot on the extracted OTA, 1.59 ns on the
   schematic with the same sizes, against the 1.7 ns budget.

Cause
   The row layout adds about 14 fF from each fold node to its input and
   21 fF from inp to the tail, and 18 to 22 fF on each output.

Fix
   Not made here. The budget is now the row ota1_settling on the tail
   time constant of the integrator transient, which the loop-gain bench's
   resistor loads had understated; its attempts are in the entry on the
   settling, noise and offset budgets below.

Match error grew on the extracted cells
---------------------------------------

Symptom
   With the drawn cells extracted, the sine bench's match error was 0.198,
   0.332, 0.612 and 0.179% of full scale at tt, ss_cold, ss_hot and ff_cold
   (``.ci/run``), against 0.041 to 0.055% on the schematic. The mean
   decimated error over the sine run was 0.11 to 0.15% of full scale against
   -0.005%, and the residue peak at tt rose from 93.6 to 99.5% of VR.

Cause
   The DAC charge reached the summing node about 3 ns after the input
   charge, the DAC top plate floated while its bottom plate moved, and caps1
   coupled it to the opposite summing node (the entries on the DAC charge
   and on caps1's top plates below).

Fix
   With the DAC driven from p2, its top plate held and caps1 shielded, the
   ``.ci/run`` of b042abf gives 0.117, 0.108, 0.108 and 0.127% of full scale
   and mean errors of 0.043 to 0.065%. That is within twice the schematic's
   figure at ss_cold and ss_hot and up to 0.03% over it at tt and ff_cold.
   What is left over is integrator 1's systematic input offset: the model
   bench of the same run gives +0.367, +0.285, +0.314 and +0.443 mV, which
   is 0.061, 0.048, 0.052 and 0.074% of full scale; the schematic's 0.041
   to 0.055% plus that offset spans 0.09 to 0.13%, where the extracted
   figures lie, and the largest offset (ff_cold) goes with the largest match
   error. The mean errors of the same runs (0.043 to 0.065%) are close to
   the offsets too. This is read from the figures of that run, with no run
   of its own; the match rows wait on the offset, whose three attempts are
   in the entry on integrator 1's budget rows.

Loop-gain bench rewrite fed CI to the wrong summing node
--------------------------------------------------------

Symptom
   The first cut of the shorter loop-gain bench, with one stage subcircuit
   for the eight cases, stopped at its operating-point check with errors of
   30 to 494 mV against the transient.

Cause
   CI was connected to the wrong summing node, so the stage had positive
   feedback.

Fix
   CI connected as in ``spice/integrator.spice``. The bench's check against
   the transient caught it before any figure was printed.

Chopping does not bound the residue for every offset sign
---------------------------------------------------------

Symptom
   In the model with ideal blocks, the residue check at 3 sigma of the
   specification's offset limit (24 mV, 0.04 VR) holds within 1.10 VR when
   the x and a1 comparator offsets have the same sign (1.067 VR at bin 3,
   1.060 VR at +-0.01 FS DC). With the two offsets of opposite sign it does
   not. At 0.00003 FS DC integrator 2 reaches 27.7 VR, at bin 3 1.169 VR
   (``make model_review``, runs of 65,536 clocks).

Cause
   t1 combines s(x(n)) with s(a1(n-1)), and s(a1(n-1)) was read in the
   opposite chop state. When both inputs lie inside their offsets and the
   offsets have opposite signs, the two readings agree in every clock, so
   t1 shifts in every clock. a1 then swings between about 0 and one VR in
   step with chop, the a1 comparator misreads the small half each time,
   and integrator 2 integrates it.

Fix
   The overrange guards of the next entry. With them the same case gives
   1.067 VR at bin 3, 1.10 VR at +-0.01 FS and 1.116 VR at 0.00003 FS, so the
   test with every sign of 24 mV stays in ``tests/test_model.py`` as a listed
   miss. The residue bound is judged over 1000 fixed-seed random dies, which
   hold (next entry).

Residue left the span at small DC inputs
----------------------------------------

Symptom
   On transistors at tt with no mismatch (extracted integrator 1, the
   revision before the guards), a DC input of +0.7 mV (0.0012 FS) ended a
   336-clock sine-bench run at 265.6% of VR: a1 climbed above VR with not
   one t1 shift and no wrong decision, and a2, whose single step a clock
   only cancelled a1, followed it. At +0.45 mV a1 climbed from 0.786 VR
   toward about 1.76 VR. The band-edge sine of the locked rows never
   showed it. A random-die run of the difference equations put 957 of 2000
   dies over 1.10 VR at some DC input between 10^-6 and 0.03 FS.

Cause
   The x comparator reads x, but integrator 1 integrates x plus its own
   input offset (+0.65 to +0.72 mV at tt), and the input pins sit below the
   source at the x strobe in both chop states. For an input between the
   comparator's error and the integrator's offset, of opposite sign, s(x)
   is read right on every clock while a1 moves the other way, so dec()
   stays 0 and a1 runs until the leak stops it, far beyond VR. Chopping
   removes neither error, because both are on the signal path.

Fix
   Two guard comparators per residue at +-0.9 VR. Where dec() gives 0 and a
   residue is read beyond a guard, the stage shifts toward zero; an a2 guard
   yields to the a1 guard of the opposite sign. The sine bench at +0.7 mV
   now gives a residue peak of 100.5% of VR at tt with no wrong decision
   (``signoff sim signoff/ishvane.toml sine --corner tt``, row
   residue_small_dc), and 1000 fixed-seed dies of the difference equations
   with the measured offsets stay within 1.10 VR (worst 1.076 VR) where 543
   of the same dies fail without the guards (``tests/test_model.py``).

Integrator 1 leak limits the low-tone SNDR
------------------------------------------

Symptom
   With ideal blocks and only a finite gain in both OTAs, the model's SNDR at
   -1 dBFS at bin 17 roughly equals the gain in dB: 59.6 dB at 60 dB and
   61.3 dB at 62.2 dB, the least gain over the swing of the extracted OTA1
   at ss_hot. At bin 255 the same gains give 69.3 and 70.5 dB
   (``make model_review``).

Cause
   The leak acts on the residue, which is a sawtooth of the input, so the
   leak error of integrator 1 enters the output unshaped and its harmonics
   fall in band for a low tone. Integrator 2's leak costs under 1 dB.

Fix
   OTA1 needs at least about 66 dB for the 62 dB row with margin and about
   72 dB for the 66 dB stretch row. The least gain over the swing is a
   pessimistic leak, because the residue spends most clocks well inside
   the swing.

Comparator-to-DAC-select paths over their 0.6 ns bound
------------------------------------------------------

Symptom
   In the first flow run the four paths from cx, ca1 and ca2 to the DAC
   selects took 0.82 to 1.02 ns at the flow's slow corner (ss, 1.60 V,
   100 C, 5% derate) against their 0.6 ns bound, a setup slack of
   -0.42 ns. A kit mux for each select, sized up to mux2_4 by the repair,
   took 0.85 to 1.00 ns.

Cause
   Synthesis built an XOR with the chop bit followed by an AND or NOR, and a
   kit mux's select input is slow. The comparator's SR latch was modelled as
   an inv_1, while its NAND devices were 0.84 um, weaker than nand2_1.

Fix
   Each select is a NAND-NAND mux in kept modules, with the comparator output
   as the select and the chop bit and held sign folded into registered data
   terms, which gave +0.05 ns with the inv_1 driver and -0.02 ns with
   nand2_1. The SR latch NANDs were then sized to 1.68 um, like nand2_2, and
   the constraints drive the comparator inputs from nand2_2. The flow bench
   gives +0.097 ns (``signoff sim signoff/ishvane.toml flow``), and the
   comparator's offset sigma stays 4.45 mV over 30 samples at tt.

Model leak taken from the feedback factor
-----------------------------------------

Symptom
   The first model bench gave 61.1, 61.8, 58.9 and 62.0 dB at tt, ss_cold,
   ss_hot and ff_cold (bin 17), under the 62 dB row at three corners. It
   applied a leak of 1/(A beta) with beta measured at 0.23, 2.2e-3 a clock
   at tt, while the integrator transient of the same bench showed 7.5e-4.

Cause
   1/(A beta) is the gain error of each transfer. The leak is the charge
   that CS and CD carry away when they are reset with the summing-node error
   a/A still on them, (CS + CD)/(CI A), which is 2/A here. The transient's
   smaller figure also reflects the higher gain in the middle of the swing.

Fix
   The model's leak is (CS + CD)/(CI A), with A the least gain over the swing
   from the OTA gain bench and the capacitors from the corner's netlist. The
   measured gain error is carried by the input gain and the DAC levels, and
   the constant part of each clock's residue change by a drift term.

Integrator noise estimate over its budget (open)
------------------------------------------------

Symptom
   The model bench's noise estimate is -72.3 to -72.7 dBFS in band at tt,
   ss_hot and ff_cold (-74.3 dBFS at ss_cold), against the -74 dBFS budget.

Cause
   OTA1's output noise estimate from ``.noise`` is 519 uV rms at tt, twice
   the 244 uV of kT/C on CS.

Fix
   None yet. More input-pair gm or quieter folding current sources would
   lower it. The figure is an estimate, because ngspice has no periodic noise
   analysis.

Integrate-phase settling slower than the budget (open)
------------------------------------------------------

Symptom
   The model bench's integrator transient fits an effective tau of 3.4 ns at
   tt and 5.0 ns at ss_hot for integrator 1 (2.5 ns for the exponential tail
   alone at tt), against the 2.3 ns that the OTA and two switches may take.

Cause
   The DAC charge reaches the summing node later than the input charge, so
   one time constant does not describe the phase. This adds to the
   extracted OTA's own 2.00 ns at ss_hot.

Fix
   None yet; listed with ota1_settling in ``signoff/pending``.

Residue kick at the start of each sampling phase (open)
-------------------------------------------------------

Symptom
   In the model bench's integrator transient, integrator 1's residue moves
   by 1.56% of VR (1.39% at ss_hot) times the previous clock's shift when
   its sampling phase begins, over the 1% budget for a DAC error common to
   both steps. The fit's residuals are about 1e-4 VR.

Cause
   Not confirmed. The DAC capacitor's top plate is likely left floating from
   p2e until p1e resets it, and couples into the summing node.

Fix
   None yet. Holding the DAC bottom plate until the top plate is reset is
   the first candidate.

Model gain above the transistors' at DC
---------------------------------------

Symptom
   In the clean-clone ``.ci/run`` of the first agreement bench the agreement
   was 0.562% of full scale at tt and 0.672% at ff_cold, over the 0.5% row,
   and 0.395% and 0.267% at ss_cold and ss_hot. The error was proportional
   to the input (at tt +0.52% at -0.8 FS, -0.006% at +0.01 FS, -0.56% at
   +0.8 FS).

Cause
   The model's mean output is its input gain over its DAC step, 1.0161 over
   1.0058 VR at tt (1.0103), while the transistors gave 1.0030. A
   least-squares fit of integrator 1's residue in the five tt agreement runs
   themselves (clocks 10 to 116, input held) gives an input gain of 0.9947
   and DAC steps of 0.9910 and 0.9914 VR (these without the settling
   correction that the block bench adds). The same plain fit of the block
   bench's transient gives 1.0012 and 0.9911 and 0.9915: the DAC steps
   agree, the input gain does not. The block bench changes its input every
   clock at 40 ns, while integrator 1 holds, and that step couples into the
   held residue: a held-input transient of 48 clocks
   (+-0.8 and +-0.4 FS, ten clocks each, with the loop's own shifts, run
   once at tt) shows a residual of 0.0056 VR in the one clock after each
   1.6 VR input step and gives 0.9951 for the input gain. The fit had no
   term for the coupling, so the input steps, which in the fourteen clocks
   are correlated with the inputs, carried it into the input gain. The
   coupling path is not confirmed; the off switches between the input, the
   floating sampling capacitor and the summing node are the likely one.

Fix
   Attempt 2 of the agreement row. The block bench's fit has a sixth term, the step
   from this clock's input to the next one's, and gives the feedthrough:
   -0.0038 at tt, -0.0032 at ss_cold, -0.0028 at ss_hot and -0.0042 at
   ff_cold for integrator 1, with the input gain at 1.0099 at tt and the
   largest residual down from 0.0019 to 0.0006 VR. The model applies the
   feedthrough to each stage's input change before the stage integrates
   (``Integrator.feedthrough``), and a DC input leaves it out. Recomputed
   from the first ``.ci/run``'s transistor runs and integrator transients
   with the new fit, the agreement is 0.114, 0.040, 0.060 and 0.193% FS at
   tt, ss_cold, ss_hot and ff_cold. The clean-clone ``.ci/run`` of f80e977
   gives the same four figures, and the model's sndr there is 65.9, 65.5,
   63.3 and 66.7 dB (65.6, 65.3, 63.2 and 65.3 dB before).

CI over its CPU budget (open)
-----------------------------

Symptom
   The clean-clone ``.ci/run`` that first carried the agreement bench took
   354 CPU-minutes, that of a712325, whose sign-off failed only on the
   flow bench's crash below, 326 CPU-minutes, and that of f80e977, with the
   same benches, 414 CPU-minutes (``/usr/bin/time``), against the 200
   CPU-minutes that let CI finish within 120 minutes on two cores. The
   first whole passing run with the guards and the merged extraction, the
   clean-clone ``.ci/run`` of 458916a, took 80 minutes of wall time and
   523 CPU-minutes (``/usr/bin/time``); its benches printed 518.6, of which
   the agreement bench took 255 and the sine bench 178. Its sine run at
   +0.7 mV DC took 1,660 CPU-seconds there and 1,332 alone on the idle
   machine afterwards: the eight-wide CI costs about a fifth more CPU time
   a run, and the whole CI alone would still need about 415 CPU-minutes.

Cause
   The transistor runs. The benches of the a712325 run printed 19,546 CPU
   seconds, of which the agreement bench took 10,817 (2,338 to 3,249 a
   corner) and the sine bench 4,918. The rows need 4 x 336 sine clocks,
   20 x 117 agreement clocks and 4 x 64 start-up clocks, 3,940 clocks of the
   whole modulator at 3.3 to 5.2 CPU-seconds a clock. The circuit has about
   520 transistors; the extraction gives each finger its own device (OTA: 38
   in the schematic, 81 extracted), and loading the devices took 69% of the
   analysis time of a 40-clock DC run at tt (``rusage all``).

Fix
   Four attempts, none enough alone. (1) KLU in the long decks (earlier
   revision): 83 s instead of 110 s for a 30-clock run. (2) ngspice's
   ``bypass=1`` took 12% less CPU time in a 40-clock DC run at tt, but the
   residues differed by 0.28 V from the first clock after reset, and
   ``method=gear`` took 22% more; neither is used. (3) One agreement corner
   at a time: sixteen copies of a 14-clock run on eight cores took 86.4
   CPU-seconds each against 67.1 for eight copies, and signoff had started
   the four agreement corners, 24 processes, together. With the corners in
   turn the CI took 326 CPU-minutes in one run and 414 in the next, so this
   machine's run-to-run spread hides what the change saved. The agreement
   runs alone need 180 to 214 CPU-minutes; the aim cannot be met with the extracted
   netlists and the run lengths that the rows ask for. Listed as ci_time in
   ``signoff/pending``.

   (4) The project's own extraction of the drawn cells. ``make extracted``
   runs Magic's flat extraction of each cell (``layout/extract.tcl``,
   capacitance only, as before) and ``ishvane/extraction.py`` merges the
   fingers that share model, gate, bulk, both diffusion nets, length and
   finger width into one device of the summed width with nf set to their
   count, keeping each net's junction area and perimeter. The OTA goes from
   81 devices to 38 and the switches from 122 to 102; the merged netlists
   hold 98 to 99% of the wiring capacitance of signoff's own extraction,
   match the schematic in signoff's pex and lvs checks, and are what every
   run simulates (``extracted`` in both configurations). One 40-clock tt
   run of the sine bench (16 reset and 24 input clocks, ``signoff sim ...
   sine --corner tt --at clocks=40``, both runs together on a loaded
   machine) took 143.3 CPU-seconds with signoff's extraction and 104.4 with
   the merged one, 3.58 and 2.61 CPU-seconds a clock. The whole tt sine run
   on the merged cells, before the guards were added, gave a residue peak of
   98.8% (99.5% in the clean-clone CI of f80e977), a match error of 0.206%
   FS (0.198), 1.739 mW (1.74), a DAC-select lead of 2.45 ns (2.45) and no
   wrong decision, in 1,095 CPU-seconds (1,618).

   (5) The runs that cost more than the rows ask for. The start-up deck's
   node shunts (entry on the start-up time-out below) took the four
   start-up runs from 505 to 1,724 CPU-seconds a corner, and more than 30
   minutes at ss_cold, to 320 to 371. The model and agreement benches share
   their block benches at each corner (``blocks.characterize_shared``), which
   saves one integrator transient a corner. The clean-clone ``.ci/run`` of
   6c3a113 then passed in 104 minutes (34,834 s user), with about 80 minutes
   of model benches of other work beside it; its agreement runs that
   overlapped the sine runs, five in one signoff slot beside four sine runs,
   took about 1,040 CPU-seconds each against about 630 for those that did
   not. The agreement bench now runs its five DC runs one after another, so
   each bench is one process, and the clean-clone ``.ci/run`` of 5cbb517,
   with nothing else running, passed in 98 minutes and 527 CPU-minutes
   (``/usr/bin/time``); its benches printed 522.3 CPU-minutes (agreement
   14,483 s, sine 9,810 s, start-up 1,356 s). The agreement bench's corners
   ended last, 3,530 to 3,740 seconds after they started. The aim of 200
   CPU-minutes is still missed.

Flow bench crashed after printing its figures
---------------------------------------------

Symptom
   The clean-clone ``.ci/run`` of a712325 failed: the flow bench printed
   every figure and then exited 1, so the flow rows had no value.

Cause
   The CPU figure added to every bench called ``cpu.used_seconds()``, and
   the flow bench already had a local variable ``cpu`` for the flow's own
   time, which hid the module. The bench had not been run after the change.
   The same run showed the reset test's CPU figure holding the logic
   bench's time too, because the shell runs the last command of the logic
   bench's line in its own process.

Fix
   The local variable is ``flow_cpu``, and the reset test prints the time
   that it used itself. ``signoff sim`` on the flow and logic benches then
   gave their rows and CPU figures.

Model SNDR moving between runs (open)
-------------------------------------

Symptom
   The model bench's SNDR at ss_hot was 63.3 dB in the clean-clone
   ``.ci/run`` of 280a8fa and 62.5 dB in that of 458916a, 0.5 dB above the
   62 dB row. At ss_cold it gave 65.9 dB on bcc7a6e (``signoff sim``) and
   65.6 dB in the CI of 458916a, with integrator 1's DAC step asymmetry at
   -803.5 and -805.7 ppm and integrator 2's tau at 4.058 and 4.055 ns.

Cause
   Not found. The circuit and decks are the same in these runs; the model
   bench changed only in how it treats the warm-up clocks, which gave the
   same time constants and drifts on 280a8fa's raw files at ss_hot. The
   model's SNDR at tt spreads by about 0.4 dB over twelve noise seeds
   (datasheet, Model and agreement), so small changes of the fitted blocks can
   move it by that much.

Fix
   None yet. ss_hot is where integrator 1 settles slowest (effective tau
   5.10 ns in the CI of 458916a), over its budget (ota1_settling in
   ``signoff/pending``).

Integrator input offsets over their budget (open)
-------------------------------------------------

Symptom
   ``make integrator_mismatch`` (the model bench's integrator transient,
   8 fixed-seed mismatch samples at tt, extracted integrator 1) gives an
   input offset sigma of 4.42 mV for integrator 1 and 4.12 mV for
   integrator 2, against the 2 mV budget that the residue bound was planned
   with. The systematic offset of integrator 1 is +0.72 mV (0.12% FS) in
   the model bench at tt, against 0.05% FS. In the first run one sample's
   integrator 2 read -72.9 mV, because a2 had left its swing (2.8 VR) over
   the bench's open-loop sequence and the linear fit went on regardless.

Cause
   The OTA's own offset enters twice, through CS and CD, and the layout's
   couplings add the systematic part. The block bench applies no shift in
   response to its residues, so a large offset of integrator 1 piles up in
   a2.

Fix
   The block bench refuses a fit whose residue passes 1.1 VR or misfits by
   more than 1% of VR, and the mismatch bench then reruns the sequence with
   integrator 1's offset cancelled at the input (the sample read +2.34 mV
   there). The model's residue check draws its dies at the measured sigmas
   and holds (worst 1.076 VR of 1000 dies). The offsets themselves are not
   reduced yet; both are listed in ``signoff/pending``.

Loop-gain bench lost its probes on the merged extraction
--------------------------------------------------------

Symptom
   The first tt run of ``ota_loop`` on the merged extraction failed its
   operating point with a singular matrix at ``xo.foldp`` and
   ``xo.foldn``, and every measure after it failed.

Cause
   The merge renamed every inner net with an ``n_`` prefix, so the labelled
   nets foldp, foldn and vctrl that the bench drives and probes no longer
   existed in the OTA, and the bench's probes became new floating nodes.

Fix
   Only Magic's generated names, which hold characters that ngspice does not
   take, are renamed, and a clash between a renamed net and another net
   fails the merge. The same run then gave 65.3 deg and 82.7 deg at tt
   (64.5 and 82.5 deg with signoff's own extraction in the clean-clone CI
   of f80e977) in 78 CPU-seconds.

Settling fit voided by a warm-up clock at ss_cold
-------------------------------------------------

Symptom
   The clean-clone ``.ci/run`` of 280a8fa failed: at ss_cold the model and
   agreement benches stopped with "settling fit: 18 points in the tail, 20
   needed", so the sndr and agreement rows had no value at that corner.

Cause
   The first clock of the integrator transient is a warm-up clock, in which
   the output common modes settle from the operating point. With the guards'
   input pairs now loading a1 and a2, integrator 2's output in that clock
   was still moving 1 ns before the window's end (52.7 mV from its last value
   at most), so the tail that the fit looks for was too short. Warm-up clocks
   feed no fit, but their level was still taken from the tail.

Fix
   Each warm-up clock keeps the level at its window's end. The raw files of
   the failed run then give the same time constants and drifts as before at
   tt, ss_hot and ff_cold, and ss_cold fits (tau 3.92 and 4.06 ns).


Operating point lost on caps1's floating substrate and dummies
--------------------------------------------------------------

Symptom
   Every deck with the extracted caps1 failed its operating point (``singular
   matrix: check node xmod.xint1.xcaps.n_m4_3401_9700_``, then gmin and source
   stepping failed), and ngspice fell back to a transient operating point.
   The sine, agreement and noise decks then started from a state that moved
   with the solver's tolerances, and the noise estimate came from that
   state too.

Cause
   caps1 had no substrate tap, so its 210 fF of plate-to-substrate
   capacitance (16.2 fF from cin_top and 9.4 fF from cip_top) ended on a
   floating node, and each of its 24 dummies shorted its own plates and
   floated on its own.

Fix
   caps1 has a vss pin. A metal5 ring over the dummies ties both plates of
   every dummy to vss, six substrate taps beside the array tie the substrate
   to it, and the schematic carries the 24 dummies. The op-only copy of the
   tt sine deck and every deck of the model bench at tt converge without the
   transient fallback, and the sine post-processor, the block benches and the
   agreement bench now refuse a run whose log shows it.

DAC top plates coupled to the opposite summing node in caps1
------------------------------------------------------------

Symptom
   The extraction of caps1 coupled cdn_top to cip_top by 16.7 fF and cdp_top
   to cin_top by 5.9 fF, against 1.3 fF and 1.4 fF to their own sides. With
   the DAC top plate floating between p2e and p1e, about 12 mV of a1 per unit
   of t1 moved between p2's end and p3e and came back in p1.

Cause
   The metal5 buses above the array ran in the order csp, csn, cdp, cdn, cip,
   cin at 1.8 um spacing, so cdn's bus lay beside cip's over the array's whole
   width. In two columns of the matrix a DAC top track ran beside the
   opposite summing node's top track in the metal4 channel.

Fix
   Every top-plate bus has a vss shield on each side, and the summing nodes'
   buses lie nearest the array, so every other riser crosses both of them.
   Rows 2 and 3 of the matrix trade places (still one unit of each net in
   every row, point symmetric about the centre), so no channel pairs a DAC top
   track with the opposite summing node. The extraction gives 0.75 fF from
   cdn_top to cip_top and 1.33 fF from cdp_top to cin_top; the couplings to
   the own side (10.0 and 11.7 fF) are shorted in p2 and see two driven
   plates in the other phases.

DAC charge three nanoseconds behind the input charge
----------------------------------------------------

Symptom
   In the integrator transient at tt (clock 7, t1 = +1, x = +0.25 VR) p2
   crossed 50% at 15.86 ns, i_on at 16.12 ns, mid_on fell at 17.04 ns and
   pos_on rose at 18.72 ns. botdp floated from 17.0 to 18.7 ns and reached
   refp near 20 ns, and a1 first rose by 89 mV before it fell toward
   -441 mV. The effective tau of integrator 1 was 3.48 ns at tt and 5.10 ns
   at ss_hot against a tail of 2.5 and 3.3 ns.

Cause
   The select path ran NAND, NAND, a NOR3 with three series PMOS, three
   inverters, another NOR3 and three more inverters, and pos_on_b drove
   about 120 fF from a 4/2 um inverter. With the drivers placed apart from
   their switches and the tracks in alphabetical order across the 1.1 mm
   row, pos_on carried 152 fF, i_on 143 fF and s_on 178 fF.

Fix
   Each DAC select is ph_i AND its enable through one NAND2 and two sized
   inverters (6/3 and 8/4 um). The enable is decoded in the gap before p2,
   mid opens at p1's fall, and each driver sits beside its switches (pos_on
   53 fF, i_on 29 fF, s_on 57 fF). The DAC bottom plates now reach 90% of
   their move 1.28 ns after p2's rise at tt and 1.86 ns at ss_hot, and the
   effective tau at tt fell to 2.10 ns.

Top-plate reset racing its switch
---------------------------------

Symptom
   The first version of the DAC top-plate reset left 4 ps between the reset
   opening and ie_on closing at ff_cold, and the +1 and -1 DAC steps of
   integrator 1 differed by -1,505 ppm at ss_hot.

Cause
   The reset opened at p2e's rise and raced ie_on and the bottom plate, and
   its gate coupled to pos_on_b.

Fix
   The reset opens at p1e's fall, and a latch set by ph_i and cleared by
   ph_s holds it off from p2 until the next p1. The least gap between the
   reset and ie_on is 0.27 ns at ff_cold, and the asymmetry is within
   +243 ppm at every corner.

Model bench failed at ff_cold with the new switches
---------------------------------------------------

Symptom
   With the new switches and the old caps1, the model bench stopped at
   ff_cold with "input gain of 0.4808 VR is not a working integrator's":
   a1 started at -374 mV, jumped about -100 mV at p4's rise in the first
   clock only, and stayed near -200 mV, so a2 ran off.

Cause
   Not isolated. The run started from the transient operating point that
   caps1's floating nodes forced, and the new latch in the switches has no
   defined state while every phase is low at t = 0.

Fix
   With caps1's substrate and dummies tied to vss the same deck converges as
   an operating point and the model bench passes at ff_cold (65.87 dB). The
   latch still has no reset of its own; the first p1 of every run clears it.

OTA output common mode and gain at the 1.1 VR edge
--------------------------------------------------

Symptom
   Over plus and minus 1.1 VR the gain of the first rebalanced OTA fell to
   56 dB at ss_hot, and its output common mode sat up to 20 mV off at the
   ss corners.

Cause
   Too little drain-source voltage across the NMOS cascode M17 at the low
   output edge, short input devices and sinks, and a replica mirror whose
   3 um unit did not match the 18 to 28 um fingers of the sinks (about
   20 uA of width-dependent error at ss_hot), plus charge injection into
   the lighter vctrl node.

Fix
   Longer sinks and input pair, a lower fold node through M7, a wider M17,
   and a replica with the sinks' own 3 um fingers. The gain over plus and
   minus 1.1 VR is 60.44 dB at ss_hot and at least 64.2 dB elsewhere; the
   wider M17 cost phase margin in the lightest hold (55.4 deg at ff_cold on
   the resistor-loaded bench), which the 11 um output loads restore.

Effective settling tau of the block bench degenerates where slewing fits alone
------------------------------------------------------------------------------

Symptom
   On the merged design the model bench gives an effective tau1 of
   0.2057 ns at both ss_cold and ff_cold, while the tail of the same
   transient settles with 2.40 and 1.99 ns, and the fit misses the
   shortfall at the window's end by 3,595 and 2,444 ppm of VR.

Cause
   The settling law is slewing followed by an exponential. Where the
   fastest output rate (219 and 327 V/us) brings every phase close to its
   level, the cost of the fit is nearly flat in tau and its minimum lands
   on a value with no physical meaning.

Fix
   None yet. The settling budget row (ota1_settling) reads the tail tau,
   not the effective one. The model's settling at those two corners is
   optimistic by up to the fit's misfit.

Integrator 1 settling, noise and offset budgets (open)
-------------------------------------------------------

Symptom
   The tail tau of integrator 1 is over 1.7 ns at every corner, the
   in-band noise estimate over -74 dBFS at three corners, and the
   systematic input offset over 0.3 mV at three corners.

Cause
   Settling is slew-limited near 200 V/us with a feedback factor of about
   0.24 and 1.2 pF of load, within the OTA's power and the phase margin of
   its lightest hold. The sinks still make about 57% of the OTA's noise, and
   their overdrive has no room left at the low edge of the swing at ss_hot.
   The offset comes from the layout's remaining asymmetric couplings.

Fix
   Three attempts, all on the extracted cells with the model bench:
   the first layout (tail tau 3.28 ns at ss_hot, noise -72.3 dBFS,
   offset +0.64 mV), the OTA's rebalanced currents with the old switches
   (effective tau 4.61 ns, noise -73.73 dBFS, offset +0.64 mV at ss_hot),
   and the DAC driven from p2 with the top plate held and caps1 shielded
   (tail tau 3.14 ns, noise -73.58 dBFS, offset +0.314 mV at ss_hot). The
   rows stay in ``signoff/pending`` with their best figures; the sndr row
   holds.

Integrator 1's systematic offset comes from the drawn switches
--------------------------------------------------------------

Symptom
   Integrator 1's input offset on the extracted cells stayed at +0.285 to
   +0.443 mV after three attempts (entry above), against +0.0004 mV with
   every cell from its schematic.

Cause
   The switch layout. Four model benches at tt on a copy of 6c3a113, each
   with one drawn cell taken from its schematic and the rest extracted
   (``signoff sim`` on a copy of ``signoff/ishvane.toml`` without that
   cell's ``[[cell]]`` entry), gave these input offsets:

   .. list-table::
      :header-rows: 1

      * - Cells from their schematics
        - Input offset (mV)
        - Tail tau (ns)
        - In-band noise (dBFS)
      * - none
        - +0.367
        - 2.40
        - -73.93
      * - caps1
        - +0.349
        - 2.02
        - -73.58
      * - OTA
        - +0.320
        - 2.16
        - -73.53
      * - switches
        - +0.025
        - 2.21
        - -74.06
      * - all
        - +0.0004
        - 1.62
        - -73.24

   The extracted switches couple the p and n plates unequally. Their
   channel of metal4 tracks is in alphabetical order, so the track of topsp
   lies beside those of vcm and vcmi (6.40 and 4.45 fF, against 0.70 and
   0.92 fF for topsn), topdp couples 4.22 fF to vcm against 0.23 fF for
   topdn, and the totals of topsp and topsn differ by 5.3 fF.

Fix
   A fourth attempt, not merged. The switch channel's tracks were put in an
   order that mirrors each p top plate and summing track about a static
   track, with the bottom plates at the foot of the channel, and each
   top-plate switch driver was split about its two switches so that both
   twins sit beside a driver output. Magic's extraction then gives equal
   couplings within 0.02 fF for every moving net (topsp and topsn to vcm
   0.05 and 0.05 fF), DRC, LVS and extraction stay clean, and the model
   bench gives input offsets of +0.181, +0.162 and +0.222 mV at tt, ss_hot
   and ff_cold (ss_cold not run). The DAC step asymmetry rose with it, to
   285, 353 and 253 ppm, past the dac1_asymmetry row's 300 ppm at ss_hot,
   which the layout in use meets with 242 ppm; the track order alone gave
   +0.210 mV and 319 ppm at ss_hot. The schematic switches give 251 ppm at
   tt, so the layout in use seems to cancel part of an asymmetry of the
   circuit's own, and the offset row stays open until the DAC's own
   asymmetry is found. Both cuts ran outside CI (``signoff sim
   signoff/ishvane.toml model --corner C`` on the changed layout).

Start-up bench over its time-out at ss_cold
-------------------------------------------

Symptom
   The clean-clone ``.ci/run`` of b042abf failed: the start-up run at
   ss_cold did not finish within the bench's 30-minute time-out, so the
   startup and wrong_decisions_startup rows had no value there. The other
   corners printed 505 (tt), 1,427 (ss_hot) and 1,724 (ff_cold)
   CPU-seconds, against 329 to 347 in the run of 458916a. A lone run at
   ss_cold (``signoff sim signoff/ishvane.toml startup --corner ss_cold`` on
   b042abf) took 1,622 CPU-seconds and met both rows (7 clocks, no wrong
   decision), and the time-out was raised to 60 minutes in d2e8346; the CI
   of 717ecef, with that time-out, did not finish within its 120 minutes.
   Three lone start-up runs at tt on copies of a8277ae took 319
   CPU-seconds with the cells of this revision, 168 with the switches of
   72220e2 put back, and 611 with the OTA of 72220e2 put back.

Cause
   Newton's failures on the supply ramp. The run begins from every node at
   0 V (``uic``), and while the supply is low the switches barely conduct,
   so nets between them have no DC path but the devices' gmin. Run beside
   five other simulations, the ss_cold deck of b042abf took 202 seconds of
   wall time to reach 3.5 of its 64 clocks, the ff_cold deck 204 seconds to
   reach 4.6. With a DC path on every node (below) the ramp runs as fast as
   the rest, so the slow steps came from such nets; which nets they are was
   not measured. The switches of this revision, which doubled the tt run,
   are the likely source.

Fix
   The start-up deck sets ``rshunt=1e12``: 1 Tohm from every node to ground,
   1.8 pA at 1.8 V, which moves a 10 fF node by about 11 uV in a clock. The
   first six clocks of the ss_cold deck then took 16.6 CPU-seconds and 4,316
   Newton iterations. The four whole decks of b042abf with the shunt, run at
   once beside three other simulations, took 410 (tt), 432 (ss_cold), 392
   (ss_hot) and 453 (ff_cold) CPU-seconds and gave the same figures as
   before: 3, 7, 4 and 3 clocks to settle, no wrong decision. A 40-clock tt
   sine run took 129,002 Newton iterations without the shunt and 129,701
   with it, so the other decks keep ngspice's defaults. The bench's
   time-out is back at 30 minutes. In the clean-clone ``.ci/run`` of
   6c3a113 the four start-up runs printed 411 to 452 CPU-seconds, 1,738 in
   all, and met both rows at every corner (3, 7, 4 and 3 clocks at tt,
   ss_cold, ss_hot and ff_cold). Those runs also show that the start-up
   run at ss_hot judges no decision (its residues stay within the 50 mV
   that a decision needs to be judged, with a zero input), so its
   wrong_decisions_startup figure of 0 there says nothing; this is listed
   in ``signoff/pending``.

Drawn-cells configuration left behind by the caps1 and loop-bench changes
-------------------------------------------------------------------------

Symptom
   ``signoff run signoff/integrator1.toml`` on a clean clone of d2e8346
   failed twice: its planted fault (a CI unit of caps1 typed as the other
   side) no longer applied, and its ota_phase_margin row was "met on the
   schematic" only.

Cause
   The fault patch edited the matrix row that caps1 now holds in another
   place, and the loop-gain bench now hangs the comparators, guards, their
   reference and caps2 on the OTAs, none of which is drawn. The clean-clone
   CI of b042abf stopped before this configuration, so neither showed there.

Fix
   The patch edits the same unit in its new row. The row waits in
   ``signoff/pending`` for those cells to be drawn; the main configuration
   holds the same figure at every corner.

Drawn integrator 1 never extracted or matched
---------------------------------------------

Symptom
   ``integrator1_core``, the drawn first integrator (caps1, the switches
   and the OTA with the wiring between them), had been drawn for the layout
   plot and the area only. Named in ``signoff/integrator1.toml`` with
   integrator1 as its schematic (``signoff run signoff/integrator1.toml
   --only drc,lvs,pex`` on 48cfefe), it passed DRC, but LVS and extraction
   stopped at its first port: no port of integrator1 had a label on a shape
   of the top cell. vdd and vcm also ran unconnected between the OTA and the
   switches. Every extracted figure, the phase margins included, joined the
   extractions of ota, switches and caps1 through the ideal wires of
   ``spice/integrator.spice``.

Cause
   The configuration of drawn cells listed the leaf cells only, so no check
   read the top cell, and the script wired only the nets that caps1 shares
   with the other two cells.

Fix
   Each port is labelled on a metal4 extension of its track at the
   right-hand edge of the switch row or of the OTA. vcm joins the switches
   and the OTA through the metal3 column and bands that the summing nodes
   use, and vdd through four 2 um metal5 straps placed clear of the vias on
   both supply tracks. The instances carry the schematic's names and the
   summing nodes are labelled, so the extraction keeps sump, sumn and
   xota/foldp. The cell passes DRC and LVS (229 devices, 19 ports).

   Magic's hierarchical extraction of the cell reads 7,050 fF, its flat
   extraction of the same GDS 7,347 fF, the figure that the sign-off
   command's own extraction gives. The difference is coupling between the
   placed cells and the wiring above them, so the cell is flattened before
   it is extracted. The leaf cells read 0.7 to 2.8% more when flattened too,
   and with such extractions the model bench at tt gave an input offset of
   +0.406 mV against +0.367 mV and a DAC step asymmetry of 118 against
   176 ppm (``signoff sim signoff/ishvane.toml model --corner tt`` on two
   copies of 48cfefe). The leaves keep their hierarchical extraction for
   now, and ``signoff/pending`` lists the difference.

   The loop-gain bench is now ``ishvane/loop_bench.py``. It takes the
   extraction of integrator1_core from the netlist that signoff supplies,
   moves the gates of its input pair onto sump_gate and sumn_gate, and
   breaks each OTA's loop there, integrator 2's at its OTA's input pins.
   On the leaf cells this break gave margins within 0.25 deg of the earlier
   break at the OTA's output pins in all eight loops (tt, the deck of the
   earlier bench run outside CI with its break moved). One build's tt
   transient then stopped on a time step too small in an a2 guard at p4e's
   fall, and ran through with 1 Tohm from every node to ground, which the
   start-up deck already has; a build that ran through without the shunt
   gave the same margins within 0.02 deg.

   The drawn wiring puts sump beside sumn and outp beside outn in the
   column and the bands over a long run: 97 and 96 fF between them, against
   14 and 32 fF inside the cells, and 49 fF from sumn to topsp. In the
   clean-clone ``.ci/run`` of c51e3e8 OTA1's least margin is 72.9 to 75.6
   deg over the corners, against 64.4 to 67.0 deg with ideal wires in that
   of 5cbb517, and its integrate-phase crossover at tt is 41 MHz against
   59 MHz (time constant 3.84 against 2.71 ns). The least margin of the two
   OTAs is now OTA2's, 66.8 to 70.1 deg. The rows that join the cells
   through ideal wires do not see that slower integrator, and
   ``signoff/pending`` lists it.

Agreement bench over its time-out on a slower host
--------------------------------------------------

Symptom
   The clean-clone ``.ci/run`` of c51e3e8 failed: the agreement bench had
   not finished within its 90 minutes at any corner. Its five transistor
   runs took about 22 minutes each, after 8 minutes of block benches.

Cause
   That host ran every bench 1.6 to 2 times slower than the one of the
   CI of 5cbb517, where a corner took about 60 minutes: the sine runs
   printed 3,620 to 3,810 CPU-seconds against 1,807 to 1,993, and the
   model bench at tt on an unchanged copy of 48cfefe 555 against 338. The
   change of c51e3e8 reaches neither bench.

Fix
   The agreement bench's time-out is 150 minutes.

Match and sndr rows called met that fail with integrator 1 as drawn
-------------------------------------------------------------------

Symptom
   The README called the match and sndr rows met, and the datasheet called
   the sndr row met at every corner. A run of the modulator of
   ``spice/modulator.spice`` with integrator 1 from the flat extraction of
   integrator1_core, made outside the project's benches, fails both rows at
   ff, 1.7 V, 110 C, and the same bench with the leaf cells meets them
   there. Its figures are not given here, because no bench of the project
   made them.

Cause
   Every bench but the loop-gain bench joins the extractions of ota,
   switches and caps1 through the ideal wires of ``spice/integrator.spice``.
   Besides sump beside sumn and outp beside outn, the wiring of
   integrator1_core couples a plate of one side to a plate of the other
   with nothing to match it on the other side: botsp to topsn 41 fF, botsn
   to topdp 42 fF and botdp to topdn 62 fF, where none reaches 1 fF in
   the switches' own extraction (Magic's flat
   extraction by ``make extracted`` on 3348af9). The sampled charge and the
   DAC charge then no longer scale together, so the modulator's gain falls,
   and OTA1 is slower. The entry for ``drawn_wiring_unsimulated`` in
   ``signoff/pending`` said that those rows read integrator 1 faster than
   it is drawn, but not that they fail with it.

Fix
   Open. The README and the datasheet now call both rows met with the leaf
   cells and failing at ff, 1.7 V, 110 C with integrator 1 as drawn, and
   ``signoff/pending`` says so. The rows are not yet judged on
   integrator1_core, and the wiring is not yet mended.
