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

All figures come from the schematic netlists (xschem leaf cells with junction
areas and estimated wire loads, SPICE above them), simulated with ngspice 45 and
the kit's models. No layout is drawn yet.

The figures below come from one `.ci/run` on a clean clone of this revision
(its `signoff run signoff/ishvane.toml`, 2026-12-23).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | State |
|---|---|---|---|---|---|---|
| residue (peak held residue, % of VR) | ≤ 110 | 93.6 | 91.3 | 97.6 | 96.1 | met |
| match (% of full scale) | ≤ 1.5 | 0.045 | 0.043 | 0.041 | 0.055 | met |
| power (mW) | ≤ 8 at tt | 1.70 | 1.56 | 1.59 | 1.83 | met |
| dac_select_lead (ns) | ≥ 0 | 2.49 | 2.37 | 2.24 | 2.68 | met |
| startup (clocks) | ≤ 32 | 5 | not settled | 5 | 4 | missed at ss_cold |
| ota_phase_margin (deg) | ≥ 60 | 69.3 | 68.6 | 70.8 | 67.9 | met |
| cmfb_phase_margin (deg) | ≥ 45 | 79.6 | 85.3 | 79.2 | 79.1 | met |
| comparator_offset (sigma, mV, 30 samples) | ≤ 8 | 7.16 | | | | met |

Power at tt is 1.70 mW against the plan's estimate of 2.4 mW; its split
between the blocks has not been measured. At ss_cold the start-up bench never
settles: in `signoff sim signoff/ishvane.toml startup --corner ss_cold` on
this revision, integrator 1's output common mode holds 78 to 94 mV above VCM
against the 50 mV window while every residue stays within 53% of VR
(`doc/failures.rst`).

The rows of the specification that have no bench yet (the model's SNDR, the
model-to-transistor agreement, the logic bench and reset test, the flow's
violations and slack), the drawn first integrator and the planted faults are
listed, with their reasons, in `signoff/pending`.

The plot below was drawn by `make plots` from the tt sine run of `make sine`
on this revision (schematic), which gave a residue peak of 93.6% of VR, a
match error of 0.045% of full scale and 1.70 mW. Over these twelve clocks both
residues stay inside ±VR, every shift of t1 or t2 moves the residue by one
step, the output code Y follows, and the chop bit alternates every clock.

![Residues, shift decisions, output code and chop bit over twelve clocks of the sine bench](doc/sine_waveforms.png)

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
XSPICE and d_cosim, Verilator, xschem, GNU make, Python 3 with numpy, scipy and
pytest, and the sign-off command `signoff`. `signoff run signoff/ishvane.toml`
judges every row of the specification at every corner; only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.

## Use

On a fresh machine with those tools, two commands do everything, set-up
included:

```
make sine    # builds the netlists and the logic, runs the sine bench at tt and prints its figures
make test    # builds, runs signoff run signoff/ishvane.toml, then the Python tests
```

`make startup`, `make ota_loop` and `make comparator` run the other benches at
tt, and `make plots` redraws `doc/sine_waveforms.png` from the last `make sine`.
`.ci/run` installs what it uses and calls `make test`, then prints
`signoff/pending`.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| `benches/sine.sp` | modulator, 16 clocks of reset, then 320 clocks of a −1 dBFS 250 kHz sine | residue_pct, match_error_pct, power_mw, dac_select_lead_ns |
| `benches/startup.sp` | modulator from a 1 µs supply ramp with every node at 0 V, 64 clocks | settle_clocks |
| `benches/ota_loop.sp` | loop gain of both OTAs with the bias cell, in integrate, hold with the next stage and hold with the lightest load, differential and common mode | pm_deg, cm_pm_deg |
| `benches/comparator.sp` | one mismatch sample of the StrongARM, coarse and fine input ramps | offset_mv |

The residue is the differential OTA output at the end of every phase of the
sine run, in percent of VR. The match error is the peak of
|sinc3(Y/2) − sinc3(x delayed one clock)| in percent of full scale, with both
filters evaluated at every clock after they settle, so all 32 decimation phases
are compared. Power is the mean over the sine run of the power delivered by
VDD, the references, VCM and VCMI; the bias current is drawn from VDD. The DAC
select lead is the least time from the last change of any DAC select to the
start of its integrate phase. The measurement code is `ishvane/`, with its
tests in `tests/`.

## CPU time

Every ngspice run is single-threaded. The times below are the wall time of
each run in the `.ci/run` above, on this 8-core machine with several runs
sharing it (the load average read once during the run was about 4), and they
add up to within 10 s of the 3,990 CPU-seconds of the whole run. The 32-clock
figure was measured once with `/usr/bin/time` around `signoff sim`, before the
logic change.

| Run | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| sine, 336 clocks (s) | 820 | 793 | 735 | 860 |
| startup, 64 clocks (s) | 143 | 142 | 126 | 146 |
| ota_loop (s) | 27 | 29 | 27 | 27 |
| comparator, 30 samples (s, in all) | 109 | | | |
| sine cut to 32 clocks (s) | | | 144 | |

The whole `.ci/run` took 14.6 minutes of wall time and 66.5 CPU-minutes, within
the 30-minute aim and the 200 CPU-minutes that let it finish within 120
minutes on a 2-core machine. The sine bench's time-out is 100 minutes, several
times its run here, so that it is not cut short where fewer cores are shared.

## Files

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells: `ota`, `bias`, `strongarm`, `switches`, `caps1`, `caps2` |
| `spice/` | `integrator.spice` (both stages) and `modulator.spice` |
| `rtl/` | `ishvane_logic.sv` and the d_cosim wrapper `ishvane_cosim.v` |
| `benches/` | ngspice benches |
| `ishvane/` | difference equations, raw-file reader and measurements |
| `scripts/plot_sine.py` | draws `doc/sine_waveforms.png` from a sine run |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table, design failures, plots |
