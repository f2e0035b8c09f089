# Fratick

Fratick is a hard macro for the thermal-monitor channel of power-management chips on IHP SG13G2. Its output is a square wave whose frequency is proportional to absolute temperature, near 30 kHz at 27 C, and it runs from a 1.08 to 1.32 V supply, drawing 3.78 uW at 1.2 V and 27 C (typical) and up to 6.79 uW at 1.32 V and 125 C (fast). It uses sg13_lv MOS devices, rppd resistors and cap_cmim capacitors only. The PMIC counts OUT against its 10 MHz clock over 1 ms, applies one fixed curvature correction and trims the gain at one point, 27 C.

Four stacked subthreshold PTAT cells give about 0.27 V at 27 C. Each cell is a 1:K pair (K = 8) whose NMOS current mirror holds both branch currents equal, with OUT fed back to the K side, and takes its tail current from a beta-multiplier bias. The K devices drain into a node held about 3 kT/q below OUT by a resistor and a current of its own, so that they stay saturated at the hot end, and the mirror's gate is lifted the same way. An OTA forces the stack voltage across an rppd resistor through an NMOS follower, and a cascoded PMOS copy of that current (ICHG) charges one of two 5.6 pF capacitors. A comparator on each capacitor trips at VREF and flips an SR latch, which steers ICHG to the other capacitor and resets the one that has just tripped. The comparator on the capacitor in reset is switched off until its capacitor's turn comes. The buffered latch output is OUT.

```
     +------+              PB, NB
     | bias |-------------------+---------------------+
     +------+                   |                     |
        |                       v                     v
        v               +-----------------+   +---------------+   Q   +--------+
  +------------+   VP   | vtoi            |   | oscillator    |------>| buffer |---> OUT
  | PTAT stack |------->| OTA, follower,  |-->| 2 comparators |       +--------+
  | four cells |        | rppd R, copy    |   | latch, 2 caps |
  +------------+        +-----------------+   +---------------+
                                      ICHG            ^
  VREF -----------------------------------------------+
```

## Ports

| Pin | Direction | Level | Notes |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | only supply |
| VSS | ground | 0 V | substrate ties |
| VREF | input | 0.6 V | PMIC reference, gate load only |
| OUT | output | 0 to VDD | square wave, duty about 50%, load up to 1 pF |

## Results

The figures below come from the `signoff run signoff/fratick.toml` of one `.ci/run` on a clean clone with an empty HOME of commit 6621e94, the same run as the datasheet's (doc/datasheet.md). Later commits change only documents. In that run `signoff run signoff/macro.toml` and `signoff run signoff/core.toml` gave SIGNOFF PASS for the drawn macro and the drawn core, and `signoff run signoff/fratick.toml` SIGNOFF PASS with its two circuit faults caught. Every whole-circuit row runs the extracted macro, and the oscillator's block benches the extracted oscillator and buffer. The stack, loop and cell benches read device operating points by name or open a loop inside a block, so they run the schematic, and the bias start-up and leakage benches hold the extracted core with schematic comparators or switches. The mismatch rows are 3 sigma about the mean of 50 fixed-seed samples of the extracted core at typ. Model figures come from the model bench, which simulates the extracted core and oscillator at each corner and the extracted macro for the transistors' frequency. Its rows read "schematic" in signoff's values.csv, because the bench also holds the schematics of the PTAT cell, bias, converter and comparator for its pair and sensitivity decks.

| Row | Limit | typ | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|
| Supply power (uW) | at most 5 | 3.78 | (2.37) | (6.79) | extracted macro | met |
| Frequency at 27 C (kHz) | 28.5 to 31.5 | 29.80 | | | extracted macro | met |
| Frequency at each corner (kHz) | 15 to 60 | 29.80 | 20.12 | 49.18 | extracted macro | met |
| Macro frequency, signoff/macro.toml (kHz) | 15 to 60 | 29.80 | 20.12 | 49.18 | extracted macro, 280 us run | met |
| Temperature error after correction and trim (C) | within 2.0 | -0.30 | -0.53 | +0.29 | extracted macro | met |
| Error shift over supply at 27 C (C) | at most 1.0 | -0.35 | -0.39 | -0.33 | extracted macro | met |
| Mismatch at -30 C, 3 sigma (C) | within 1.5 | -0.72 to 0.67 | | | extracted core | met |
| Mismatch at 125 C, 3 sigma (C) | within 1.5 | -1.06 to 1.18 | | | extracted core | met |
| Start-up from the supply ramp (us) | at most 500 | 89.0 | 131.2 | 74.8 | extracted macro | met |
| Start-up with VREF 200 us late (us) | at most 500 | 64.6 | 98.7 | 51.1 | extracted macro | met |
| Model against transistors at 27 C (%) | within 2 | 0.004 | -0.216 | 0.202 | model against extracted macro | met |
| Resolution of the 1 ms count (C rms, stretch) | at most 0.1 | 0.022 | 0.020 | 0.026 | model, noise estimated from .noise | met |
| Stack voltage at 27 C (mV) | 250 to 310 | 267.9 | | | schematic stack and converter | met |
| Stack saturation margin (mV) | at least 0 | | 25.4 | | schematic stack and converter | met |
| Stack margin at -30 and 125 C, project row (mV) | at least 0 | 23.1, 19.9 | 25.4, 32.3 | 20.3, 8.5 | schematic stack and converter | met |
| Dead time (% of period) | at most 0.5 | 0.384 | 0.348 | 0.453 | extracted macro | met |
| Switch leakage at 125 C (% of ICHG) | at most 0.1 | 0.0099 | 0.0055 | 0.0291 | extracted core, schematic switches | met |
| OTA loop phase margin (deg) | at least 60 | 88.0 | 87.3 | 89.4 | schematic converter | met |
| OTA loop phase margin at -30 and 125 C, project row (deg) | at least 60 | 87.7, 88.4 | 87.3, 88.2 | 88.2, 89.4 | schematic converter | met |
| OTA loop gain at 10 Hz at -30 and 125 C, project row (dB) | at least 40 | 55.5, 45.2 | 54.9, 42.9 | 55.3, 45.2 | schematic converter | met |
| PTAT cell loop phase margin, project row (deg) | at least 45 | 71.6 | 73.0 | 71.1 | schematic bottom and top cells | met |
| PTAT cell loop gain at low frequency, project row (dB) | at least 30 | 34.8 | 35.0 | 33.6 | schematic bottom and top cells | met |
| Bias start-up (us) | at most 100 | 46.5 | 50.5 | 38.4 | extracted core, schematic comparators | met |
| Idle comparator's supply current, project row (nA) | at most 10 | 0.49 | 0.29 | 5.92 | extracted oscillator, schematic copy of the comparator | met |
| Core ICHG at 27 C, project row (nA) | 100.8 to 403.2 | 203.2 | 184.8 | 225.5 | extracted core (signoff/core.toml) | met |

The power row binds at typ. The figures in parentheses are the same bench's power at the other corners, printed and not judged. The fixed correction is fitted at typ to the model's frequencies in 5 C steps. Between the transistor runs' four check temperatures the model gives the error after correction and trim at every 5 C, at most -0.25, -0.48 and +0.66 C at typ, slow_cold and fast_hot. The resolution is an estimate from a .noise run of the core, because ngspice has no periodic noise analysis. The part of the specification not built yet and three figures missed outside the locked corners are listed in signoff/pending with their reasons: the stack's departure from PTAT spans 0.301% over the locked corners and the crossings of `make crossings` together, against a 0.3% band; stack_margin_ends reads -5.7 mV at 125 C with ff MOS and wcs passives; and at ss, 1.08 V and 125 C the converter's OTA tail and pass device are short of 4 kT/q over their overdrive, although the loop gain there is 42.9 dB (42.7 dB with bcs passives). Every MOS finger of the netlists and of the extracted core and macro lies within the kit model card's valid range (0.15 to 10 um wide, 0.13 to 10 um long), and the list of known misses is empty (`make range`). The comparator on the capacitor in reset is switched off with the latch state, which brought the power at typ from 4.63 to 3.77 uW. The design failures met so far, with cause and fix, are in the design notes (doc/), and the review findings with what covers each are in the design review. Four planted faults are caught in CI: the open start-up branch (bias_startup), a K finger left out of the PTAT cell (model_agreement, through the model), an open drain in the core's layout (LVS of signoff/core.toml) and capb's reset string drawn on the wrong latch output (LVS of signoff/macro.toml). The clean-clone `.ci/run`s of 330088e, 107770f and 6621e94 took 2650, 2642 and 2669 s, over the 30 minutes aimed for (design notes, CI run time).

## Layout

The whole macro is drawn by KLayout scripts from the kit's device cells (layout/), 350.5 um wide and 463.9 um tall, with its origin at the lower left corner. The oscillator sits under the core and the buffer beside it, so that the latch, the enable gates and the buffer, the only fast edges, stay 60 um or more from the core, with a ring of substrate ties around the core. The core's supply trunks continue as the VDD and VSS pins, and the oscillator and the buffer reach the pins on supply wires of their own. In the core each cell's unit device sits at the centre of its row of nine pair devices, each in four 9 um fingers, with dummies at the ends, and the mirror halves are interleaved. The converter's long devices are chains of sections of at most 10 um: the OTA mirror's chains form a cross-coupled quad, the copy's sections alternate with the other side's over four rows, and the OTA input pair is a cross-coupled quad. The two 5.6 pF capacitors and everything on their top plates are mirror images about the oscillator's axis, and each comparator's input pair is a quad. The GDS and the LEF abstract are built into build/ and never committed.

![Macro layout](doc/macro_layout.png)

All four pins lie on the lower edge (y = 0) on Metal4, the kit's vertical routing layer, and are reached from below.

| Pin | Layer | x (um) | Width (um) |
|---|---|---|---|
| VSS | Metal4 | 1.0 to 4.0 | 3.0 |
| VDD | Metal4 | 5.5 to 8.5 | 3.0 |
| VREF | Metal4 | 78.98 to 79.98 | 1.0 |
| OUT | Metal4 | 171.56 to 173.56 | 2.0 |

The abstract (build/lef/fratick.lef, written by `make lef`, CLASS BLOCK) blocks every metal layer from Metal1 to TopMetal2 over the whole outline except at the pins, so nothing may be routed over the macro. The integrator must keep cells, wires and fill 10 um clear of the outline and tie the substrate along that keep-out. The macro carries no fill, and its benches were run without any. The kit's density rules are global (Activ 35 to 55%, GatPoly at least 15%, Metal1 to Metal5 at least 35%, TopMetal1 and TopMetal2 at least 25%), and the macro's own densities are lower (Activ 13.7%, GatPoly 11.0%, Metal1 3.9%, Metal2 2.9%, Metal3 2.2%, Metal4 1.6%, Metal5 14.2%, TopMetal1 13.3%, no TopMetal2), so the chip's fill must make up the global densities outside the macro and its keep-out.

## Use

The project needs ngspice (45 or later), KLayout, Magic and Netgen, the IHP SG13G2 kit under $PDK_ROOT, Python 3 and the sign-off command `signoff`. `signoff run` is the project's sign-off, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | draws the macro if its GDS is missing, then runs the whole extracted circuit at typical and prints frequency and power |
| `make test` | runs the pytest cases, the layout rule measurement, the model-range check (`make range`), then `signoff run` on signoff/core.toml, signoff/macro.toml and signoff/fratick.toml side by side |
| `make layout` | draws the core, the oscillator, the buffer and the whole macro into build/layout/ (one GDS each) and writes the macro's LEF abstract into build/lef/fratick.lef |
| `make rules` | measures LU.b and the wide-metal spacing rules on the core's and the macro's GDS, and fails on a violation |
| `make range` | extracts the core and the macro and fails on any MOS finger of the netlists or the extracted layouts outside the kit model card's 0.15 to 10 um width and 0.13 to 10 um length, unless layout/model_range_misses.txt lists it |
| `make lef` | writes the LEF abstract of the macro from its GDS (layout/lef.py) |
| `make layout-png` | redraws doc/core_layout.png and doc/macro_layout.png from the GDS |
| `make correction` | runs the model bench at typical, refits the fixed curvature correction to its record and writes model/correction.json |
| `make plots` | redraws the datasheet's plots in doc/plots/ from the last `signoff run` of signoff/fratick.toml (`make test` makes one) |
| `make crossings` | runs the block benches at the crossings of the supply, temperature and process ranges (crossings/crossings.toml, outside CI) |

The macro holds no logic, so the project has no RTL, no Icarus testbench and no OpenROAD flow. The PMIC's count of OUT is modelled in Python (model/noise.py).

The make targets build the Python environment in build/venv first (numpy, scipy, matplotlib, pytest and the klayout module, from requirements.txt). CI runs `.ci/run`, which installs what it uses, runs `make test` and prints signoff/pending.

## Files

| Path | Contents |
|---|---|
| netlist/ | one hand-written subcircuit a block: bias, ptat_cell, ptat_stack, vtoi, core, comparator, oscillator, buffer, fratick |
| benches/ | ngspice decks, one a bench of signoff/fratick.toml, and the PTAT cell's loop bench in Python (the model bench's own decks are in model/decks/) |
| layout/ | the drawing scripts (the shared framework, core, oscillator, buffer and the macro's top level), the LEF writer, the picture script, the rule measurement and the model-range check |
| model/ | the system model, its bench and block decks, the noise and mismatch estimates, the fixed correction with the PMIC's trim arithmetic, and the plot script |
| postprocess/ | the whole-circuit benches' post-processing, which reads each deck's waveforms and prints the bench's figures |
| tests/ | pytest cases with known answers, and the planted faults |
| signoff/ | sign-off configurations (the whole circuit's rows, the drawn macro, the drawn core), the locked limits and the pending list |
| crossings/ | the crossing corners, kept out of CI, and their summary script |
| doc/ | datasheet, design notes, design review, the layout pictures and the datasheet's plots |
