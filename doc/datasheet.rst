Ishvane datasheet
=================

Ishvane is a fully differential, second-order switched-capacitor delta-sigma
modulator on SKY130 (sky130A) for an on-die power-telemetry ADC. It samples at
16 MS/s and resolves a 250 kHz band at an oversampling ratio of 32. Its
integrators do not clip, because each holds its state as a digital code plus
an analog residue. When an integrator's input and stored state have the same
polarity, the logic moves the residue by one reference step through a
three-level capacitor DAC and the code by one LSB. The quantizer feedback is
subtracted in the codes, so the modulator has no feedback DAC. The technique
is integrator output shifting, from "A Clipping-free Multi-bit Sigma-Delta
Modulator with Digital-controlled Analog Integrators" (sections III and IV).

Design
------

Two non-delayed integrators run in sequence on a four-phase non-overlapping
clock. Each is a folded-cascode OTA with switched-capacitor common-mode
feedback, a transmission-gate switch array and an array of MIM capacitors
with CS = CD = CI (0.5 pF per side in integrator 1, 0.25 pF in integrator 2).
Three StrongARM latches with input choppers and NAND SR output latches read
the polarity of the input x and of both residues, and the a2 comparator is
also the quantizer. The logic holds the decision gates, both code
accumulators, the quantizer adder and the chop state. It chops every
comparator on alternate periods, so that at least every second reading of an
input smaller than the comparator offset is right. The output is
Y = 2(D2 + s(a2)/2), a 4-bit two's-complement code. Sinc3 decimation by 32
is left to the host.

Each residue also has two overrange guards, StrongARM latches without a
chopper whose second input pair compares the residue with a reference of
0.9 VR from a divider of poly resistors between refp and refn (20 equal
units of 9 kOhm, 2.7 uA from the references at tt, 20 pF of MIM on each
tap). Where the polarity decision gives no shift and a guard reads its
residue beyond +-0.9 VR, the stage shifts toward zero, and an a2 guard
yields to the a1 guard of the opposite sign. The guards keep a residue
inside the span where the polarity readings cannot: near zero input,
where integrator 1 integrates its own input offset while the x comparator
reads the input alone. A guarded shift moves the code like any other, so
the output is unchanged. The divider's noise on gp - gn is 20 uV rms
(``.noise`` at tt, 1 kHz to 10 GHz, every poly unit noisy).

Integrator 1 (its OTA with CMFB, its switches and caps1) and the bias mirrors
are drawn in Magic and simulated from their extracted netlists
(capacitance only). The loop-gain bench takes integrator 1 from the
extraction of the whole drawn cell, ``integrator1_core``; the other benches
join the extractions of its three cells through ideal wires. caps1 is a
common-centroid array of 7.76 um units inside a ring of dummies on vss.

Interface
---------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp, inn
     - in
     - differential input about VCM, from a 1 kOhm source per side
   * - refp, refn
     - in
     - references, VCM +- 0.3 V (VR = 0.6 V differential, the full scale)
   * - vcm
     - in
     - output common mode and DAC middle level, VDD/2
   * - vcmi
     - in
     - summing-node common mode, 0.5 V
   * - ibias
     - in
     - 20 uA drawn out of the pin
   * - p1 p1e p2 p2e p3 p3e p4 p4e
     - in
     - non-overlapping phases and their early versions
   * - s1, s2
     - in
     - comparator strobes
   * - rst_n
     - in
     - clears the codes at once and the chop state at the next fall of p4
   * - y3 y2 y1 y0
     - out
     - Y, two's complement, MSB first, loaded at the rise of p2
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V

.. list-table::
   :header-rows: 1

   * - Signal
     - High from (ns)
     - High to (ns)
   * - p1, p1e
     - 0.0
     - 12.0, 11.7
   * - s1
     - 12.3
     - 28.0
   * - p2, p2e
     - 15.8
     - 30.5, 30.2
   * - s2
     - 30.8
     - 46.0
   * - p3, p3e
     - 31.5
     - 44.5, 44.2
   * - p4, p4e
     - 46.5
     - 61.5, 61.2

The period is 62.5 ns. Every phase comes from a 50 Ohm source with 0.1 ns
edges, and Y is valid from 16.1 ns into the period.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.7 to 1.9 V
   * - Temperature
     - -20 to 110 C
   * - Input
     - differential, up to a peak of VR (0 dBFS) about VCM
   * - Sample rate
     - 16 MS/s, band 250 kHz

The corners signed off are tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C, passives
high), ss_hot (1.7 V, 110 C, passives high) and ff_cold (1.9 V, -20 C,
passives low). The crossings of these ranges were run once outside CI (Records outside
CI).

Performance
-----------

Every figure below comes from the ``.ci/run`` of 5cbb517 on a clean clone
(2026-12-24), whose ``signoff run signoff/ishvane.toml`` runs every bench at
the four corners, unless the table names another run. "Extracted" means that integrator 1's
ota, switches and caps1 and the bias mirrors are simulated from Magic's
extraction of each cell on its own, with parallel fingers merged
(capacitance only), joined by the ideal wires of ``spice/integrator.spice``,
so these figures leave out the wiring of integrator 1 as drawn.
"Extracted core" means that integrator 1 is simulated from Magic's flat
extraction of ``integrator1_core``, which includes the wiring between its
cells. Either way integrator 2 uses the same extracted ota and switches, and
the StrongARM, the guards, their reference and caps2 come from their
schematics. "Model"
figures come from ``ishvane/model.py`` with the parameters that the model
bench measured on those netlists at the same corner. The noise figures are
estimates, because ngspice has no periodic noise analysis and its devices
are silent in a transient.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Source
   * - Residue peak, -1 dBFS 250 kHz sine, 320 clocks
     - % of VR
     - <= 110
     - 92.6
     - 99.4
     - 94.9
     - 98.8
     - extracted
   * - Match of sinc3 output and sinc3 input
     - % FS
     - <= 1.5
     - 0.117
     - 0.108
     - 0.108
     - 0.128
     - extracted
   * - Mean decimated error of the sine run
     - % FS
     -
     - 0.054
     - 0.045
     - 0.043
     - 0.065
     - extracted
   * - Power, analog
     - mW
     - <= 8 at tt
     - 2.39
     - 2.18
     - 2.25
     - 2.54
     - extracted
   * - DAC select ahead of its phase
     - ns
     - >= 0
     - 1.68
     - 1.67
     - 1.68
     - 1.68
     - extracted
   * - Wrong decisions, sine and start-up
     - clocks
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Start-up from a supply ramp
     - clocks
     - <= 32
     - 3
     - 7
     - 4
     - 3
     - extracted
   * - Residue peak at +0.7 mV DC, 320 clocks
     - % of VR
     - <= 110
     - 89.7
     -
     -
     -
     - extracted
   * - OTA phase margin, least of eight loops on their real loads
     - deg
     - >= 60
     - 70.0
     - 66.8
     - 69.9
     - 70.1
     - extracted core
   * - OTA1 phase margin, least of its four loops
     - deg
     -
     - 75.1
     - 72.9
     - 74.8
     - 75.6
     - extracted core
   * - CMFB phase margin
     - deg
     - >= 45
     - 88.2
     - 82.4
     - 86.2
     - 90.1
     - extracted core
   * - OTA1 integrate crossover tau, loop-gain bench
     - ns
     -
     - 3.84
     - 3.32
     - 4.44
     - 3.51
     - extracted core
   * - OTA DC gain, least over +-1.1 VR
     - dB
     - >= 60
     - 64.2
     - 65.1
     - 60.4
     - 64.6
     - extracted
   * - DAC bottom plate within 10% of its move after p2
     - ns
     - <= 1.88
     - 1.28
     - 1.75
     - 1.86
     - 0.90
     - extracted
   * - Sampling bottom plate within 10% of its move after p2
     - ns
     -
     - 1.17
     - 4.70
     - 1.93
     - 0.79
     - extracted
   * - Integrator 1 output tail time constant
     - ns
     - budget 1.7
     - 2.40
     - 2.40
     - 3.14
     - 1.99
     - extracted
   * - Integrator 1 effective settling time constant
     - ns
     -
     - 2.11
     - 0.21
     - 3.38
     - 0.21
     - extracted
   * - Integrator 1 DAC step asymmetry
     - ppm
     - +-300
     - +176
     - +169
     - +241
     - +141
     - extracted
   * - Integrator 1 systematic input offset
     - mV
     - +-0.3
     - +0.367
     - +0.285
     - +0.314
     - +0.443
     - extracted
   * - Integrator 1 input offset mismatch sigma, 8 samples
     - mV
     - budget 2
     - 4.38
     -
     -
     -
     - extracted, make integrator_mismatch
   * - In-band noise of integrator 1
     - dBFS
     - budget -74
     - -73.9
     - -75.6
     - -73.6
     - -73.9
     - model, estimate
   * - Comparator offset sigma, 30 samples
     - mV
     - <= 8
     - 4.45
     -
     -
     -
     - schematic
   * - Comparator decision, 1 mV past the trip point
     - ns
     - <= 1.5
     - 1.00
     - 1.41
     - 1.38
     - 0.70
     - schematic
   * - Comparator kickback left at the next sample
     - mV
     - <= 1
     - 0.023
     - 0.015
     - 0.011
     - 0.029
     - extracted
   * - Guard offset sigma against 0.9 VR, 30 samples
     - mV
     - <= 8
     - 6.40
     -
     -
     -
     - schematic
   * - Guard threshold, nominal sample
     - VR
     - 0.85 to 0.95
     - 0.903
     - 0.911
     - 0.902
     - 0.899
     - schematic
   * - Guard decision, 1 mV past the trip point
     - ns
     - <= 3.5
     - 1.44
     - 2.27
     - 2.31
     - 0.97
     - schematic
   * - SNDR, -1 dBFS, lower of bins 17 and 255
     - dB
     - >= 62 (stretch 66)
     - 65.6
     - 66.2
     - 63.0
     - 65.2
     - model
   * - SNDR, -1 dBFS, bin 255
     - dB
     -
     - 68.4
     - 68.4
     - 68.0
     - 67.0
     - model
   * - Agreement of model and transistors, five DC inputs
     - % FS
     - <= 0.5
     - 0.041
     - 0.038
     - 0.052
     - 0.029
     - model and extracted
   * - Logic bench differences, 2000 clocks
     -
     - 0
     - 0
     -
     -
     -
     - logic in d_cosim
   * - Unknown outputs after reset
     -
     - 0
     - 0
     -
     -
     -
     - logic in Icarus
   * - Flow violations
     -
     - 0
     - 0
     -
     -
     -
     - flow
   * - Setup and hold slack, slow and fast with 5% derate
     - ns
     - >= 0
     - 0.075, 0.338
     -
     -
     -
     - flow

The logic's power comes from the flow's power report of the routed netlist
at its slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) corners, with
the comparator outputs toggling at the rates of a difference-equation run
of the sine input (0.97, 0.45 and 0.40 times a period). The analog power
row does not include it, so the total at tt is at most about 2.51 mW.

Logic and flow
--------------

The figures of this section come from the ``.ci/run`` of the Performance
section unless a sentence names another run. violations counts routing DRC, antenna nets,
KLayout DRC, and slew, capacitance and fanout violations.

The setup slack is set by the four comparator-to-DAC-select paths, which the
constraints bound to 0.6 ns. Each select is a NAND-NAND mux whose select
input is the comparator output. Its data inputs are the decision for either
comparator level, with the chop bit, the held sign and the overrange guards
already folded in, so they settle before the strobe. The t1 terms are
registered on the fall of p4 with the chop, s(a1) and a1 guards of the next
period. The t2 terms are registered whole on the fall of p3, from the chop,
the a2 reading and a2 guards held on p2's rise, and the a1 guards, so an a1
guard reaches its select through the mux alone. In a ``signoff sim
signoff/ishvane.toml flow`` of the logic with the
guards, the worst of the four paths leaves 0.075 ns of the 0.6 ns at the
flow's slow corner (ss, 1.60 V, 100 C, with the 5% derate), driven by the
nand2_2 that stands for the comparator's SR latch. Every other path meets at
both corners.

The t2 terms change at p3's fall, 2 ns before p4 rises. The switch driver
gates each DAC select with its integrate phase, so a select that settles
before p4 rises loses no time, and the constraints bound the path from p3
to the selects to 1.8 ns, which keeps the clocks' 0.2 ns setup uncertainty
as margin. In the same flow run that path took 1.65 ns at the slow corner
(0.15 ns of slack, read with OpenROAD's report_checks from the run's routed
database): 0.60 ns of p3 clock tree, 0.67 ns of term register and the mux.
Between the a1 decision and p3's fall the t2 selects decode the new reading
with the terms of the period before, which no switch acts on before p4.

The select's NAND gates and inverter are modules marked keep_hierarchy, so
that synthesis cannot merge them into a slower XOR or kit mux, and s(a1) is
read behind the select's own inverter so that the t1 term registers add no
load to ca1. The SR latch's NANDs are 1.68 um, and the constraints drive the
comparator inputs from a nand2_2.

In the same flow run the logic's power at the sine run's activity is 80.5 µW
at the slow corner and 114.5 µW at the fast corner (1.95 V, −40 C), from the
flow's power report of the routed netlist with parasitics. The comparator outputs toggle
0.97 (cx), 0.45 (ca1) and 0.40 (ca2) times per period in a run of the
difference equations on the sine bench's input (336 clocks of the −1 dBFS
250 kHz sine, with its reset clocks run as normal ones). The guards, read
as residues beyond 0.9 VR in that run, toggle 0.012 times per period (g1n,
g2p, g2n) or never (g1p). p2, p3 and p4 toggle twice per period and rst_n
stays high. The bench prints the higher figure as power_uw, which no row
judges.

Both planted logic faults were run by the ``.ci/run``'s fault check on a
patched copy of the tree. With the terms of t1p and t1n exchanged the logic bench read
5472 differing samples, and with the guard terms dropped it read 1140, so
the row logic_failures catches both. The reset test read no unknown output
in either copy.

Layout
------

Integrator 1's leaf cells and the bias mirrors are drawn in Magic by one script,
``layout/integrator1.tcl``, from the kit's own device generators. ``ota`` and
``switches`` serve integrator 2 as well; ``caps2`` stays schematic. Each cell is a
row of devices under a channel of metal4 tracks, one track per net, and every
terminal rises to its track on metal3 from a slot of its own. ``caps1`` keeps the
schematic's common-centroid matrix of 7.76 um units inside a ring of dummies,
and each of CS, CD and CI has one unit in every row. A metal5 ring ties both
plates of every dummy to vss, six taps beside the array tie the substrate to
it, and the top-plate buses run between vss shields with the summing nodes
nearest the array. No channel of the matrix pairs a DAC top track with the
opposite summing node. In ``switches`` each driver sits beside the switches
it drives, and each DAC select reaches its switches from p2 through one NAND
and two inverters. The OTA's input
pair is split into single fingers in ABBA order. The OTA's tracks are ordered
by hand so that the CMFB clocks run beside vdd, with the wide vss track between
them and the refresh capacitors' plates. Every port is labelled on metal, and
so are the OTA's nets ``foldp``, ``foldn`` and ``vctrl``. The large OTA devices have
few, long fingers (up to 32 um), because every drawn finger is a device of
its own in the extracted netlist.

``integrator1_core`` is integrator 1 as drawn, 1,303 x 184 um. caps1 sits on
the left, the switch row along the bottom and the OTA above it. Between caps1
and the rows a column of metal3 risers, one per net, carries the summing
nodes, the outputs, the eight plate nets, vss and vcm, and metal4 bands reach
each leaf track from above at one of its own stubs. vdd joins the supply
tracks of the switches and the OTA through four 2 um metal5 straps. Every
port of integrator1 is labelled on a metal4 extension of its track at the
right-hand edge of its row: ibias, ph_cm, ph_cmb, outp and outn at the OTA's
edge, the others at the edge of the switch row.

``signoff/integrator1.toml`` holds these five cells to DRC (KLayout and
Magic) and LVS, integrator1_core against integrator1 of
``spice/integrator.spice``, and plants one layout fault (a CI unit wired to
the wrong side), which LVS catches. Each leaf cell is extracted by Magic on
its own, capacitance only, with parallel fingers merged. integrator1_core is
flattened before it is extracted, because Magic's hierarchical extraction
leaves out part of the coupling between the placed cells and the wiring
above them (7,050 against 7,347 fF); the leaves read 0.7 to 2.8% more when
flattened too, which ``signoff/pending`` lists. The loop-gain bench simulates
integrator 1 from the extraction of integrator1_core, and every other bench
joins the extractions of its leaf cells through ideal wires.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um²)
     - Wiring (fF)
     - DRC
     - LVS
   * - caps1
     - 16,356
     - 643
     - clean
     - match
   * - switches
     - 88,953
     - 3,052
     - clean
     - match
   * - ota
     - 38,633
     - 1,913
     - clean
     - match
   * - bias
     - 741
     - 49
     - clean
     - match
   * - integrator1_core
     - 239,190
     - 7,347
     - clean
     - match

Areas, wiring (the sum of the extracted capacitances), DRC and LVS come from
``signoff run signoff/integrator1.toml`` in the ``.ci/run`` of c51e3e8, which
also caught the layout fault. The wiring of integrator1_core exceeds the sum
of its cells' flat extractions (5,686 fF) by 1,661 fF, the wiring between
them and its coupling to the cells. That wiring puts sump beside sumn and
outp beside outn in the column and the bands, 97 and 96 fF between them
against 14 and 32 fF inside the cells, and sumn beside topsp (49 fF).

.. image:: integrator1_layout.png
   :alt: Layout of integrator 1 with caps1 and the bias mirrors

The plot is drawn by ``make layout_plot`` from the GDS of c51e3e8.

Spectra and level
-----------------

The model's spectra at -1 dBFS at bin 255 of a 16384-point Hann FFT, one
for each corner's measured blocks (``scripts/model_sweeps.py spectra``, as
``make model_spectra`` runs it, drawn here from the model benches of the
``.ci/run`` of b042abf; 66.1, 64.9, 62.8 and 65.8 dB at the lower tone):

.. image:: model_spectrum.png
   :alt: Model output spectra at the four corners

SNDR against input level with the tt blocks of the same run, with shifting
and for the conventional loop that keeps its whole state on the OTAs
(``make model_sweep BLOCKS=.../tt/blocks.json``, model). The shifting loop
gives 64.6 dB at -2 dBFS and 66.7 dB at 0 dBFS; the conventional loop falls
from 47.2 dB at -12 dBFS to 16.0 dB at -2 dBFS. Below about -50 dBFS idle
tones make the curve ragged.

.. image:: sndr_vs_level.png
   :alt: SNDR against input level with and without shifting

The transistors' output spectrum of the tt sine run (``make
transistor_spectrum`` on the tt sine run of the ``.ci/run`` of b042abf,
extracted). The 320 codes give 50 kHz bins, so this is a check of the tone
(-1.02 dBFS at 250 kHz) and of the noise shaping, not a
SNDR figure.

.. image:: transistor_spectrum.png
   :alt: Output spectrum of the transistor sine run

Residues, shift decisions, output code and chop over twelve clocks of the
same run (``make plots``, extracted):

.. image:: sine_waveforms.png
   :alt: Residues, decisions, code and chop over twelve clocks

With 3-sigma offsets of the specification's limit (24 mV) on all three
comparators the model's residue peak stays at 1.067 VR at bin 3 and
1.060 VR at +-0.01 FS when the x and a1 offsets share their sign, and runs
away when they do not (``make model_review``, ideal blocks). A 0.1% step
asymmetry of integrator 1 costs 0.6 dB and 1% costs 12.3 dB with the tt
blocks of the ``.ci/run`` of 458916a (``make model_review
BLOCKS=.../tt/blocks.json``, model; 65.3 dB without asymmetry there, with the
review's own noise seed).

Model and agreement
-------------------

The model bench (``ishvane/model_bench.py``) measures the blocks at its corner
on the same netlists as the rows above, writes them to ``blocks.json`` in its
run folder and runs the model (``ishvane/model.py``) with them. The agreement
bench runs the sine bench at five DC inputs on the transistors and the model
with the same corner's block figures at the same inputs. The figures come from the
same ``.ci/run`` as the table above.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - residue_pct (model, -1 dBFS)
     - 99.8
     - 100.1
     - 98.1
     - 99.9
   * - gain1_db (extracted OTA1, least over ±1.1 VR)
     - 65.0
     - 65.7
     - 60.4
     - 65.6
   * - gain2_db (OTA2, least over ±1.1 VR)
     - 64.2
     - 65.1
     - 62.4
     - 64.6
   * - dac2_asymmetry_ppm (integrator 2)
     - -437
     - -262
     - -301
     - -266
   * - input_offset2_mv (integrator 2)
     - +0.219
     - +0.048
     - +0.189
     - +0.280
   * - x_error_mv (x comparator's unchopped error)
     - -0.303
     - +0.076
     - -0.039
     - -0.576

The sndr row is met at the four corners with the leaf cells; it fails at
ff, 1.7 V, 110 C with integrator 1 as drawn (``signoff/pending``). The
stretch row is met at ss_cold alone (66.2 dB). Bin 17 is the lower at every corner, because the residue leak of
integrator 1, (CS + CD)/(CI A), enters unshaped and its harmonics fall in
band for a low tone; at ss_hot OTA1's least gain over ±1.1 VR, 60.4 dB, sets
it. The agreement row is met at every corner, within 0.052% of full scale.

The model carries the overrange guards, each integrator's input offset
and the x comparator's unchopped error (see Model parameters), and the
figures above are with them. An earlier model bench at tt with them
(``signoff sim signoff/ishvane.toml model --corner tt --out
build/signoff/model_tt``, extracted integrator 1, 2026-12-23) gave an sndr
of 65.1 dB, and its blocks give 65.9 dB without the guards. The guards change t1 in 170 of
the 16384 clocks at bin 17, which moves the residues and so the noise
record, but not the output. Over twelve noise seeds the mean is 65.2 dB
with the guards and 65.1 dB without, each with a spread of about 0.4 dB.

The residue check in ``tests/test_model.py`` (``ishvane/residue_check.py``)
runs the difference equations with the guards on 1000 fixed-seed random
dies. Each die draws the offsets of the three comparators (σ 5 mV about
−0.25 mV), the four guards (σ 8 mV about zero) and both integrators (σ
4.42 and 4.12 mV about +0.648 and +0.924 mV), and every die's x comparator
reads the −0.232 mV unchopped error. The systematic values come from the
model bench above, except integrator 1's, which is the clean-clone CI of
f80e977. The inputs are 80 DC levels from 10⁻⁶ to 0.03 FS of each sign
over 2000 clocks, −1 dBFS tones at bins 1 to 255 over 512 clocks from a
phase of each die's own, and steps between 0 and ±1 dBFS at 32 instants.
No die leaves 1.10 VR, and the worst peak is 1.076 VR, at a DC input. DC
runs of 8000 clocks and tones of 2048 give the same worst die. Without the
guards 543 of the 1000 dies leave 1.10 VR, and that failure is kept as a
test. Every sign combination of 3σ on all nine offsets at once reaches
1.147 VR (83 of the 512 combinations over 1.10 VR), a figure printed
beside the check that gates nothing. The check takes about 25 s, and ``make
model_review`` prints it too. The older test of 24 mV on all three
comparators at every sign stays a listed miss: with the guards it reaches
1.116 VR at 0.00003 FS.

Records outside CI
------------------

These runs are made by make targets outside CI, and each names the commit
it was made on.

Crossings
~~~~~~~~~

Each block's shortest bench was run once, outside CI, where the
specification's ranges cross outside the signed-off corners (``make
crossings``, extracted cells as above, 2026-12-23). Every row holds there. These runs predate the
rebuilt selects of the logic and the 1.68 µm NANDs of the comparator's SR
latch, and before this revision's switches, caps1 and OTA, and were not
rerun after them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ota_phase_margin (deg)
     - cmfb_phase_margin (deg)
     - ota_gain (dB)
     - comparator_offset (sigma, mV)
     - startup (clocks)
     - wrong_decisions_startup
   * - ss, 1.7 V, -20 C, passives low
     - 62.4
     - 82.1
     - 65.8
     - 4.61
     - 6
     - 0
   * - ff, 1.7 V, 110 C, passives low
     - 66.3
     - 85.9
     - 62.0
     - 4.50
     - 4
     - 0
   * - ff, 1.9 V, -20 C, passives high
     - 64.7
     - 83.1
     - 65.3
     - 4.41
     - 5
     - 0

At the slow, cold crossing the comparator resolves 1 mV in 1.67 to 1.86 ns,
over the 1.5 ns that the clock budget allows at ss_hot, and OTA1's
integrate tau is 1.96 ns at the fast, hot crossing. Neither is a row, and
the start-up and phase-margin rows hold there.

Mismatch where telemetry idles
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These runs predate this revision's switches, caps1 and OTA and were not
rerun after them; the residue at +0.7 mV DC of this revision is the
residue_small_dc row of the Performance section (transistors, tt, no
mismatch). ``make dc_mismatch`` runs the whole modulator with the guards at tt, 16 clocks
of reset and 320 clocks, at 0 and at +0.7 mV DC, once without mismatch and
on eight fixed-seed mismatch samples of every transistor at each input, with
the cells as in the Performance section (integrator 1's drawn cells extracted, the
comparators, guards, their reference and integrator 2 from their
schematics). The runs at 0 mV and the run without mismatch
at +0.7 mV were made niced beside the clean-clone ``.ci/run`` of 280a8fa
(2026-12-24); the eight mismatch samples at +0.7 mV were made on e94d0aa,
whose circuit and benches are the same, with ``signoff sim
benches/dc_mismatch.toml sine --corner tt_dc_small --samples 8 -j 8``
(2026-12-24, about 2,050 CPU-seconds a run). All 18 runs are recorded.
The target also repeats the run without mismatch at +0.7 mV once at each
corner, because the main configuration's residue_small_dc row asks for it.

.. list-table::
   :header-rows: 1

   * - Run
     - Residue peak (% of VR)
     - Mean decimated error (% of full scale)
     - Wrong decisions
   * - 0 mV, no mismatch
     - 82.5
     - +0.004
     - 0
   * - 0 mV, mismatch seed 1
     - 101.9
     - +1.580
     - 0
   * - 0 mV, mismatch seed 2
     - 100.8
     - +0.885
     - 0
   * - 0 mV, mismatch seed 3
     - 100.2
     - -0.244
     - 0
   * - 0 mV, mismatch seed 4
     - 101.2
     - +2.079
     - 0
   * - 0 mV, mismatch seed 5
     - 85.9
     - +0.191
     - 0
   * - 0 mV, mismatch seed 6
     - 100.1
     - +0.603
     - 0
   * - 0 mV, mismatch seed 7
     - 78.2
     - -0.193
     - 0
   * - 0 mV, mismatch seed 8
     - 100.9
     - -0.146
     - 0
   * - +0.7 mV, no mismatch
     - 100.5
     - +0.063
     - 0
   * - +0.7 mV, mismatch seed 1
     - 102.3
     - +1.578
     - 0
   * - +0.7 mV, mismatch seed 2
     - 100.6
     - +0.886
     - 0
   * - +0.7 mV, mismatch seed 3
     - 100.3
     - -0.260
     - 0
   * - +0.7 mV, mismatch seed 4
     - 101.8
     - +2.080
     - 0
   * - +0.7 mV, mismatch seed 5
     - 100.4
     - +0.172
     - 0
   * - +0.7 mV, mismatch seed 6
     - 100.4
     - +0.594
     - 0
   * - +0.7 mV, mismatch seed 7
     - 79.8
     - -0.214
     - 0
   * - +0.7 mV, mismatch seed 8
     - 78.8
     - -0.142
     - 0

The residues stay inside the span in all 18 runs (at most 102.3% of VR, no
wrong decision). The mean errors of the mismatch samples, -0.26 to +2.08% of
full scale at either input and within 0.03% of each other between the two
inputs of one seed, are the integrators' input offsets, which nothing chops
(Integrator input offsets below); they are listed in ``signoff/pending``.

Integrator input offsets
~~~~~~~~~~~~~~~~~~~~~~~~

``make integrator_mismatch`` runs the integrator transient alone
(``ishvane/integrator_bench.py``) on eight fixed-seed mismatch samples at
tt, with the extracted cells as above, on the tree of b042abf (2026-12-24,
two runs at a time, 186 to 465 CPU-seconds a sample). The bench refuses a
transfer fit where a residue leaves the 1.1 VR swing or the fit misses by
more than 1% of VR. Over the open-loop sequence a large offset of
integrator 1 piles up in a2, so the bench then runs the sequence again
with integrator 1's offset cancelled at the input. The input offsets spread
with σ = 4.38 mV for integrator 1 (−9.33 to +3.74 mV) and 3.47 mV for
integrator 2 (−3.48 to +5.35 mV), both over the 2 mV budget, and the run's
two rows report the miss. The systematic offset of integrator 1 is in the
Performance table (+0.285 to +0.443 mV over the corners).

Measurement methods
-------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
   * - ``benches/sine.sp``
     - modulator, 16 clocks of reset, then 320 clocks of a −1 dBFS 250 kHz sine (parameters amplitude and dc)
     - residue_pct, match_error_pct, mean_error_pct, power_mw, dac_select_lead_ns, wrong_decisions
   * - ``benches/startup.sp``
     - modulator from a 1 µs supply ramp with every node at 0 V, 64 clocks; 1 TΩ from every node to ground (``rshunt``) gives the nets between open switches a DC path while the supply is low
     - settle_clocks, wrong_decisions
   * - ``ishvane/loop_bench.py`` with ``benches/ota_loop.sp``
     - loop gain of both OTAs loaded by the modulator's own switches, caps1, caps2, comparators and guards, each switch open or closed as in its phase: integrate, hold with the next stage sampling, and hold with the lightest load, differential and common mode. Integrator 1 comes from the extraction of integrator1_core with its input pair's gates moved onto nodes of their own, and each differential loop is broken at its OTA's input pair; 1 TΩ from every node to ground (``rshunt``)
     - pm_deg, cm_pm_deg, tau_integrate_ota1_ns, tau_integrate_ota2_ns
   * - ``benches/ota_gain.sp``
     - DC gain of both OTAs with the bias cell, holding a switched-capacitor charge, over 0.11 V steps of a ±0.66 V (±1.1 VR) differential output
     - ota1_gain_db, ota2_gain_db, gain_db
   * - ``benches/comparator.sp``
     - one mismatch sample of the StrongARM, coarse and fine input ramps, then 1 mV past the trip point from 1 kOhm per side
     - offset_mv, resolve_1mv_ns (strobe to both SR-latch outputs past 90% and 10% of VDD)
   * - ``benches/kickback.sp``
     - both integrators, the three comparators and four guards at +1 mV DC for eight clocks, once strobed and once with the strobes held low
     - kickback_mv (largest difference the strobes leave on the input pins, a1 or a2 at the next instant each is sampled), and the peak kick of each
   * - ``benches/guard.sp``
     - one mismatch sample of the guard with its reference divider fed from 50 Ω references, coarse and fine ramps about 0.54 V differential, then 1 mV past the trip point
     - offset_mv (trip point less the divider's gp − gn), threshold_vr, resolve_1mv_ns
   * - ``ishvane/logic_bench.py``
     - the logic through d_cosim for 2002 clocks against the reference in ``ishvane/logic_reference.py``
     - failures, clocks, and the count of each guard rule (not judged)
   * - ``benches/logic_reset.sv``, ``ishvane/reset_test.py``
     - the logic in Icarus for 400 clocks of random comparator and guard bits, with rst_n low at the start and in 12 pulses asserted at random instants
     - unknown_outputs, reset_checks
   * - ``ishvane/flow_bench.py``
     - Verilator lint, then the stock OpenROAD flow on sky130hd from ``flow/config.mk`` and ``flow/constraint.sdc``, and KLayout DRC of the final GDS
     - violations, route_drc, antenna_nets, klayout_drc, electrical, setup_slack_ns, hold_slack_ns, power_uw
   * - ``ishvane/model_bench.py``
     - the ota_gain and comparator decks, a 22-clock transient of both integrators, an AC and ``.noise`` run of both in their integrate configuration, then the model at −1 dBFS on bins 17 and 255
     - sndr_db, sndr_bin17_db, sndr_bin255_db, residue_pct, gain1_db, gain2_db, tau1_ns, tau2_ns, dac1_asymmetry_ppm, dac2_asymmetry_ppm, offset_mv, noise_estimate_dbfs

The residue is the differential OTA output at the end of every phase of the
sine run, in percent of VR. The match error is the peak of
\|sinc3(Y/2) − sinc3(x delayed one clock)\| in percent of full scale, with both
filters evaluated at every clock after they settle, so all 32 decimation phases
are compared. Power is the mean over the sine run of the power delivered by
VDD, the references, VCM and VCMI; the bias current is drawn from VDD. The DAC
select lead is the least time from the last change of any DAC select to the
start of its integrate phase. A wrong decision is a clock in which t1 or t2
differs from dec() of its comparators' analog inputs (x at s1 and a1 at the
previous s2 for t1, a1 at s2 and a2 at s1 for t2), or, where dec() gives 0,
from the guards' shift for the same residues at 0.9 VR (the a2 guard held back
where a1 lies beyond the opposite threshold). A decision is judged only where
both inputs exceed 50 mV and every residue that a guard of it reads lies more
than 50 mV from the threshold; t1 is read at 20 ns and t2 at 50 ns of the
period, and both selects high always counts. The mean error is the mean of the same
decimated difference as the match error, for DC inputs. The measurement code
is ``ishvane/``, with its tests in ``tests/``.

The logic bench drives the logic subcircuit of ``spice/logic.spice``, with the
same bridges, d_cosim model and 0.1 ns delays as the modulator, from seeded
comparator and guard streams (seed 1). The streams come from a closed-loop run
of the difference equations with the guard rules, a slow sine of 0.9 VR peak as
input and 0.02 VR of noise on every comparator reading, so cx toggles with chop
in most clocks. So that every guard rule acts often, the bench's guards sit at
±0.4 VR instead of ±0.9 VR with 0.05 VR of reading noise, and in 5% of the
readings both guards of a residue read high. Every decision falls 0.3 to 1.5 ns
after its strobe. In about half the clocks the a2 decision and each a2 guard
decision lie within 0.1 ns of the x decision, and each a1 guard decision
within 0.1 ns of the a1 decision, as the comparators and guards that share a
strobe do in the modulator. rst_n is low for the first four clocks, from one
period start to another at 35% of the run, and from a random instant of a
clock with chop high at 60 to 80% of the run, each time released at a period
start. A free-running ring of five kit inverters with MIM loads, sharpened by
two more, keeps the time steps short and forces rejected steps (240,041
rejected of 955,275 tried in the ``signoff sim signoff/ishvane.toml logic --out
build/signoff/logic`` of the logic with the guards). Every output is read at a
settled instant of every clock and compared with a reference that follows the
difference equations and decision rules of the plan, guards included.

.. list-table::
   :header-rows: 1

   * - Output
     - Read at (ns into the period)
   * - t1p, t1n
     - 15.5
   * - t2p, t2n, chop
     - 46.0
   * - y3, y2, y1, y0
     - 62.0

The first two clocks are not compared, because chop and the held a1 reading
stay unknown until p4 has fallen once in reset (design review R15). The bench
prints failures, the count of differing samples, and clocks, the count of
clocks compared. Beside them it prints, without a row, how many compared
clocks each guard rule decided: a t1 or t2 guarded shift of either sign, an a2
guard held back by the opposite a1 guard of either sign, and a pair of
contradicting guards on a1 or a2. That run gave failures 0 over 2000 clocks,
with 80 and 87 guarded t1 shifts up and down, 91 and 85 guarded t2 shifts, 26
and 32 held-back a2 guards, and 40 and 32 contradicting pairs on a1 and a2.

The reset test compiles the logic and ``benches/logic_reset.sv`` with Icarus
(``iverilog -g2012``, seed 1). Every comparator and guard bit changes at a
random instant 0.6 to 1.8 ns after its strobe, s1 for the x and a2 comparators
and the a2 guards, s2 for the a1 comparator and the a1 guards. The bench
drives p2, p3 and p4. rst_n is low from the start to the start of clock 4, and
then in 12 pulses, each asserted at a random instant and released at a period
start one to three clocks later. The held signs of a1 and a2 and the guard
registers have no reset (design review R9 and R15), so the checks start once
rst_n has been released and p2 has risen, p3 has fallen and p4 has fallen at
least once. In the logic run above it read no unknown output in 1584 checks.
From then on every output bit (t1p, t1n, t2p, t2n, chop, y3 to y0) is read at
15.5, 30.0, 46.0 and 62.0 ns of every clock, through the later reset pulses
too, and every X or Z is counted. The runner fails when Icarus is missing,
when either tool exits with an error, when the testbench's end line or a
figure is missing, or when its log holds a line it does not know. The logic
bench's command runs it after the d_cosim bench, so both figures come from
one bench.

The flow runs OpenROAD-flow-scripts from ``$FLOW_HOME`` in the bench's own run
folder (``build/flow`` when it runs outside signoff) with ``flow/config.mk``,
reading the RTL through Yosys's slang front end. The SDC is written from the
clock table. p2, p3 and p4 are clocks on their ports, and p1, s1 and s2 are
virtual clocks. The s1 and s2 clocks are shifted to the latest comparator
decision (1.8 ns after the strobe), so that the comparator-to-DAC-select
paths can be bounded by ``set_max_delay 0.6`` alone. Each guard input has the
input delays and the nand2_2 driver of the comparator it strobes with. The
selects' registered terms are bounded to 10 ns from p4 and to 1.8 ns from p3.
Both corners
(``sky130_fd_sc_hd__ss_100C_1v60`` and ``sky130_fd_sc_hd__ff_n40C_1v95``) are
repaired, the SDC sets 5% early and late derates on cells and nets, and it is
read again before timing repair once the clock tree is built. Port buffers
are left out, because the comparators' latches drive the logic and the logic
drives the switch drivers directly. Before the flow, Verilator lints the RTL
with ``-Wall``. Two warnings are waived in ``flow/lint.vlt``, each for the named
signal or modules in that file only. SYNCASYNCNET on rst_n is waived because
rst_n clears the codes at once and chop only at the fall of p4 (design
review R14), and DECLFILENAME is waived for the select's modules, which share
the logic's file.

The bench reads the detailed router's DRC report (``5_route_drc.rpt``, checked
against the router's last count in its log), the last antenna check after
routing (``drt_antennas.log`` and its count in the routing log), KLayout's DRC
database of the final GDS (``6_drc.lyrdb``, from the flow's ``drc`` target) and
``ishvane_final.rpt``, which ``flow/final_report.tcl`` writes at the end of the
flow with the worst setup and hold slack of each corner over every path
group, the slew, capacitance and fanout violation counts and the power report
of each corner. violations is the sum of the routing DRC, antenna nets,
KLayout DRC and electrical counts. A missing report, a line the parser does
not know or a missing corner fails the bench.

Model parameters
~~~~~~~~~~~~~~~~

The model bench writes its decks into the run folder, runs each with a plain
``ngspice -b`` on one thread, and writes the parameters it found to
``blocks.json`` there. Every deck includes ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, so the extracted ota, switches, caps1 and bias and the
schematic StrongARM and caps2 are those of the rows. A deck that exits with
an error, prints an ngspice error, or leaves a figure unprinted or printed
twice stops the bench with a non-zero exit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - gain
     - least gain over ±1.1 VR from the body of ``benches/ota_gain.sp``
   * - sampled
     - (CS + CD)/CI, from the capacitors measured by AC at the corner; the leak is sampled/gain
   * - drift
     - the constant term of the same clock-to-clock fit as the DAC levels, which is the integrator's input offset
   * - x_error
     - the input pins less the source at the s1 strobe of the same transient, at zero input
   * - guard_threshold, guard_offsets
     - 0.9 VR, the nominal threshold, with no offset; no guard bench feeds the model yet
   * - tau, slew
     - integrate phases of the integrator transient (below)
   * - dac_plus, dac_minus, input_gain, feedthrough
     - the same transient, clock to clock
   * - noise
     - 8kT/C a sample from CS (measured by AC in a spare capacitor array at the corner's temperature), plus the estimate of the OTA's own noise
   * - swing
     - 1.1 VR, the budget's linear swing, which the gain bench covers
   * - offsets
     - offset of one StrongARM by ``benches/comparator.sp``'s ramps, the same for all three comparators

The integrator transient runs both integrators as in the modulator, with the
bias cell, the three StrongARMs as loads and the phases, references and DAC
selects from 50 Ω with 0.1 ns edges. The input steps through 1 kΩ per side.
After seven quiet clocks, in which the output common modes settle from the
operating point, fourteen clocks of input steps of ±0.25 and ±0.5 VR and
shifts of +1, 0 and −1 keep both residues within ±0.75 VR. The second seven
clocks mirror the first seven, so that settling, which is odd in the step,
cannot pass for a difference between the DAC steps.

In each integrate phase the output's exponential tail gives the settled
level. slew is the fastest output rate seen in any phase, and tau is then
fitted so that the model's settling law (slewing, then exponential) gives
each phase's shortfall at the end of its window, so tau is an effective
time constant. The tail's own time constant is printed as tail_tau1_ns. The
bench also times each bottom plate of integrator 1 from p2's rise to within
10% of its move (bottom_sampling1_ns, bottom_dac1_ns). The DAC levels and input gain come from a
least-squares fit of the residue change from one integrate phase's start to
the next, with the model's own shortfall added back so that it is not
counted twice. The change therefore includes what the residue picks up
while it is held, and the fit has a term for the step from one clock's input
to the next: the input changes at 40 ns, while the stage holds, and a share
of that step couples into the held residue (feedthrough). The model adds the feedthrough times each stage's
input change before the stage integrates, so a DC input leaves it out.
A leak term is fitted with them and printed, but the model
takes its leak from the gain bench and (CS + CD)/CI. The feedback factor,
CI over the whole summing-node capacitance from an AC ratio at 10 MHz, is
printed too.

The OTA noise is an estimate. ngspice has no periodic noise analysis, so
``.noise`` runs with the integrator held in its integrate phase (static
phases, summing nodes biased through kit resistors, the CMFB control node
held by a 1 nS servo). The output noise densities of the OTA's own devices
are summed and integrated from 100 kHz to 10 GHz, with the density held flat
below 3 MHz, where the bias resistors raise the noise gain. The result is
referred to the input through the measured input gain.

The x comparator reads the input pins after the sampling switch has
opened, and the chopper behind them cannot remove what differs from the
source. The transient takes pins less source at 12.3 ns in each measured
clock and fits a line against the input; its intercept is the x_error of
the Model and agreement table. The comparator's own kickback follows its
decision and is gone by the next sample (Performance, kickback).

CPU time
--------

Every ngspice run is single-threaded, and every bench prints its CPU time as
cpu_s: a deck from its control section (``ishvane/cpu.py`` reads the ngspice
process's user and system time from /proc), a command bench for itself and
the simulators it waited for. ``scripts/cpu_table.py`` sums them by bench and
corner at the end of ``make test``. It reads only each run's own log, so the
block benches inside the model and agreement benches are counted once, and
it leaves out signoff's own netlisting, extraction, DRC and LVS, the build
and pytest.

The clean-clone ``.ci/run`` of 5cbb517 passed in 98 minutes of wall time
(31,523 s user and 130 s system, ``/usr/bin/time``) with nothing else
running. Its benches printed these CPU-seconds:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ff_cold
     - ss_cold
     - ss_hot
     - tt_amplitude_0_dc_0.0007
     - Sum
   * - integrator1 ota_loop
     - 72
     - 92
     - 73
     - 75
     - 
     - 312
   * - ishvane agreement
     - 3550
     - 3676
     - 3731
     - 3526
     - 
     - 14483
   * - ishvane comparator
     - 185 (31 runs)
     - 5
     - 4
     - 4
     - 
     - 198
   * - ishvane fault logic_guards_dropped: logic
     - 104
     - 
     - 
     - 
     - 
     - 104
   * - ishvane fault logic_t1_swapped: logic
     - 106
     - 
     - 
     - 
     - 
     - 106
   * - ishvane fault nmos_cascode_minimum_length: model
     - 278
     - 312
     - 259
     - 250
     - 
     - 1099
   * - ishvane fault pmos_cascode_on_load_bias: ota_gain
     - 25
     - 25
     - 25
     - 25
     - 
     - 99
   * - ishvane fault weak_comparator_tail: comparator
     - 5
     - 5
     - 4
     - 4
     - 
     - 18
   * - ishvane fault weak_dac_driver: model
     - 277
     - 309
     - 258
     - 262
     - 
     - 1105
   * - ishvane flow
     - 127
     - 
     - 
     - 
     - 
     - 127
   * - ishvane guard
     - 130 (31 runs)
     - 4
     - 4
     - 4
     - 
     - 142
   * - ishvane kickback
     - 125
     - 114
     - 123
     - 126
     - 
     - 488
   * - ishvane logic
     - 138
     - 
     - 
     - 
     - 
     - 138
   * - ishvane model
     - 338
     - 305
     - 326
     - 334
     - 
     - 1302
   * - ishvane ota_gain
     - 27
     - 26
     - 28
     - 29
     - 
     - 110
   * - ishvane ota_loop
     - 77
     - 107
     - 80
     - 78
     - 
     - 342
   * - ishvane sine
     - 1807
     - 1993
     - 1949
     - 1944
     - 2117
     - 9810
   * - ishvane startup
     - 320
     - 342
     - 371
     - 323
     - 
     - 1356

They add up to 31,340 s (522.3 CPU-minutes), 2.6 times the 200 CPU-minutes
that let CI finish within 120 minutes on a 2-core machine. The miss is
listed as ci_time in ``signoff/pending``, with five attempts in
``doc/failures.rst``. The agreement and sine runs, 24,293 s, are the runs of
the whole modulator that the rows ask for.

Each bench is one process, as signoff counts it: the agreement bench runs
its five DC runs one after another, with the four corners side by side. The
model and agreement benches run the block benches once for each corner: the
first of them to reach them runs them, keeps the result in
``build/blocks_shared`` under a digest of the corner, its models and cells
and the project's deck sources, and the other takes a copy
(``blocks_from.txt`` in its folder says so) and prints only its own CPU
time. The time-outs are 90 minutes for the agreement bench, 100 for the sine
bench and 30 for the start-up bench.

Open items
----------

Integrator 1's output tail settles slower than its 1.7 ns budget, its
in-band noise estimate and systematic input offset miss their budgets at
three corners, the integrators' offset mismatch exceeds 2 mV, and the match
error is more than twice the schematic's at tt and ff_cold, by about the
systematic offset. The start-up run at ss_hot judges no decision.
The all-signs residue case of 3-sigma offsets is a listed miss of the model,
whose residue check over 1000 random dies holds. The CI takes 522
CPU-minutes against an aim of 200. ``signoff/pending`` lists each with its
figures, and ``doc/failures.rst`` gives the causes.
