# Ishvane

Ishvane is a fully differential, second-order switched-capacitor delta-sigma
modulator on SKY130 (sky130A) for an on-die power-telemetry ADC. It samples at
16 MS/s and resolves a 250 kHz band at an oversampling ratio of 32. Its
integrators do not clip. Each holds its state as a digital code plus an analog
residue, and when an integrator's input and stored state have the same
polarity, the logic moves the residue by one reference step through a
three-level capacitor DAC and the code by one LSB. The quantizer feedback is
subtracted in the codes, so there is no feedback DAC. The technique is
integrator output shifting, from "A Clipping-free Multi-bit Sigma-Delta
Modulator with Digital-controlled Analog Integrators" (sections III and IV).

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
cascodes with a PMOS input pair and switched-capacitor common-mode feedback,
the capacitors are MIM, and the three comparators are chopped StrongARM
latches with NAND SR output latches. Near zero input, the telemetry's idle
point, polarity alone cannot bound a residue once offsets are real, so each
residue also has two guards that compare it with +0.9 VR and -0.9 VR and
shift it toward zero when the polarity decision gives no shift. The logic
runs in ngspice through d_cosim and Verilator, and the first integrator and
the bias mirrors are drawn in Magic and simulated from their extraction.

`doc/datasheet.rst` is the home of every figure: performance at each corner,
the curves, the records made outside CI, the CPU time and how each figure is
measured. `doc/design_review.rst` lists the faults found in the plan and the
circuit with what covers each, and `doc/failures.rst` the design failures
met so far with their causes and fixes.

## Results

Every row of the specification is judged at tt, ss_cold, ss_hot and ff_cold
unless the table names a corner. In the column "Judged on", "extracted"
means that integrator 1's ota, switches and caps1 and the bias mirrors are
simulated from Magic's extraction of each cell on its own (capacitance only),
joined by the ideal wires of `spice/integrator.spice`, so the wiring between
the cells of integrator 1 is left out. "Extracted core" means that
integrator 1 is simulated from Magic's flat extraction of `integrator1_core`,
the drawn cell with that wiring. Either way integrator 2 uses the same
extracted ota and switches, and caps2, the comparators, the guards and their
reference come from their schematics. `signoff/integrator1.toml` holds ota,
switches, caps1, bias and integrator1_core to DRC and LVS. The states below,
and the figures in the datasheet's Performance section, come from the
clean-clone `.ci/run` of c51e3e8.

| Row | What it holds | Limit | Corners | Judged on | State |
|---|---|---|---|---|---|
| residue | peak held residue, -1 dBFS sine | ≤ 110% of VR | all four | extracted | met |
| residue_typ | the same at the typical corner | ≤ 110% of VR | tt | extracted | met |
| residue_small_dc | peak held residue at +0.7 mV DC | ≤ 110% of VR | tt | extracted | met |
| match | sinc3 output against sinc3 input | ≤ 1.5% FS | all four | extracted | met with the leaf cells; fails at ff, 1.7 V, 110 C with integrator 1 as drawn (`signoff/pending`) |
| match_typ | the same at the typical corner | ≤ 1.5% FS | tt | extracted | met |
| power | power from every supply and reference | ≤ 8 mW | tt | extracted | met |
| wrong_decisions | decisions against their comparators' inputs, sine | 0 | all four | extracted | met |
| wrong_decisions_startup | the same over start-up | 0 | all four | extracted | met; no decision is judged at ss_hot (listed in `signoff/pending`) |
| dac_select_lead | DAC select ahead of its integrate phase | ≥ 0 ns | all four | extracted | met |
| startup | clocks to settle from a supply ramp | ≤ 32 | all four | extracted | met |
| ota_phase_margin | OTA loop phase margin on its real loads | ≥ 60 deg | all four | extracted core | met |
| cmfb_phase_margin | CMFB loop phase margin | ≥ 45 deg | all four | extracted core | met |
| ota_gain | OTA DC gain over ±1.1 VR | ≥ 60 dB | all four | extracted | met |
| dac_bottom_settle | DAC bottom plate within 10% of its move after p2 | ≤ 1.88 ns | all four | extracted | met |
| comparator_offset | StrongARM offset sigma, 30 samples | ≤ 8 mV | tt | schematic | met |
| comparator_resolve | StrongARM and SR latch, 1 mV past the trip point | ≤ 1.5 ns | all four | schematic | met |
| comparator_kickback | kick left at the next sample | ≤ 1 mV | all four | extracted | met |
| guard_offset | guard offset sigma against 0.9 VR, 30 samples | ≤ 8 mV | tt | schematic | met |
| guard_threshold | guard trip point | 0.85 to 0.95 VR | all four | schematic | met |
| guard_resolve | guard decision, 1 mV past the trip point | ≤ 3.5 ns | all four | schematic | met |
| sndr | SNDR at -1 dBFS, lower of bins 17 and 255 | ≥ 62 dB | all four | model | met with the leaf cells; fails at ff, 1.7 V, 110 C with integrator 1 as drawn (`signoff/pending`) |
| sndr_stretch | the stretch SNDR, printed only | ≥ 66 dB | all four | model | met at ss_cold only (stretch, printed) |
| agreement | model against transistors, five DC inputs | ≤ 0.5% FS | all four | model and extracted | met |
| ota1_settling | integrator 1's output tail tau, switches included | ≤ 1.7 ns | all four | extracted | missed, pending |
| noise_budget | in-band noise of integrator 1 | ≤ -74 dBFS | all four | model estimate | missed at three corners, pending |
| dac1_asymmetry | integrator 1's +1 and -1 DAC steps | within ±300 ppm | all four | extracted | met |
| integrator_offset_systematic | integrator 1's input offset | within ±0.3 mV | all four | extracted | missed at three corners, pending |
| logic_failures | logic in d_cosim against its reference, 2000 clocks | 0 | none | logic | met |
| logic_unknowns | X or Z outputs after reset, Icarus | 0 | none | logic | met |
| flow_violations | routing, antenna, DRC and electrical violations | 0 | the flow's slow and fast | flow | met |
| setup_slack | worst setup slack | ≥ 0 ns | the flow's slow and fast | flow | met |
| hold_slack | worst hold slack | ≥ 0 ns | the flow's slow and fast | flow | met |

That run exited 0 after 98 minutes on this machine's 8 cores. `signoff run
signoff/ishvane.toml` ended SIGNOFF OPEN, with the three budget rows above
pending and all six planted faults caught. `signoff run
signoff/integrator1.toml` ended SIGNOFF OPEN with DRC, LVS and extraction
clean, its layout fault caught and its phase-margin row pending until the
comparators, guards and caps2 are drawn, and pytest gave 192 passed and one
listed miss. What is not met yet is listed, with its best figure, in
`signoff/pending`, which `.ci/run` prints at its end.

## Interface

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | differential input about VCM, from a 1 kΩ source per side |
| refp, refn | in | references, VCM ± 0.3 V (VR = 0.6 V differential, the full scale) |
| vcm | in | output common mode and DAC mid level, VDD/2 |
| vcmi | in | summing-node common mode, 0.5 V |
| ibias | in | 20 µA drawn out of the pin by the bias generator |
| p1 p1e p2 p2e p3 p3e p4 p4e | in | non-overlapping phases and their early versions |
| s1, s2 | in | comparator and guard strobes |
| rst_n | in | clears the codes at once and the chop state at the next fall of p4 |
| y3 y2 y1 y0 | out | output Y = 2y, two's complement, MSB first, loaded at the rise of p2 |
| vdd, vss | supply | 1.7 to 1.9 V |

The phase timing is in the datasheet's Interface section.

## Use

The project needs the SKY130 kit (sky130A under `$PDK_ROOT`), ngspice 45 with
XSPICE and d_cosim, Verilator, Icarus Verilog, OpenROAD-flow-scripts under
`$FLOW_HOME` with Yosys and OpenROAD, xschem, Magic, Netgen, KLayout with its
Python module, GNU make, Python 3 with the packages of `requirements.txt`, and
the sign-off command `signoff`. `signoff run signoff/ishvane.toml` judges every
row of the specification at every corner and `signoff run
signoff/integrator1.toml` the drawn first integrator. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
on the pending list.

On a fresh machine with those tools, two commands do everything, set-up
included:

```
make sine    # builds the netlists, layout and logic, runs the sine bench at tt and prints its figures
make test    # builds, runs signoff run on both configurations, prints the CPU table, then the Python tests
```

`.ci/run` installs what it uses, calls `make test` and prints
`signoff/pending`.

| Target | Runs |
|---|---|
| `make startup`, `ota_loop`, `ota_gain`, `comparator`, `guard`, `logic`, `flow`, `model`, `agreement` | that bench at tt |
| `make layout`, `make extracted` | the GDS of the drawn cells, and their extraction with parallel fingers merged, integrator1_core flattened first (both part of `make build`) |
| `make crossings`, `dc_mismatch`, `integrator_mismatch` | the records outside CI (configurations in `benches/`) |
| `make plots`, `transistor_spectrum`, `layout_plot` | `doc/sine_waveforms.png`, `doc/transistor_spectrum.png`, `doc/integrator1_layout.png` |
| `make model_spectra`, `model_sweep`, `model_review` | the model's corner spectra, its level sweep (`BLOCKS=path/blocks.json` for a corner's blocks) and its residue and asymmetry review |
| `make pytest`, `make cpu_table` | the Python tests alone, and the CPU table of the last `make test` |

## Files

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells: `ota`, `bias`, `strongarm`, `guard`, `guard_reference`, `switches`, `caps1`, `caps2` |
| `spice/` | `integrator.spice` (both stages, and integrator1_core, the schematic of the drawn integrator 1), `modulator.spice` and `logic.spice` (d_cosim and its bridges) |
| `rtl/` | `ishvane_logic.sv` and the d_cosim wrapper `ishvane_cosim.v` |
| `flow/` | the OpenROAD flow's configuration, SDC, scripts and the Verilator lint waiver |
| `layout/` | `integrator1.tcl`, the Magic script that draws caps1, switches, ota, bias and integrator1_core, and `extract.tcl` |
| `benches/` | ngspice benches, the logic's reset testbench, and the configurations of the records outside CI |
| `ishvane/` | the model (`model.py`) and its block benches (`blocks.py`, `model_bench.py`), measurements, raw-file reader, the loop-gain, logic, flow, agreement and integrator benches, the residue check over random dies, the merge of extracted fingers and the CPU figure |
| `scripts/` | plots and the CPU table |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | Python tests, and the planted faults in `tests/faults/` that signoff applies to a copy |
| `doc/` | datasheet, design review, design failures and plots |
