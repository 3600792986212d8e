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
   peak of 93.6% of VR and a match error of 0.045% of full scale, and t1
   and t2 agree with the signs of the comparators' inputs at all 317 checks
   of that run where both inputs exceed 50 mV (a one-off reading of its
   waveforms, not in the repository). The logic bench that proves
   the rule with jittered decisions is not built yet and is listed in
   ``signoff/pending``.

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
   cancels the kick. The sigma is now 7.16 mV over the 30 samples of
   ``.ci/run`` at tt, under the 8 mV row but over the 5 mV design target, so
   the target stays open in ``signoff/pending``.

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

Output common mode off at ss_cold (open)
----------------------------------------

Symptom
   The start-up bench at ss_cold never settles in its 64 clocks
   (``signoff sim signoff/ishvane.toml startup --corner ss_cold``).
   Integrator 1's output common mode holds 78 to 94 mV above VCM from
   clock 40 to the end, and integrator 2's 30 to 51 mV, against the 50 mV
   window. The residues stay within 53% of VR.

Cause
   A steady error of the switched-capacitor CMFB that grows at the slow,
   cold corner. It is not slow settling: the offset is the same from clock
   40 to clock 63. The mechanism is not analysed yet.

Fix
   Pending, with the corner work on the OTA.

OTA1 gain low at the edge of the swing (open)
---------------------------------------------

Symptom
   OTA1's DC gain is 61 dB at mid-swing at tt but 58 dB at +-0.33 V per
   side, and 45 dB at the swing edge at ss_hot (DC sweep deck of OTA1 in a
   closed loop, run while the cell was designed and not in the repository).

Cause
   The NMOS cascode bias comes from one diode, so at high temperature the
   fold node rises and the cascode nearly leaves saturation.

Fix
   Pending: a tracking cascode bias and longer devices, and a gain bench in
   the repository to hold the figure.
