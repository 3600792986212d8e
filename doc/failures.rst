Design failures
===============

Each entry gives the symptom, the cause and the fix, in the order the failures were met.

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
