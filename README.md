# Ishvane

Ishvane is a fully differential, second-order switched-capacitor delta-sigma
modulator on SKY130 (sky130A) for an on-die power-telemetry ADC. It samples at
16 MS/s and resolves a 250 kHz band at an oversampling ratio of 32. Its
integrators do not clip. Each holds its state as a digital code plus an analog
residue, and when an integrator's input and stored state have the same
polarity, a decision block moves the residue by one reference step through a
three-level capacitor DAC and the code by one LSB. The quantizer feedback is
subtracted in the codes, so there is no feedback DAC. The technique is integrator
output shifting, from "A Clipping-free Multi-bit Sigma-Delta Modulator with
Digital-controlled Analog Integrators" (sections III and IV).

```
             x                       a1                        a2
  inp/inn ──┬──► integrator 1 ──────┬──► integrator 2 ────────┬─────┐
  (1 kΩ)    │    switches, caps1,   │    switches, caps2,     │     │
            │    OTA1 (ib1)         │    OTA2 (ib2)           │     │
            │        ▲ t1p/t1n      │        ▲ t2p/t2n        │     │
            ▼        │              ▼        │                ▼     │
        comparator x │         comparator a1 │          comparator a2 (quantizer)
         (s1)  cx    │          (s2)  ca1    │           (s1)  ca2  │
            │        │         guards a1 ±0.9 VR        guards a2 ±0.9 VR
            │        │          (s2)  g1p g1n│           (s1)  g2p g2n
            └────────┴───────► ishvane_logic ◄────────────────┘     │
                               decisions, guards, D1, D2,           │
                               quantizer adder, chop ──► choppers   │
                               y[3:0] ◄─────────────────────────────┘
```

Both integrators are non-delayed and run in sequence on a four-phase
non-overlapping clock: integrator 1 samples x in p1 and integrates in p2,
integrator 2 samples a1 in p3 and integrates in p4. The OTAs are folded
cascodes with a PMOS input pair and switched-capacitor common-mode feedback, the
switches are transmission gates (NMOS alone on the top plates), the capacitors
are MIM, and the three comparators are chopped StrongARM latches with NAND SR
output latches. The logic runs in ngspice through d_cosim and Verilator.
Because d_cosim loses an output change when two output-changing inputs arrive
within one time step, the a2 reading and Y are registered on the rise of p2,
so only the x decision changes an output at the s1 strobe (design review R12
and R13).

Polarity alone does not bound the residues once offsets are real. Near zero
input, the telemetry's idle point, integrator 1 integrates x plus its own
input offset while the x comparator reads x alone, and on the revision
without guards a +0.7 mV DC input ran the residues to 265.6% of VR on the
typical die. Each residue therefore has two guards, StrongARM latches with a
second input pair that compare it with +0.9 VR and -0.9 VR from a poly
divider between the references (`guard`, `guard_reference`). Where dec()
gives 0 and a guard reads its residue beyond the threshold, the stage shifts
toward zero anyway; an a2 guard yields to the a1 guard of the opposite sign,
which read the same a1 (design review R16 to R18). The a2 guards strobe on s1
and are registered on p2's rise, the a1 guards strobe on s2 and are
registered on p3's fall, so no guard changes an output at its strobe.

The datasheet, `doc/datasheet.rst`, gives the interface, the operating
conditions, every figure with its source and the main curves.

## Results

The figures below come from one `.ci/run` on a clean clone of 458916a
(2026-12-24), which passed: both configurations gave SIGNOFF PASS. Every
whole-circuit run and every OTA bench simulates the drawn cells (ota,
switches, caps1 and bias) from Magic's extraction with parallel fingers
merged (capacitance only), with the StrongARM, the guards, their reference
and caps2 from their schematics; signoff labels such mixed runs "met on the
schematic". The comparator and guard offsets come from their schematics.
The clean-clone run before it, of 280a8fa, stopped on a settling fit at
ss_cold (`doc/failures.rst`).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | State |
|---|---|---|---|---|---|---|
| residue (peak held residue, % of VR) | ≤ 110 | 98.6 | 92.0 | 92.7 | 98.9 | met |
| residue_small_dc (+0.7 mV DC, % of VR) | ≤ 110 | 100.8 | | | | met |
| match (% of full scale) | ≤ 1.5 | 0.221 | 0.358 | 0.645 | 0.179 | met |
| power (mW) | ≤ 8 at tt | 1.76 | 1.60 | 1.66 | 1.87 | met |
| dac_select_lead (ns) | ≥ 0 | 1.68 | 1.67 | 1.68 | 1.68 | met |
| wrong_decisions, sine (clocks) | ≤ 0 | 0 | 0 | 0 | 0 | met |
| startup (clocks) | ≤ 32 | 4 | 6 | 4 | 4 | met |
| wrong_decisions_startup (clocks) | ≤ 0 | 0 | 0 | 0 | 0 | met |
| ota_phase_margin (deg) | ≥ 60 | 65.3 | 63.7 | 65.6 | 64.9 | met |
| cmfb_phase_margin (deg) | ≥ 45 | 82.7 | 79.5 | 79.8 | 86.8 | met |
| ota_gain (least of both OTAs over ±VR, dB) | ≥ 60 | 65.3 | 65.7 | 62.2 | 65.4 | met |
| comparator_offset (sigma, mV, 30 samples) | ≤ 8 | 4.45 | | | | met |
| guard_offset (sigma against 0.9 VR, mV, 30 samples) | ≤ 8 | 6.40 | | | | met |
| guard_threshold (VR) | 0.85 to 0.95 | 0.903 | 0.911 | 0.902 | 0.899 | met |
| guard_resolve (1 mV past the trip point, ns) | ≤ 3.5 | 1.44 | 2.27 | 2.31 | 0.97 | met |
| logic_failures (differing output samples, 2000 clocks) | ≤ 0 | 0 | | | | met |
| logic_unknowns (X or Z output bits) | ≤ 0 | 0 | | | | met |
| flow_violations | ≤ 0 | 0 | | | | met |
| setup_slack (ns, worst of the flow's slow and fast) | ≥ 0 | 0.075 | | | | met |
| hold_slack (ns, worst of the flow's slow and fast) | ≥ 0 | 0.338 | | | | met |
| sndr (model, dB) | ≥ 62 | 65.5 | 65.6 | 62.5 | 65.5 | met |
| agreement (% of full scale) | ≤ 0.5 | 0.124 | 0.078 | 0.028 | 0.201 | met |

The residue stays inside the span at +0.7 mV DC, where the revision without
guards ended the same run at 265.6% of VR. The DAC-select lead is now
1.7 ns at every corner, because the t2 terms change at p3's fall, 2 ns
before p4. The stretch row (model SNDR at least 66 dB) is missed at every
corner. The model's SNDR at ss_hot, 62.5 dB, is 0.5 dB above its row and
0.8 dB under the 63.3 dB of the run of 280a8fa. Between the two runs the
circuit and decks are the same; the model bench changed only in how it
treats the warm-up clocks, which gave the same time constants and drifts
on 280a8fa's raw files at ss_hot. At ss_cold the model bench gave 65.9 dB
on bcc7a6e and 65.6 dB here, with DAC step asymmetries of -803.5 and
-805.7 ppm. The cause of these differences has not been found; the margin
at ss_hot is small. All four planted faults of the
run were caught: the PMOS cascode gates on the load bias by ota_gain (53.9
to 56.9 dB), the NMOS cascodes at minimum length by sndr (52.8 to 54.6 dB),
and t1p and t1n exchanged (5472 differing samples) and the guard terms
dropped from the logic (1140) by logic_failures. `signoff/integrator1.toml`
gave SIGNOFF PASS in the same run (DRC clean, LVS match, the merged
extraction accepted, its layout fault caught, phase margin 63.7 to 65.6
deg).

The match error is three to twelve times the schematic's (0.041 to
0.055% of full scale before the layout), and the mean decimated error of
the sine runs is 0.12 to 0.16% of full scale against -0.005% on the
schematic. The extracted OTA1 settles more slowly than its budget, which
accounts for the largest error at ss_hot. Both are listed in
`signoff/pending` as ota1_settling and described in `doc/failures.rst`.

The logic, reset-test and flow rows have no corners. The open budgets are
listed, with their reasons and best figures, in `signoff/pending`. The long
decks (sine, start-up and the agreement runs) use ngspice's KLU solver.

### Logic reset test and flow

The figures of this section come from the `.ci/run` above unless a
sentence names another run. violations counts routing DRC, antenna nets,
KLayout DRC, and slew, capacitance and fanout violations.

The setup slack is set by the four comparator-to-DAC-select paths, which the
constraints bound to 0.6 ns. Each select is a NAND-NAND mux whose select
input is the comparator output. Its data inputs are the decision for either
comparator level, with the chop bit, the held sign and the overrange guards
already folded in, so they settle before the strobe. The t1 terms are
registered on the fall of p4 with the chop, s(a1) and a1 guards of the next
period. The t2 terms are registered whole on the fall of p3, from the chop,
the a2 reading and a2 guards held on p2's rise, and the a1 guards, so an a1
guard reaches its select through the mux alone. In a `signoff sim
signoff/ishvane.toml flow --out build/signoff/flow` of the logic with the
guards, the worst of the four paths leaves 0.075 ns of the 0.6 ns at the
flow's slow corner (ss, 1.60 V, 100 C, with the 5% derate), driven by the
nand2_2 that stands for the comparator's SR latch. Every other path meets at
both corners. The `.ci/run` above, before the guards, gave 0.097 ns.

The t2 terms change at p3's fall, 2 ns before p4 rises. The switch driver
gates each DAC select with its integrate phase, so a select that settles
before p4 rises loses no time, and the constraints bound the path from p3
to the selects to 1.8 ns, which keeps the clocks' 0.2 ns setup uncertainty
as margin. In the same flow run that path took 1.65 ns at the slow corner
(0.15 ns of slack, read with OpenROAD's report_checks from the run's routed
database): 0.60 ns of p3 clock tree, 0.67 ns of term register and the mux.
With the t2 terms decoded behind their registers instead, it took 2.68 ns.
Between the a1 decision and p3's fall the t2 selects decode the new reading
with the terms of the period before, which no switch acts on before p4. The
t2 select lead of the transistor benches is therefore set by p3's fall now;
no transistor bench has run with this logic yet.

Synthesis builds an XOR with the chop bit and then an AND or NOR from the
plain decision equations, and those paths took 0.82 to 1.02 ns at the slow
corner. A kit mux for each select, sized up to mux2_4 by the repair, took
0.85 to 1.00 ns, because its select input is slow. The select's NAND gates
and inverter are therefore modules marked keep_hierarchy, so that synthesis
cannot merge them back, and s(a1) is read behind the select's own inverter
so that the t1 term registers add no load to ca1. With the SR latch's
0.84 µm NANDs, timed as nand2_1, the same routed netlist missed the bound by
0.02 ns in a `signoff sim` of the flow bench, so the latch's NANDs are now
1.68 µm and the constraints drive the comparator inputs from a nand2_2. The
comparator's offset sigma stayed 4.45 mV over 30 samples at tt.

In the same flow run the logic's power at the sine run's activity is 80.5 µW
at the slow corner and 114.5 µW at the fast corner (1.95 V, −40 C), from the
flow's power report of the routed netlist with parasitics. The `.ci/run`
above gave 67.7 and 96.4 µW before the guards. The comparator outputs toggle
0.97 (cx), 0.45 (ca1) and 0.40 (ca2) times per period in a run of the
difference equations on the sine bench's input (336 clocks of the −1 dBFS
250 kHz sine, with its reset clocks run as normal ones). The guards, read
as residues beyond 0.9 VR in that run, toggle 0.012 times per period (g1n,
g2p, g2n) or never (g1p). p2, p3 and p4 toggle twice per period and rst_n
stays high. The bench prints the higher figure as power_uw, which no row
judges.

Both planted logic faults were run with `signoff sim signoff/ishvane.toml
logic --out build/signoff/logic` on a patched copy of the tree after `make
build deps`. With the terms of t1p and t1n exchanged the logic bench read
5472 differing samples, and with the guard terms dropped it read 1140, so
the row logic_failures catches both. The reset test read no unknown output
in either copy.

### Model and agreement

The model bench (`ishvane/model_bench.py`) measures the blocks at its corner
on the same netlists as the rows above, writes them to `blocks.json` in its
run folder and runs the model (`ishvane/model.py`) with them. The agreement
bench runs the sine bench at five DC inputs on the transistors and the model
with its own block benches at the same inputs. The figures come from the
same `.ci/run` as the table above.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| sndr (model, lower of bins 17 and 255, dB; row ≥ 62) | 65.5 | 65.6 | 62.5 | 65.5 |
| sndr_bin255_db (model) | 68.0 | 67.4 | 66.8 | 67.3 |
| sndr_stretch (≥ 66, printed only) | missed | missed | missed | missed |
| residue_pct (model) | 99.1 | 98.3 | 95.8 | 99.8 |
| gain1_db (extracted OTA1, least over ±VR) | 65.7 | 65.9 | 62.2 | 66.4 |
| tau1_ns (integrator 1, effective, from its transient) | 3.48 | 3.92 | 5.10 | 2.64 |
| noise_estimate_dbfs (in band, kT/C plus the OTA estimate) | −72.6 | −74.4 | −72.3 | −72.7 |
| agreement (% of full scale; row ≤ 0.5) | 0.124 | 0.078 | 0.028 | 0.201 |

The sndr row is met at every corner, and the stretch row at none.
Bin 17 is the lower at every corner, because the residue leak of integrator
1, (CS + CD)/(CI A), enters unshaped and its harmonics fall in band for a
low tone. The agreement row is met at every corner. The largest errors are
at ±0.8 FS (at tt +0.105% at −0.8 FS, −0.014% at +0.01 FS, −0.124% at
+0.8 FS), so what remains is mostly a gain difference of about 0.14% at tt
and 0.21% at ff_cold. The first agreement bench missed the row at tt and
ff_cold (0.562 and 0.672%), because the block bench's fit had no term for
the input step that couples into a holding integrator;
`doc/failures.rst` gives the analysis.

The model carries the overrange guards, each integrator's input offset
and the x comparator's unchopped error (see Model parameters), and the
figures above are with them. An earlier model bench at tt with them
(`signoff sim signoff/ishvane.toml model --corner tt --out
build/signoff/model_tt`, extracted integrator 1, 2026-12-23) gave an sndr
of 65.1 dB, and its blocks give 65.9 dB without the guards. The guards change t1 in 170 of
the 16384 clocks at bin 17, which moves the residues and so the noise
record, but not the output. Over twelve noise seeds the mean is 65.2 dB
with the guards and 65.1 dB without, each with a spread of about 0.4 dB.

The residue check in `tests/test_model.py` (`ishvane/residue_check.py`)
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
beside the check that gates nothing. The check takes about 25 s, and `make
model_review` prints it too. The older test of 24 mV on all three
comparators at every sign stays a listed miss: with the guards it reaches
1.116 VR at 0.00003 FS.

The planted circuit fault `tests/faults/nmos_cascode_minimum_length.patch`
(the OTA's NMOS cascodes at minimum length) lowers the least OTA1 gain to
about 49 to 51 dB and fails the sndr row. The datasheet
(`doc/datasheet.rst`) gives the curves and every figure with its source.

### Crossings

Each block's shortest bench was run once, outside CI, where the
specification's ranges cross outside the signed-off corners (`make
crossings`, extracted cells as above, 2026-12-23). Every row holds there. These runs predate the
rebuilt selects of the logic and the 1.68 µm NANDs of the comparator's SR
latch, and were not rerun after them.

| Crossing | ota_phase_margin (deg) | cmfb_phase_margin (deg) | ota_gain (dB) | comparator_offset (sigma, mV) | startup (clocks) | wrong_decisions_startup |
|---|---|---|---|---|---|---|
| ss, 1.7 V, -20 C, passives low | 62.4 | 82.1 | 65.8 | 4.61 | 6 | 0 |
| ff, 1.7 V, 110 C, passives low | 66.3 | 85.9 | 62.0 | 4.50 | 4 | 0 |
| ff, 1.9 V, -20 C, passives high | 64.7 | 83.1 | 65.3 | 4.41 | 5 | 0 |

At the slow, cold crossing the comparator resolves 1 mV in 1.67 to 1.86 ns,
over the 1.5 ns that the clock budget allows at ss_hot, and OTA1's
integrate tau is 1.96 ns at the fast, hot crossing. Neither is a row, and
the start-up and phase-margin rows hold there.

### Mismatch where telemetry idles

`make dc_mismatch` runs the whole modulator with the guards at tt, 16 clocks
of reset and 320 clocks, at 0 and at +0.7 mV DC, once without mismatch and
on eight fixed-seed mismatch samples of every transistor at each input, with
the cells as in the Results (integrator 1's drawn cells extracted, the
comparators, guards, their reference and integrator 2 from their
schematics). The runs at 0 mV and the run without mismatch
at +0.7 mV were made niced beside the clean-clone `.ci/run` of 280a8fa
(2026-12-24); the eight mismatch samples at +0.7 mV were made on e94d0aa,
whose circuit and benches are the same, with `signoff sim
benches/dc_mismatch.toml sine --corner tt_dc_small --samples 8 -j 8`
(2026-12-24, about 2,050 CPU-seconds a run). All 18 runs are recorded.
The target also repeats the run without mismatch at +0.7 mV once at each
corner, because the main configuration's residue_small_dc row asks for it.

| Run | Residue peak (% of VR) | Mean decimated error (% of full scale) | Wrong decisions |
|---|---|---|---|
| 0 mV, no mismatch | 82.5 | +0.004 | 0 |
| 0 mV, mismatch seed 1 | 101.9 | +1.580 | 0 |
| 0 mV, mismatch seed 2 | 100.8 | +0.885 | 0 |
| 0 mV, mismatch seed 3 | 100.2 | -0.244 | 0 |
| 0 mV, mismatch seed 4 | 101.2 | +2.079 | 0 |
| 0 mV, mismatch seed 5 | 85.9 | +0.191 | 0 |
| 0 mV, mismatch seed 6 | 100.1 | +0.603 | 0 |
| 0 mV, mismatch seed 7 | 78.2 | -0.193 | 0 |
| 0 mV, mismatch seed 8 | 100.9 | -0.146 | 0 |
| +0.7 mV, no mismatch | 100.5 | +0.063 | 0 |
| +0.7 mV, mismatch seed 1 | 102.3 | +1.578 | 0 |
| +0.7 mV, mismatch seed 2 | 100.6 | +0.886 | 0 |
| +0.7 mV, mismatch seed 3 | 100.3 | -0.260 | 0 |
| +0.7 mV, mismatch seed 4 | 101.8 | +2.080 | 0 |
| +0.7 mV, mismatch seed 5 | 100.4 | +0.172 | 0 |
| +0.7 mV, mismatch seed 6 | 100.4 | +0.594 | 0 |
| +0.7 mV, mismatch seed 7 | 79.8 | -0.214 | 0 |
| +0.7 mV, mismatch seed 8 | 78.8 | -0.142 | 0 |

The residues stay inside the span in all 18 runs (at most 102.3% of VR, no
wrong decision). The mean errors of the mismatch samples, -0.26 to +2.08% of
full scale at either input and within 0.03% of each other between the two
inputs of one seed, are the integrators' input offsets (`make integrator_mismatch`: sigma 4.42
and 4.12 mV), which nothing chops; they are listed in `signoff/pending`.

The plot below was drawn by `make plots` from the tt sine run of `make sine`
on the schematic netlists before the layout (residue peak 93.6% of VR, match
error 0.045% of full scale, 1.70 mW). Over these twelve clocks both residues
stay inside ±VR, every shift of t1 or t2 moves the residue by one step, the
output code Y follows, and the chop bit alternates every clock.

![Residues, shift decisions, output code and chop bit over twelve clocks of the sine bench](doc/sine_waveforms.png)

## Layout

Integrator 1's leaf cells and the bias mirrors are drawn in Magic by one script,
`layout/integrator1.tcl`, from the kit's own device generators. `ota` and
`switches` serve integrator 2 as well; `caps2` stays schematic. Each cell is a
row of devices under a channel of metal4 tracks, one track per net, and every
terminal rises to its track on metal3 from a slot of its own. `caps1` keeps the
schematic's common-centroid matrix of 7.76 um units inside a ring of shorted
dummies, and each of CS, CD and CI has one unit in every row. The OTA's input
pair is split into single fingers in ABBA order. The OTA's tracks are ordered
by hand so that the CMFB clocks run beside vdd, with the wide vss track between
them and the refresh capacitors' plates. Every port is labelled on metal, and
so are the OTA's nets `foldp`, `foldn` and `vctrl`. The large OTA devices have
few, long fingers (up to 32 um), because every drawn finger is a device of
its own in the extracted netlist.
`signoff/integrator1.toml` holds these cells to DRC (KLayout and Magic), LVS
and the extracted phase-margin row, and plants one layout fault (a CI unit
wired to the wrong side), which LVS catches. `signoff/ishvane.toml` gives the
same cells their layouts, extracted with capacitance only.

| Cell | Area (um²) | Wiring (fF) | DRC | LVS |
|---|---|---|---|---|
| caps1 | 12,740 | 611 | clean | match |
| switches | 55,393 | 2,103 | clean | match |
| ota | 33,711 | 1,654 | clean | match |
| bias | 741 | 49 | clean | match |

These are the figures of the `.ci/run` above. `integrator1_core` places caps1,
the switches and the OTA and draws the wires between them. It is drawn for the
plot and the area only, and is not checked by signoff; its bounding box is
1,018 x 169 um.

![Layout of integrator 1 with caps1 and the bias mirrors](doc/integrator1_layout.png)

The plot is drawn by `make layout_plot` from the GDS files of `make layout`.

## Interface

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | differential input about VCM, from a 1 kΩ source per side |
| refp, refn | in | references, VCM ± 0.3 V (VR = 0.6 V differential) |
| vcm | in | output common mode and DAC mid level, VDD/2 |
| vcmi | in | summing-node common mode, 0.5 V |
| ibias | in | 20 µA drawn out of the pin by the bias generator |
| p1 p1e p2 p2e p3 p3e p4 p4e | in | non-overlapping phases and their early versions |
| s1, s2 | in | comparator and guard strobes |
| rst_n | in | clears the codes at once and the chop state at the next fall of p4; decisions stay live |
| y3 y2 y1 y0 | out | output Y = 2y, two's complement, MSB first, loaded at the rise of p2 and read at 62.0 ns by the benches |
| vdd, vss | supply | 1.7 to 1.9 V |

| Signal | High from (ns) | High to (ns) |
|---|---|---|
| p1, p1e | 0.0 | 12.0, 11.7 |
| s1 | 12.3 | 28.0 |
| p2, p2e | 15.8 | 30.5, 30.2 |
| s2 | 30.8 | 46.0 |
| p3, p3e | 31.5 | 44.5, 44.2 |
| p4, p4e | 46.5 | 61.5, 61.2 |

The period is 62.5 ns. Every phase comes from a 50 Ω source with 0.1 ns edges.

## Tools

The project needs the SKY130 kit (sky130A under `$PDK_ROOT`), ngspice 45 with
XSPICE and d_cosim, Verilator, Icarus Verilog, OpenROAD-flow-scripts under
`$FLOW_HOME` with Yosys (slang built in) and OpenROAD, xschem, Magic, Netgen,
KLayout and its Python module,
GNU make, Python 3 with numpy, scipy, matplotlib and pytest, and the sign-off
command `signoff`. `signoff run signoff/ishvane.toml` judges every row of the
specification at every corner, and `signoff run signoff/integrator1.toml` the
drawn first integrator; only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.

## Use

On a fresh machine with those tools, two commands do everything, set-up
included:

```
make sine    # builds the netlists and the logic, runs the sine bench at tt and prints its figures
make test    # builds, runs signoff run on both configurations, prints the CPU table, then the Python tests
```

`make startup`, `make ota_loop`, `make ota_gain`, `make comparator` and
`make logic` run the other benches at tt, `make reset_test` runs the reset
test alone, `make flow` runs the flow bench, `make model` and `make
agreement` run those benches at tt, and `make plots` and `make
transistor_spectrum` redraw `doc/sine_waveforms.png` and
`doc/transistor_spectrum.png` from the last `make sine` (or from
`SINE_RAW=path`). `make model_spectra` runs the model bench at the four
corners and draws `doc/model_spectrum.png`, `make model_sweep` draws
`doc/sndr_vs_level.png` (with `BLOCKS=path/blocks.json` for a corner's
blocks, ideal blocks otherwise), and `make model_review` prints the model's
residue check over 1000 random dies with and without the guards, the worst
sign combination of 3-sigma offsets, its SNDR with DAC step asymmetry and its
SNDR against OTA gain. `make guard` runs the guard bench at tt.
`.ci/run` installs what it uses and calls `make test`, then prints
`signoff/pending`.

`make layout` writes the GDS files into `build/layout/` (`make build` does it
first), and `make layout_plot` redraws `doc/integrator1_layout.png`.
`make extracted` (part of `make build`) extracts each drawn cell with Magic
and merges its parallel fingers into `build/extracted_merged/`, the netlists
that both configurations simulate. `make crossings`, `make dc_mismatch` and
`make integrator_mismatch` run the records of the Results section that CI does
not (`benches/crossings.toml`, `benches/dc_mismatch.toml` and
`benches/integrator_mismatch.toml` add their corners and rows to the main
configuration); the whole-modulator mismatch run takes about an hour on eight
cores.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| `benches/sine.sp` | modulator, 16 clocks of reset, then 320 clocks of a −1 dBFS 250 kHz sine (parameters amplitude and dc) | residue_pct, match_error_pct, mean_error_pct, power_mw, dac_select_lead_ns, wrong_decisions |
| `benches/startup.sp` | modulator from a 1 µs supply ramp with every node at 0 V, 64 clocks | settle_clocks, wrong_decisions |
| `benches/ota_loop.sp` | loop gain of both OTAs with the bias cell, in integrate, hold with the next stage and hold with the lightest load, differential and common mode | pm_deg, cm_pm_deg |
| `benches/ota_gain.sp` | DC gain of both OTAs with the bias cell, holding a switched-capacitor charge, over 0.1 V steps of a ±0.6 V differential output | ota1_gain_db, ota2_gain_db, gain_db |
| `benches/comparator.sp` | one mismatch sample of the StrongARM, coarse and fine input ramps | offset_mv |
| `benches/guard.sp` | one mismatch sample of the guard with its reference divider fed from 50 Ω references, coarse and fine ramps about 0.54 V differential, then 1 mV past the trip point | offset_mv (trip point less the divider's gp − gn), threshold_vr, resolve_1mv_ns |
| `ishvane/logic_bench.py` | the logic through d_cosim for 2002 clocks against the reference in `ishvane/logic_reference.py` | failures, clocks, and the count of each guard rule (not judged) |
| `benches/logic_reset.sv`, `ishvane/reset_test.py` | the logic in Icarus for 400 clocks of random comparator and guard bits, with rst_n low at the start and in 12 pulses asserted at random instants | unknown_outputs, reset_checks |
| `ishvane/flow_bench.py` | Verilator lint, then the stock OpenROAD flow on sky130hd from `flow/config.mk` and `flow/constraint.sdc`, and KLayout DRC of the final GDS | violations, route_drc, antenna_nets, klayout_drc, electrical, setup_slack_ns, hold_slack_ns, power_uw |
| `ishvane/model_bench.py` | the ota_gain and comparator decks, a 22-clock transient of both integrators, an AC and `.noise` run of both in their integrate configuration, then the model at −1 dBFS on bins 17 and 255 | sndr_db, sndr_bin17_db, sndr_bin255_db, residue_pct, gain1_db, gain2_db, tau1_ns, tau2_ns, dac1_asymmetry_ppm, dac2_asymmetry_ppm, offset_mv, noise_estimate_dbfs |

The residue is the differential OTA output at the end of every phase of the
sine run, in percent of VR. The match error is the peak of
|sinc3(Y/2) − sinc3(x delayed one clock)| in percent of full scale, with both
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
is `ishvane/`, with its tests in `tests/`.

The logic bench drives the logic subcircuit of `spice/logic.spice`, with the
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
rejected of 955,275 tried in the `signoff sim signoff/ishvane.toml logic --out
build/signoff/logic` of the logic with the guards). Every output is read at a
settled instant of every clock and compared with a reference that follows the
difference equations and decision rules of the plan, guards included.

| Output | Read at (ns into the period) |
|---|---|
| t1p, t1n | 15.5 |
| t2p, t2n, chop | 46.0 |
| y3, y2, y1, y0 | 62.0 |

The first two clocks are not compared, because chop and the held a1 reading
stay unknown until p4 has fallen once in reset (design review R15). The bench
prints failures, the count of differing samples, and clocks, the count of
clocks compared. Beside them it prints, without a row, how many compared
clocks each guard rule decided: a t1 or t2 guarded shift of either sign, an a2
guard held back by the opposite a1 guard of either sign, and a pair of
contradicting guards on a1 or a2. That run gave failures 0 over 2000 clocks,
with 80 and 87 guarded t1 shifts up and down, 91 and 85 guarded t2 shifts, 26
and 32 held-back a2 guards, and 40 and 32 contradicting pairs on a1 and a2.

The reset test compiles the logic and `benches/logic_reset.sv` with Icarus
(`iverilog -g2012`, seed 1). Every comparator and guard bit changes at a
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

The flow runs OpenROAD-flow-scripts from `$FLOW_HOME` in the bench's own run
folder (`build/flow` when it runs outside signoff) with `flow/config.mk`,
reading the RTL through Yosys's slang front end. The SDC is written from the
clock table. p2, p3 and p4 are clocks on their ports, and p1, s1 and s2 are
virtual clocks. The s1 and s2 clocks are shifted to the latest comparator
decision (1.8 ns after the strobe), so that the comparator-to-DAC-select
paths can be bounded by `set_max_delay 0.6` alone. Each guard input has the
input delays and the nand2_2 driver of the comparator it strobes with. The
selects' registered terms are bounded to 10 ns from p4 and to 1.8 ns from p3.
Both corners
(`sky130_fd_sc_hd__ss_100C_1v60` and `sky130_fd_sc_hd__ff_n40C_1v95`) are
repaired, the SDC sets 5% early and late derates on cells and nets, and it is
read again before timing repair once the clock tree is built. Port buffers
are left out, because the comparators' latches drive the logic and the logic
drives the switch drivers directly. Before the flow, Verilator lints the RTL
with `-Wall`. Two warnings are waived in `flow/lint.vlt`, each for the named
signal or modules in that file only. SYNCASYNCNET on rst_n is waived because
rst_n clears the codes at once and chop only at the fall of p4 (design
review R14), and DECLFILENAME is waived for the select's modules, which share
the logic's file.

The bench reads the detailed router's DRC report (`5_route_drc.rpt`, checked
against the router's last count in its log), the last antenna check after
routing (`drt_antennas.log` and its count in the routing log), KLayout's DRC
database of the final GDS (`6_drc.lyrdb`, from the flow's `drc` target) and
`ishvane_final.rpt`, which `flow/final_report.tcl` writes at the end of the
flow with the worst setup and hold slack of each corner over every path
group, the slew, capacitance and fanout violation counts and the power report
of each corner. violations is the sum of the routing DRC, antenna nets,
KLayout DRC and electrical counts. A missing report, a line the parser does
not know or a missing corner fails the bench.

### Model parameters

The model bench writes its decks into the run folder, runs each with a plain
`ngspice -b` on one thread, and writes the parameters it found to
`blocks.json` there. Every deck includes `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`, so the extracted ota, switches, caps1 and bias and the
schematic StrongARM and caps2 are those of the rows. A deck that exits with
an error, prints an ngspice error, or leaves a figure unprinted or printed
twice stops the bench with a non-zero exit.

| Parameter | Source |
|---|---|
| gain | least gain over ±VR from the body of `benches/ota_gain.sp` |
| sampled | (CS + CD)/CI, from the capacitors measured by AC at the corner; the leak is sampled/gain |
| drift | the constant term of the same clock-to-clock fit as the DAC levels, which is the integrator's input offset |
| x_error | the input pins less the source at the s1 strobe of the same transient, at zero input |
| guard_threshold, guard_offsets | 0.9 VR, the nominal threshold, with no offset; no guard bench feeds the model yet |
| tau, slew | integrate phases of the integrator transient (below) |
| dac_plus, dac_minus, input_gain, feedthrough | the same transient, clock to clock |
| noise | 8kT/C a sample from CS (measured by AC in a spare capacitor array at the corner's temperature), plus the estimate of the OTA's own noise |
| swing | 1.1 VR, the budget's linear swing; the gain bench covers only ±VR |
| offsets | offset of one StrongARM by `benches/comparator.sp`'s ramps, the same for all three comparators |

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
each phase's shortfall at the end of its window. Because the DAC charge
arrives later than the input charge, no single law fits every phase, so tau
is an effective time constant (3.38 ns for integrator 1 at tt, where the
tail alone settles with 2.47 ns). The DAC levels and input gain come from a
least-squares fit of the residue change from one integrate phase's start to
the next, with the model's own shortfall added back so that it is not
counted twice. The change therefore includes what the residue picks up
while it is held, and the fit has a term for the step from one clock's input
to the next: the input changes at 40 ns, while the stage holds, and a share
of that step couples into the held residue (feedthrough, −0.0038 for
integrator 1 at tt). Without that term the fit put the coupling into the
input gain, 0.6% too high, and the agreement row was missed (see
`doc/failures.rst`). The model adds the feedthrough times each stage's
input change before the stage integrates, so a DC input leaves it out.
A leak term is fitted with them and printed, but the model
takes its leak from the gain bench and (CS + CD)/CI. The feedback factor,
CI over the whole summing-node capacitance from an AC ratio at 10 MHz, is
printed too.

The OTA noise is an estimate. ngspice has no periodic noise analysis, so
`.noise` runs with the integrator held in its integrate phase (static
phases, summing nodes biased through kit resistors, the CMFB control node
held by a 1 nS servo). The output noise densities of the OTA's own devices
are summed and integrated from 100 kHz to 10 GHz, with the density held flat
below 3 MHz, where the bias resistors raise the noise gain. The result is
referred to the input through the measured input gain.

The x comparator reads the input pins after the sampling switch has
opened, and the chopper behind them cannot remove what differs from the
source. The transient takes pins less source at 12.3 ns in each measured
clock and fits a line against the input. At tt its intercept is −0.232 mV
and its slope 0.27% of the input, and the clocks range from −1.06 to
+0.53 mV. By 12.45 ns the comparator's own kickback, which follows its
decision, moves the pins by 1 to 7 mV.

`make integrator_mismatch` runs the integrator transient alone
(`ishvane/integrator_bench.py`) on eight fixed-seed mismatch samples at
tt, with the extracted cells as above (2026-12-23). The bench refuses a
transfer fit where a residue leaves the 1.1 VR swing or the fit misses by
more than 1% of VR. Over the open-loop sequence a large offset of
integrator 1 piles up in a2, so the bench then runs the sequence again
with integrator 1's offset cancelled at the input. Five of the eight
samples took that second run, and their offsets moved by at most 0.06 mV
but one. That one is integrator 2 of seed 7, which an earlier run of the
same samples, made before the bench refused such fits, read as −72.9 mV
with a2 at 2.8 VR and a misfit of 0.15 VR; the second run gives +2.34 mV. The input
offsets spread with σ = 4.42 mV for integrator 1 (−10.41 to +3.82 mV)
and 4.12 mV for integrator 2 (−4.39 to +8.90 mV), both over the 2 mV
budget, and the run's two rows report the miss.

## CPU time

Every ngspice run is single-threaded, and every bench prints its CPU time as
cpu_s: a deck from its control section (`ishvane/cpu.py` reads the ngspice
process's user and system time from /proc), a command bench for itself and
the simulators it waited for. `scripts/cpu_table.py` sums them by bench and
corner at the end of `make test`. It reads only each run's own log, so the
block benches inside the model and agreement benches are counted once, and
it leaves out signoff's own netlisting, extraction, DRC and LVS, the build
and pytest.

The clean-clone `.ci/run` of 458916a passed after 80 minutes of wall time
(31,258 s user and 125 s system, `/usr/bin/time`), with nothing else
running on the eight cores. Its benches printed these CPU-seconds:

| Bench | tt | ff_cold | ss_cold | ss_hot | tt at +0.7 mV DC | Sum |
|---|---:|---:|---:|---:|---:|---:|
| integrator1 ota_loop | 57 | 48 | 46 | 48 |  | 198 |
| ishvane agreement | 4477 | 3096 | 4456 | 3251 |  | 15279 |
| ishvane comparator | 168 (30 runs) |  |  |  |  | 168 |
| ishvane fault logic_guards_dropped: logic | 110 |  |  |  |  | 110 |
| ishvane fault logic_t1_swapped: logic | 113 |  |  |  |  | 113 |
| ishvane fault nmos_cascode_minimum_length: model | 254 | 262 | 243 | 254 |  | 1014 |
| ishvane fault pmos_cascode_on_load_bias: ota_gain | 27 | 27 | 24 | 31 |  | 109 |
| ishvane flow | 143 |  |  |  |  | 143 |
| ishvane guard | 145 (31 runs) | 5 | 6 | 6 |  | 163 |
| ishvane logic | 154 |  |  |  |  | 154 |
| ishvane model | 328 | 315 | 332 | 302 |  | 1277 |
| ishvane ota_gain | 37 | 45 | 41 | 42 |  | 165 |
| ishvane ota_loop | 67 | 53 | 53 | 57 |  | 229 |
| ishvane sine | 2325 | 2334 | 2250 | 2090 | 1660 | 10658 |
| ishvane startup | 329 | 347 | 331 | 331 |  | 1338 |

They add up to 31,118 s (518.6 CPU-minutes), 2.6 times the 200
CPU-minutes that let CI finish within 120 minutes on a 2-core machine. The
miss is listed as ci_time in `signoff/pending`, with four attempts in
`doc/failures.rst`. The same decks printed up to a third less in the
clean-clone `.ci/run` of 280a8fa, beside a niced make target: 1,461 to
1,584 CPU-seconds a sine run with the tone against 2,090 to 2,334 here, and
2,806 for the agreement at tt against 4,477, while the agreement at ff_cold
and ss_hot took about the same (3,270 and 3,364). The CPU-seconds of one
run spread that much on this machine from one CI to the next. Alone on the idle machine
after that CI (`signoff sim signoff/ishvane.toml sine --corner tt -j 1` on
458916a), the sine run at +0.7 mV DC took 1,332 CPU-seconds against 1,660
in the CI, a fifth less; at that rate the whole CI would still need about
415 CPU-minutes. The merged
extraction took a 40-clock tt sine run from 143.3 to 104.4 CPU-seconds
(`signoff sim ... sine --corner tt --at clocks=40`, both runs together).

The agreement bench runs one corner at a time (a lock file in `build/`),
with its five DC runs in parallel. A corner's wait counts against its
time-out, which is 90 minutes; the sine bench's is 100.

## Files

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells: `ota`, `bias`, `strongarm`, `guard`, `guard_reference`, `switches`, `caps1`, `caps2` |
| `spice/` | `integrator.spice` (both stages), `modulator.spice` and `logic.spice` (d_cosim and its bridges) |
| `rtl/` | `ishvane_logic.sv` and the d_cosim wrapper `ishvane_cosim.v` |
| `flow/` | the OpenROAD flow's configuration, SDC, post-tree and final-report scripts, and the Verilator lint waiver |
| `benches/` | ngspice benches, the logic's reset testbench, and the configurations of `make crossings`, `make dc_mismatch` and `make integrator_mismatch` |
| `ishvane/` | difference equations, raw-file reader, measurements, the logic bench with its reference, the reset test's runner, the flow bench, the model (`model.py`), its block benches (`blocks.py`, `model_bench.py`), the integrator mismatch bench (`integrator_bench.py`), the model's residue check over random dies (`residue_check.py`), the agreement bench, the merge of the drawn cells' extracted fingers (`extraction.py`) and the CPU figure that every bench prints (`cpu.py`) |
| `layout/integrator1.tcl` | Magic script that draws caps1, switches, ota, bias and integrator1_core |
| `layout/extract.tcl` | Magic script of the flat extraction of one drawn cell, which `make extracted` merges with `ishvane/extraction.py` |
| `scripts/plot_sine.py` | draws `doc/sine_waveforms.png` from a sine run |
| `scripts/plot_transistor_spectrum.py` | draws `doc/transistor_spectrum.png` from a sine run |
| `scripts/cpu_table.py` | the table of the CPU time that each bench printed, by corner (`make cpu_table`, and at the end of `make test`) |
| `scripts/model_sweeps.py` | the model's level sweep, corner spectra and review figures (`doc/sndr_vs_level.png`, `doc/model_spectrum.png`) |
| `scripts/plot_layout.py` | draws `doc/integrator1_layout.png` from the GDS files |
| `signoff/` | sign-off configurations (`ishvane.toml`, `integrator1.toml`), the locked limits and the pending list |
| `tests/faults/` | planted faults, applied by signoff to a copy |
| `doc/` | datasheet, design review table, design failures, plots |
