# Fratick

Fratick is a hard macro for the thermal-monitor channel of power-management chips on IHP SG13G2. Its output is a square wave whose frequency is proportional to absolute temperature, near 30 kHz at 27 C, and it draws under 5 uW from a 1.08 to 1.32 V supply. It uses sg13_lv MOS devices, rppd resistors and cap_cmim capacitors only. The PMIC counts OUT against its 10 MHz clock over 1 ms, applies one fixed curvature correction and trims the gain at one point, 27 C.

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

The figures below come from the `signoff run signoff/fratick.toml` of one `.ci/run` on a clean clone with an empty HOME of commit 7c2d275, whose circuits, benches and configurations this revision keeps unchanged (a run of bae4cd2 gave the same figures), the same run as the datasheet's (doc/datasheet.md). `signoff run signoff/core.toml` gives SIGNOFF PASS for the drawn core. The core (bias, PTAT stack and converter) is simulated from its extracted layout wherever a bench holds it whole. The comparators, oscillator and buffer are not drawn, so the whole-circuit rows run the extracted core with those blocks from their schematics. The mismatch rows are 3 sigma about the mean of 50 fixed-seed samples of the extracted core at typ. Model figures come from the model bench, which simulates the blocks at each corner.

| Row | Limit | typ | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|
| Supply power (uW) | at most 5 | 3.77 | (2.36) | (6.76) | extracted core, schematic oscillator | met |
| Frequency at 27 C (kHz) | 28.5 to 31.5 | 29.97 | | | extracted core, schematic oscillator | met |
| Frequency at each corner (kHz) | 15 to 60 | 29.97 | 20.23 | 49.50 | extracted core, schematic oscillator | met |
| Temperature error after correction and trim (C) | within 2.0 | -0.30 | -0.54 | +0.28 | extracted core, schematic oscillator | met |
| Error shift over supply at 27 C (C) | at most 1.0 | -0.34 | -0.37 | -0.33 | extracted core, schematic oscillator | met |
| Mismatch at -30 C, 3 sigma (C) | within 1.5 | -0.72 to 0.67 | | | extracted core | met |
| Mismatch at 125 C, 3 sigma (C) | within 1.5 | -1.06 to 1.18 | | | extracted core | met |
| Start-up from the supply ramp (us) | at most 500 | 88.7 | 130.8 | 74.5 | extracted core, schematic oscillator | met |
| Start-up with VREF 200 us late (us) | at most 500 | 64.0 | 97.9 | 50.4 | extracted core, schematic oscillator | met |
| Model against transistors at 27 C (%) | within 2 | -0.004 | -0.222 | 0.192 | model against extracted core, schematic oscillator | met |
| Resolution of the 1 ms count (C rms, stretch) | at most 0.1 | 0.022 | 0.020 | 0.026 | model, noise estimated from .noise | met |
| Stack voltage at 27 C (mV) | 250 to 310 | 267.9 | | | schematic stack and converter | met |
| Stack saturation margin (mV) | at least 0 | | 25.4 | | schematic stack and converter | met |
| Stack margin at -30 and 125 C, project row (mV) | at least 0 | 23.1, 19.9 | 25.4, 32.3 | 20.3, 8.5 | schematic stack and converter | met |
| Dead time (% of period) | at most 0.5 | 0.319 | 0.284 | 0.371 | extracted core, schematic oscillator | met |
| Switch leakage at 125 C (% of ICHG) | at most 0.1 | 0.0099 | 0.0055 | 0.0291 | extracted core, schematic switches | met |
| OTA loop phase margin (deg) | at least 60 | 88.0 | 87.3 | 89.4 | schematic converter | met |
| OTA loop phase margin at -30 and 125 C, project row (deg) | at least 60 | 87.7, 88.4 | 87.3, 88.2 | 88.1, 89.4 | schematic converter | met |
| OTA loop gain at 10 Hz at -30 and 125 C, project row (dB) | at least 40 | 55.5, 45.2 | 54.9, 42.9 | 55.3, 45.2 | schematic converter | met |
| PTAT cell loop phase margin, project row (deg) | at least 45 | 71.6 | 73.0 | 71.1 | schematic bottom and top cells | met |
| PTAT cell loop gain at low frequency, project row (dB) | at least 30 | 34.8 | 35.0 | 33.6 | schematic bottom and top cells | met |
| Bias start-up (us) | at most 100 | 46.5 | 50.5 | 38.4 | extracted core, schematic comparators | met |
| Idle comparator's supply current, project row (nA) | at most 10 | 0.31 | 0.31 | 5.48 | schematic oscillator | met |
| Core ICHG at 27 C, project row (nA) | 100.8 to 403.2 | 203.2 | 184.8 | 225.5 | extracted core (signoff/core.toml) | met |

The power row binds at typ. The figures in parentheses are the same bench's power at the other corners, printed and not judged. The fixed correction is fitted at typ to the model's frequencies in 5 C steps. Between the transistor runs' four check temperatures the model gives the error after correction and trim at every 5 C, at most -0.25, -0.49 and +0.66 C at typ, slow_cold and fast_hot. The resolution is an estimate from a .noise run of the core, because ngspice has no periodic noise analysis. The part of the specification not built yet and three figures missed outside the locked corners are listed in signoff/pending with their reasons: the stack's departure from PTAT spans 0.301% over the locked corners and the crossings of `make crossings` together, against a 0.3% band; stack_margin_ends reads -5.7 mV at 125 C with ff MOS and wcs passives; and at ss, 1.08 V and 125 C the converter's OTA tail and pass device are short of 4 kT/q over their overdrive, although the loop gain there is 42.9 dB (42.7 dB with bcs passives). Every MOS finger of the netlists and of the extracted core lies within the kit model card's valid range (0.15 to 10 um wide, 0.13 to 10 um long), and the list of known misses is empty (`make range`). The comparator on the capacitor in reset is switched off with the latch state, which brought the power at typ from 4.63 to 3.77 uW. The design failures met so far, with cause and fix, are in the design notes (doc/), and the review findings with what covers each are in the design review. Three planted faults are caught in CI: the open start-up branch (bias_startup), a K finger left out of the PTAT cell (model_agreement, through the model) and an open drain in the core's layout (LVS of signoff/core.toml). The two last clean-clone `.ci/run`s took 2194 and 2437 s, over the 30 minutes aimed for (design notes, CI run time).

## Layout

The core (bias with its start-up, the PTAT stack and the converter) is drawn by a KLayout script from the kit's device cells, 331.4 um by 356.7 um. Each cell's unit device sits at the centre of its row of nine pair devices, each in four 9 um fingers, with dummies at the ends, and the mirror halves are interleaved. The converter's long devices are chains of sections of at most 10 um: the OTA mirror's chains form a cross-coupled quad, the copy's sections alternate with the other side's over four rows, and the OTA input pair is a cross-coupled quad. The GDS is built into build/layout/ and never committed. The comparators, oscillator and buffer are not drawn yet and run from their schematics.

![Core layout](doc/core_layout.png)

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
