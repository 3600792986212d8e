* ishvane modulator: two integrators, three chopped comparators, four overrange guards, bias and the logic
.include logic.spice

.subckt modulator inp inn refp refn vcm vcmi ibias p1 p1e p2 p2e p3 p3e p4 p4e s1 s2 rst_n y3 y2 y1 y0 vdd vss
xbias ibias ib1 ib2 vdd vss bias

* integrators; each cmfb refreshes in the other stage's integrate phase
xint1 p1 p1e p2 p2e t1p t1n inp inn refp refn vcm vcmi ib1 p2 p4 a1p a1n vdd vss integrator1
xint2 p3 p3e p4 p4e t2p t2n a1p a1n refp refn vcm vcmi ib2 p4 p2 a2p a2n vdd vss integrator2

* comparators; the a2 comparator is also the quantizer
xcmpx inp inn chop s1 cx cxb vdd vss strongarm
xcmpa1 a1p a1n chop s2 ca1 ca1b vdd vss strongarm
xcmpa2 a2p a2n chop s1 ca2 ca2b vdd vss strongarm

* overrange guards at 0.9 VR; the a2 guards strobe with the quantizer, the a1 guards with its comparator
xguardref refp refn gp gn vss guard_reference
xg1p a1p a1n gp gn s2 g1p g1pb vdd vss guard
xg1n a1n a1p gp gn s2 g1n g1nb vdd vss guard
xg2p a2p a2n gp gn s1 g2p g2pb vdd vss guard
xg2n a2n a2p gp gn s1 g2n g2nb vdd vss guard

* logic through d_cosim
xlogic rst_n p2 p3 p4 cx ca1 ca2 g1p g1n g2p g2n t1p t1n t2p t2n chop y3 y2 y1 y0 logic
.ends
