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
(capacitance only). caps1 is a common-centroid array of 7.76 um units inside
a ring of dummies.

.. image:: integrator1_layout.png
   :alt: Layout of integrator 1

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
passives low). The crossings of these ranges were run once outside CI and
are listed in the README.

Performance
-----------

Every figure below comes from one ``.ci/run`` on a clean clone of 458916a
(2026-12-24), which passed, and whose ``signoff run signoff/ishvane.toml``
runs every bench at the four corners, unless the table names another run.
"Extracted" means that integrator 1's cells
and the bias mirrors are simulated from Magic's extraction with parallel
fingers merged (capacitance only) and the StrongARM, the guards, their
reference, caps2 and integrator 2 from their schematics. "Model" figures come from ``ishvane/model.py`` with
the parameters that the model bench measured on those netlists at the same
corner. The noise figures are estimates, because ngspice has no periodic
noise analysis and its devices are silent in a transient.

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
     - 98.6
     - 92.0
     - 92.7
     - 98.9
     - extracted
   * - Match of sinc3 output and sinc3 input
     - % FS
     - <= 1.5
     - 0.221
     - 0.358
     - 0.645
     - 0.179
     - extracted
   * - Mean decimated error of the sine run
     - % FS
     - 
     - 0.115
     - 0.119
     - 0.158
     - 0.120
     - extracted
   * - Power, analog
     - mW
     - <= 8 at tt
     - 1.76
     - 1.60
     - 1.66
     - 1.87
     - extracted
   * - Power, logic at the sine run's activity
     - uW
     - 
     - 
     - 
     - 
     - 
     - flow, 80.5 slow and 114.5 fast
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
     - 4
     - 6
     - 4
     - 4
     - extracted
   * - OTA phase margin, least of six configurations
     - deg
     - >= 60
     - 65.3
     - 63.7
     - 65.6
     - 64.9
     - extracted
   * - CMFB phase margin
     - deg
     - >= 45
     - 82.7
     - 79.5
     - 79.8
     - 86.8
     - extracted
   * - OTA DC gain, least over +-VR
     - dB
     - >= 60
     - 65.3
     - 65.7
     - 62.2
     - 65.4
     - extracted
   * - Residue peak at +0.7 mV DC, 320 clocks
     - % of VR
     - <= 110
     - 100.8
     - 
     - 
     - 
     - extracted
   * - Residue peak with mismatch at 0 and +0.7 mV DC, 8 samples each
     - % of VR
     - <= 110
     - 78.2 to 102.3
     - 
     - 
     - 
     - extracted, make dc_mismatch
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
   * - Integrator input offset at tt, systematic and mismatch sigma
     - mV
     - budget 0.3, 2
     - 0.72, 4.42
     - 
     - 
     - 
     - extracted, model bench and make integrator_mismatch
   * - Comparator offset sigma, 30 samples
     - mV
     - <= 8
     - 4.45
     - 
     - 
     - 
     - schematic
   * - SNDR, -1 dBFS, lower of bins 17 and 255
     - dB
     - >= 62
     - 65.5
     - 65.6
     - 62.5
     - 65.5
     - model
   * - SNDR, -1 dBFS, bin 255
     - dB
     - 
     - 68.0
     - 67.4
     - 66.8
     - 67.3
     - model
   * - SNDR stretch
     - dB
     - >= 66
     - 65.5
     - 65.6
     - 62.5
     - 65.5
     - model, missed at every corner
   * - In-band noise of integrator 1
     - dBFS
     - budget -74
     - -72.6
     - -74.4
     - -72.3
     - -72.7
     - model, estimate
   * - Integrator 1 settling time constant, effective
     - ns
     - 
     - 3.48
     - 3.92
     - 5.10
     - 2.64
     - extracted
   * - Agreement of model and transistors, five DC inputs
     - % FS
     - <= 0.5
     - 0.124
     - 0.078
     - 0.028
     - 0.201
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
row does not include it, so the total at tt is at most about 1.84 mW.

The drawn core of integrator 1 (caps1, switches and OTA, placed for the plot
and the area only) has a bounding box of 1,018 x 169 um. The cells alone
take 12,740 um2 (caps1), 55,393 um2 (switches), 33,711 um2 (ota) and
741 um2 (bias), as drawn by ``layout/integrator1.tcl``. Area is reported
only.

Spectra and level
-----------------

The model's spectra at -1 dBFS at bin 255 of a 16384-point Hann FFT, one
for each corner's measured blocks (``make model_spectra``, drawn here from
the model benches of the ``.ci/run``):

.. image:: model_spectrum.png
   :alt: Model output spectra at the four corners

SNDR against input level with the tt blocks of the same run, with shifting
and for the conventional loop that keeps its whole state on the OTAs
(``make model_sweep BLOCKS=.../tt/blocks.json``, model). The shifting loop
gives 65.2 dB at -2 dBFS and 64.5 dB at 0 dBFS; the conventional loop falls
from 47.7 dB at -12 dBFS to 16.5 dB at -2 dBFS. Below about -50 dBFS idle
tones make the curve ragged.

.. image:: sndr_vs_level.png
   :alt: SNDR against input level with and without shifting

The transistors' output spectrum of the tt sine run (``make
transistor_spectrum``, extracted). The 320 codes give 50 kHz bins, so this is
a check of the tone (-0.98 dBFS at 250 kHz) and of the noise shaping, not a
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
blocks of the same ``.ci/run`` (``make model_review BLOCKS=.../tt/blocks.json``,
model; 65.3 dB without asymmetry there, with the review's own noise seed).

Open items
----------

The integrator settling, the in-band noise estimate and the integrators'
input offsets exceed their budgets, although the rows hold; the all-signs
residue case of 3-sigma offsets is a listed miss of the model, whose
residue check over 1000 random dies holds. The CI takes 523 CPU-minutes
against an aim of 200. ``signoff/pending`` lists each with its figures, and
``doc/failures.rst`` gives the causes.
