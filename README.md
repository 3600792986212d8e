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
            └────────┴───────► ishvane_logic ◄────────────────┘     │
                               decisions, D1, D2, quantizer adder,  │
                               chop ──► every comparator's chopper  │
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

## Results

The figures below come from one `.ci/run` on a clean clone of this revision
(its `signoff run signoff/ishvane.toml` and `signoff run
signoff/integrator1.toml`, 2026-12-23). Every whole-circuit run and every
OTA bench simulates the extracted netlists of the drawn cells (ota,
switches, caps1 and bias, capacitance only), with the StrongARM and caps2
from their schematics; signoff labels such mixed runs "met on the
schematic". The comparator offset comes from the StrongARM's schematic.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | State |
|---|---|---|---|---|---|---|
| residue (peak held residue, % of VR) | ≤ 110 | 99.5 | 99.0 | 94.5 | 95.3 | met |
| match (% of full scale) | ≤ 1.5 | 0.198 | 0.332 | 0.612 | 0.179 | met |
| power (mW) | ≤ 8 at tt | 1.74 | 1.58 | 1.64 | 1.85 | met |
| dac_select_lead (ns) | ≥ 0 | 2.41 | 2.15 | 2.09 | 2.67 | met |
| wrong_decisions, sine (clocks) | ≤ 0 | 0 | 0 | 0 | 0 | met |
| startup (clocks) | ≤ 32 | 5 | 7 | 4 | 5 | met |
| wrong_decisions_startup (clocks) | ≤ 0 | 0 | 0 | 0 | 0 | met |
| ota_phase_margin (deg) | ≥ 60 | 64.5 | 62.9 | 64.9 | 64.1 | met |
| cmfb_phase_margin (deg) | ≥ 45 | 82.5 | 79.5 | 79.6 | 86.6 | met |
| ota_gain (least of both OTAs over ±VR, dB) | ≥ 60 | 65.3 | 65.7 | 62.2 | 65.4 | met |
| comparator_offset (sigma, mV, 30 samples) | ≤ 8 | 4.45 | | | | met |
| logic_failures (differing output samples, 2000 clocks) | ≤ 0 | 0 | | | | met |

`signoff/integrator1.toml` gives SIGNOFF PASS in the same run: DRC clean,
LVS match, its layout fault caught, and the extracted phase-margin row met
at 62.9 to 64.9 deg. The circuit fault of `signoff/ishvane.toml` (the PMOS
cascode gates on the load bias) is caught by the ota_gain row.

The match error is three to twelve times the schematic's (0.041 to
0.055% of full scale before the layout), and the mean decimated error of
the sine runs is 0.11 to 0.15% of full scale against -0.005% on the
schematic. The extracted OTA1 settles more slowly than its budget
(tau = 2.00 ns at ss_hot from the loop-gain bench, against 1.7 ns), which
accounts for the largest error at ss_hot. Both are listed in
`signoff/pending` as ota1_settling and described in `doc/failures.rst`.

The logic bench has no corners. The rows of the specification that have no
bench yet (the model's SNDR and the model-to-transistor agreement), the
planted circuit fault that moves a model figure and the datasheet are listed,
with their reasons, in `signoff/pending`.

### Logic reset test and flow

These figures come from one `signoff sim signoff/ishvane.toml logic` and one
`signoff sim signoff/ishvane.toml flow` of this revision, not from the
`.ci/run` above. The transistor benches have not been run since the selects
were rebuilt as described below. The logic's outputs are the same functions
of its inputs and registers as before, and they change at the same instants.

| Row | Limit | Figure | State |
|---|---|---|---|
| logic_failures (differing output samples, 2000 clocks) | ≤ 0 | 0 | met |
| logic_unknowns (X or Z output bits, 1584 checks) | ≤ 0 | 0 | met |
| flow_violations (routing DRC, antenna nets, KLayout DRC, slew, capacitance and fanout) | ≤ 0 | 0 | met |
| setup_slack (ns, worst of slow and fast) | ≥ 0 | 0.05 | met |
| hold_slack (ns, worst of slow and fast) | ≥ 0 | 0.34 | met |

The setup slack is set by the four comparator-to-DAC-select paths, which the
constraints bound to 0.6 ns. Each select is a NAND-NAND mux whose select
input is the comparator output. Its data inputs are the decision for either
comparator level, with the chop bit and the held sign already folded in, so
they settle long before the strobe. The t1 terms are registered on the fall
of p4 with the chop and s(a1) of the next period, and the t2 terms are
decoded from the chop and held a2 registers. At the flow's slow corner
(ss, 1.60 V, 100 C, with the 5% derate) the four paths take 0.54 to 0.55 ns,
a nand2_1 and a nand2_4 behind the inv_1 that stands for the comparator's
SR latch. At the fast corner (ff, 1.95 V, −40 C) they take 0.20 ns. The same
routed netlist times at 0.29 to 0.30 ns on the kit's typical library
(tt, 1.80 V, 25 C) and at 0.44 ns on its slow library at 1.76 V and −40 C.
Every other path meets at both corners, and the tightest of them, the a2
reading into Y's register on the rise of p2, has 0.31 ns of slack at the
slow corner.

Synthesis builds an XOR with the chop bit and then an AND or NOR from the
plain decision equations, and those paths took 0.82 to 1.02 ns at the slow
corner. A kit mux for each select, sized up to mux2_4 by the repair, took
0.85 to 1.00 ns, because its select input is slow. The select's NAND gates
and inverter are therefore modules marked keep_hierarchy, so that synthesis
cannot merge them back, and s(a1) is read behind the select's own inverter
so that the t1 term registers add no load to ca1. Note that the margin is
small. The SR latch's output stage is a NAND of 0.84 µm devices, and with
nand2_1 instead of inv_1 as the driving cell the same routed netlist misses
the bound by 0.02 ns.

The logic's power at the sine run's activity is 68.3 µW at the slow corner
and 97.2 µW at the fast corner (1.95 V, −40 C), from the flow's power report
of the routed netlist with parasitics. The comparator outputs toggle 0.97
(cx), 0.45 (ca1) and 0.40 (ca2) times per period in a run of the difference
equations on the sine bench's input (336 clocks of the −1 dBFS 250 kHz sine,
with its reset clocks run as normal ones), p2 and p4 toggle twice per period
and rst_n stays high. The bench
prints the higher figure as power_uw, which no row judges.

The planted logic fault (the terms of t1p and t1n exchanged) was run with
`signoff sim signoff/ishvane.toml logic` on a patched copy after `make build`,
and the logic bench read 4401 differing samples there, so the row
logic_failures catches it. The reset test read no unknown output in that copy.

bench yet (the model-to-transistor agreement, the logic's reset test, the
flow's violations and slack), the remaining planted faults and the datasheet
are listed, with their reasons, in `signoff/pending`.

### Model

The model bench (`ishvane/model_bench.py`) measures the blocks at its corner on
the same netlists as the rows above and runs the model with them. It was run
once at each corner with `signoff sim signoff/ishvane.toml model`
(2026-12-23), not in a `.ci/run`. The model code it ran was a working copy
that is not part of this revision. The sndr row is met only at ff_cold, so it
stays in `signoff/pending`.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| sndr_db (model, lower of bins 17 and 255) | 61.1 | 61.8 | 58.9 | 62.0 |
| sndr_bin17_db (model) | 61.1 | 61.8 | 58.9 | 62.0 |
| sndr_bin255_db (model) | 67.6 | 67.0 | 65.3 | 68.2 |
| residue_pct (model, peak of either integrator) | 98.7 | 98.5 | 96.6 | 99.3 |
| gain1_db (extracted OTA1, least over ±VR) | 65.7 | 65.9 | 62.2 | 66.4 |
| gain2_db (extracted OTA2, least over ±VR) | 65.3 | 65.7 | 64.1 | 65.4 |
| tau1_ns (extracted integrator 1, effective) | 3.38 | 3.83 | 4.97 | 2.55 |
| tau2_ns (integrator 2, effective) | 3.46 | 3.78 | 4.99 | 2.62 |
| dac1_asymmetry_ppm (extracted integrator 1) | −479 | −1107 | −799 | −631 |
| dac2_asymmetry_ppm (integrator 2) | −79 | 137 | −425 | 38 |
| offset_mv (StrongARM schematic, no mismatch) | −0.25 | 0.25 | −0.25 | −0.25 |
| noise_estimate_dbfs (integrator 1, in band, kT/C plus the OTA estimate) | −72.6 | −74.3 | −72.3 | −72.7 |

The loss comes from the OTA gain. The model applies the least gain over the
swing as a residue leak of 1/(Aβ) a clock (2.1e-3 to 3.2e-3 for integrator
1), and that leak enters integrator 1 unshaped. With the OTA gain made ideal
and every other block as measured, the model gives 66.6, 66.2, 65.1 and
66.9 dB at tt, ss_cold, ss_hot and ff_cold. The transients themselves show
a smaller leak for integrator 1 (6.3e-4 to 1.0e-3 a clock), because the OTA
gain is higher near the middle of the swing than at its edge. The in-band
noise estimate is above the −74 dBFS budget except at ss_cold, because the
OTA noise estimate (519 µV rms at the output of OTA1 at tt) exceeds the
kT/C term (244 µV).

The DAC asymmetry is not resolved to the budget's 300 ppm. The largest
residual of the clock-to-clock fit is 1,350 to 2,000 ppm of VR for integrator
1, so the figure is uncertain by about 1,000 ppm. Taking both measured DAC
levels at their mean raises the model's SNDR by 0.2 to 0.7 dB.

At the start of each sampling phase the residue of integrator 1 moves by
1.56% of VR (1.39% at ss_hot) in the direction of the shift of the clock
before, so the shift is that much smaller once the residue is sampled again.
The clock-to-clock fit counts it in the DAC levels.

The circuit fault `tests/faults/nmos_cascode_minimum_length.patch` (the OTA's
NMOS cascodes at minimum length) lowered the least OTA1 gain to 48.9, 50.7,
50.3 and 48.9 dB at tt, ss_cold, ss_hot and ff_cold, and the model SNDR to
46.0, 48.3, 47.8 and 45.8 dB, so it fails the sndr row at ff_cold too, where
the design meets it.

### Crossings

Each block's shortest bench was run once, outside CI, where the
specification's ranges cross outside the signed-off corners (`make
crossings`, extracted cells as above, 2026-12-23). Every row holds there.

| Crossing | ota_phase_margin (deg) | cmfb_phase_margin (deg) | ota_gain (dB) | comparator_offset (sigma, mV) | startup (clocks) | wrong_decisions_startup |
|---|---|---|---|---|---|---|
| ss, 1.7 V, -20 C, passives low | 62.4 | 82.1 | 65.8 | 4.61 | 6 | 0 |
| ff, 1.7 V, 110 C, passives low | 66.3 | 85.9 | 62.0 | 4.50 | 4 | 0 |
| ff, 1.9 V, -20 C, passives high | 64.7 | 83.1 | 65.3 | 4.41 | 5 | 0 |

At the slow, cold crossing the comparator resolves 1 mV in 1.67 to 1.86 ns,
over the 1.5 ns that the clock budget allows at ss_hot, and OTA1's
integrate tau is 1.96 ns at the fast, hot crossing. Neither is a row, and
the start-up and phase-margin rows hold there.

### Mismatch at +0.01 FS DC

`make dc_mismatch` runs the whole modulator at tt with +0.01 of full scale
(6 mV differential) at its input, 16 clocks of reset and 320 clocks, once
without mismatch and on two fixed-seed mismatch samples of every
transistor (seeds 1 and 2), with the extracted cells as above
(2026-12-23).

| Run | Residue peak (% of VR) | Mean decimated error (% of full scale) | Wrong decisions |
|---|---|---|---|
| no mismatch | 99.1 | +0.149 | 0 |
| mismatch, seed 1 | 99.7 | +0.066 | 0 |
| mismatch, seed 2 | 98.8 | +0.578 | 0 |

The residues stay inside the span with mismatch, so the chopped comparators
keep a small DC input from integrating without limit (design review R1). The
mean error of seed 2 lies 0.43% of full scale (2.6 mV at the input) from the
run without mismatch. That is an input-referred offset of the integrators,
which are not chopped; its source has not been analysed.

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
| s1, s2 | in | comparator strobes |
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
make test    # builds, runs signoff run on both configurations, then the Python tests
```

`make startup`, `make ota_loop`, `make ota_gain`, `make comparator` and
`make logic` run the other benches at tt, `make reset_test` runs the reset
test alone, `make flow` runs the flow bench, and `make plots` redraws
`doc/sine_waveforms.png` from the last `make sine`.
`.ci/run` installs what it uses and calls `make test`, then prints
`signoff/pending`.

`make layout` writes the GDS files into `build/layout/` (`make build` does it
first), and `make layout_plot` redraws `doc/integrator1_layout.png`.
`make crossings` and `make dc_mismatch` run the records of the Results section
that CI does not (`benches/crossings.toml` and `benches/dc_mismatch.toml` add
their corners to the main configuration); the mismatch run takes about
25 minutes on 3 cores.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| `benches/sine.sp` | modulator, 16 clocks of reset, then 320 clocks of a −1 dBFS 250 kHz sine (parameters amplitude and dc) | residue_pct, match_error_pct, mean_error_pct, power_mw, dac_select_lead_ns, wrong_decisions |
| `benches/startup.sp` | modulator from a 1 µs supply ramp with every node at 0 V, 64 clocks | settle_clocks, wrong_decisions |
| `benches/ota_loop.sp` | loop gain of both OTAs with the bias cell, in integrate, hold with the next stage and hold with the lightest load, differential and common mode | pm_deg, cm_pm_deg |
| `benches/ota_gain.sp` | DC gain of both OTAs with the bias cell, holding a switched-capacitor charge, over 0.1 V steps of a ±0.6 V differential output | ota1_gain_db, ota2_gain_db, gain_db |
| `benches/comparator.sp` | one mismatch sample of the StrongARM, coarse and fine input ramps | offset_mv |
| `ishvane/logic_bench.py` | the logic through d_cosim for 2002 clocks against the reference in `ishvane/logic_reference.py` | failures, clocks |
| `benches/logic_reset.sv`, `ishvane/reset_test.py` | the logic in Icarus for 400 clocks of random comparator bits, with rst_n low at the start and in 12 pulses asserted at random instants | unknown_outputs, reset_checks |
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
previous s2 for t1, a1 at s2 and a2 at s1 for t2), judged only where both
inputs exceed 50 mV; t1 is read at 20 ns and t2 at 50 ns of the period, and
both selects high always counts. The mean error is the mean of the same
decimated difference as the match error, for DC inputs. The measurement code
is `ishvane/`, with its tests in `tests/`.

The logic bench drives the logic subcircuit of `spice/logic.spice`, with the
same bridges, d_cosim model and 0.1 ns delays as the modulator, from seeded
comparator streams (seed 1). The streams come from a closed-loop run of the
difference equations with a slow sine of 0.9 VR peak as input and 0.02 VR of
noise on every reading, so cx toggles with chop in most clocks. Every decision falls 0.3 to 1.5 ns after its strobe, and in half the clocks the
a2 decision lies within 0.1 ns of the x decision, as the two comparators on s1
do in the modulator. rst_n is low for the first four clocks, from one period
start to another at 35% of the run, and from a random instant of a clock with
chop high at 60 to 80% of the run, each time released at a period start. A
free-running ring of five kit inverters with MIM loads, sharpened by two more,
keeps the time steps short and forces rejected steps (about 245,000 rejected
of 900,000 tried in one `signoff sim signoff/ishvane.toml logic` at seed 1). Every output is read at a settled instant of every clock
and compared with a reference that follows the difference equations and
decision rules of the plan.

| Output | Read at (ns into the period) |
|---|---|
| t1p, t1n | 15.5 |
| t2p, t2n, chop | 46.0 |
| y3, y2, y1, y0 | 62.0 |

The first two clocks are not compared, because chop and the held a1 reading
stay unknown until p4 has fallen once in reset (design review R15). The bench
prints failures, the count of differing samples, and clocks, the count of
clocks compared.

The reset test compiles the logic and `benches/logic_reset.sv` with Icarus
(`iverilog -g2012`, seed 1). Every comparator bit changes at a random instant
0.6 to 1.8 ns after its strobe. rst_n is low from the start to the start of
clock 4, and then in 12 pulses, each asserted at a random instant and
released at a period start one to three clocks later. The held signs of a1
and a2 have no reset (design review R9 and R15), so the checks start once
rst_n has been released and p2 has risen and p4 has fallen at least once.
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
clock table. p2 and p4 are clocks on their ports, and p1, s1 and s2 are
virtual clocks. The s1 and s2 clocks are shifted to the latest comparator
decision (1.8 ns after the strobe), so that the comparator-to-DAC-select
paths can be bounded by `set_max_delay 0.6` alone. Both corners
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
| feedback | CI over the whole summing-node capacitance, from the AC ratio of summing node to output at 10 MHz with the integrator in its integrate configuration |
| tau, slew | integrate phases of the integrator transient (below) |
| dac_plus, dac_minus, input_gain | the same transient, clock to clock |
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
while it is held. A leak term is fitted with them and printed, but the model
takes its leak from gain and feedback.

The OTA noise is an estimate. ngspice has no periodic noise analysis, so
`.noise` runs with the integrator held in its integrate phase (static
phases, summing nodes biased through kit resistors, the CMFB control node
held by a 1 nS servo). The output noise densities of the OTA's own devices
are summed and integrated from 100 kHz to 10 GHz, with the density held flat
below 3 MHz, where the bias resistors raise the noise gain. The result is
referred to the input through the measured input gain.

## CPU time

Every ngspice run is single-threaded. The times below are the wall time of
each run in the `.ci/run` above (from its run folders), on this 8-core machine
with up to eight runs sharing it, all on the extracted cells. They add up to
within 1% of the 7,413 CPU-seconds that `/usr/bin/time` gave for the whole
run.

| Run | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| sine, 336 clocks (s) | 1317 | 1329 | 1261 | 1363 |
| startup, 64 clocks (s) | 212 | 213 | 211 | 220 |
| ota_loop, `signoff/ishvane.toml` (s) | 90 | 88 | 87 | 86 |
| ota_loop, `signoff/integrator1.toml` (s) | 81 | 75 | 74 | 73 |
| ota_gain (s) | 46 | 46 | 46 | 49 |
| comparator, 30 samples (s, in all) | 108 | | | |
| logic, 2002 clocks (s, no corners) | 83 | | | |

The model bench took 188, 187, 178 and 194 s of CPU at tt, ss_cold, ss_hot
and ff_cold in one `signoff sim` each, of which the integrator transient took
130 s and the gain deck 47 s at tt. Its circuit fault reruns it at every
corner (185, 188, 178 and 200 s at tt, ss_cold, ss_hot and ff_cold on a patched copy).
Neither is in the `.ci/run` figures above.

The circuit fault reruns ota_gain at the four corners (59 s of wall time) and
the layout fault reruns LVS (8 s). Outside that run, the logic bench with the
reset test took 91 s of wall time, of which the reset test takes under 1 s,
and the flow bench took 105 s of wall time and 126 CPU-seconds of its child
processes on two cores. The logic fault reruns the logic bench once. The whole `.ci/run` took 25.6 minutes of
wall time and 123.5 CPU-minutes, within the 30-minute aim and the
200 CPU-minutes that let it finish within 120 minutes on a 2-core machine. On
the schematic netlists, before the layout, a sine run took 735 to 860 s; the
extracted cells cost about 1.6 times that. The sine bench's time-out is
100 minutes, so that it is not cut short where fewer cores are shared.

## Files

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells: `ota`, `bias`, `strongarm`, `switches`, `caps1`, `caps2` |
| `spice/` | `integrator.spice` (both stages), `modulator.spice` and `logic.spice` (d_cosim and its bridges) |
| `rtl/` | `ishvane_logic.sv` and the d_cosim wrapper `ishvane_cosim.v` |
| `flow/` | the OpenROAD flow's configuration, SDC, post-tree and final-report scripts, and the Verilator lint waiver |
| `benches/` | ngspice benches, the logic's reset testbench, and the configurations of `make crossings` and `make dc_mismatch` |
| `ishvane/` | difference equations, raw-file reader, measurements, the logic bench with its reference, the reset test's runner and the flow bench |

| `benches/` | ngspice benches, and the configurations of `make crossings` and `make dc_mismatch` |
| `ishvane/` | difference equations, raw-file reader, measurements, the logic bench with its reference, and the model's block benches (`blocks.py`, `model_bench.py`) |
| `layout/integrator1.tcl` | Magic script that draws caps1, switches, ota, bias and integrator1_core |
| `scripts/plot_sine.py` | draws `doc/sine_waveforms.png` from a sine run |
| `scripts/plot_layout.py` | draws `doc/integrator1_layout.png` from the GDS files |
| `signoff/` | sign-off configurations (`ishvane.toml`, `integrator1.toml`), the locked limits and the pending list |
| `tests/faults/` | planted faults, applied by signoff to a copy |
| `doc/` | design review table, design failures, plots |
