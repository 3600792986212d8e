* ishvane modulator: two integrators, three chopped comparators, bias and the logic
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

* logic through d_cosim
xlogic rst_n p2 p3 p4 cx ca1 ca2 g1p g1n g2p g2n t1p t1n t2p t2n chop y3 y2 y1 y0 logic
.ends
