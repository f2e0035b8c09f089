# Fratick

Fratick is a hard macro for the thermal-monitor channel of power-management chips on IHP SG13G2. Its output is a square wave whose frequency is proportional to absolute temperature, near 30 kHz at 27 C, and it draws under 5 uW from a 1.08 to 1.32 V supply. It uses sg13_lv MOS devices, rppd resistors and cap_cmim capacitors only. The PMIC counts OUT against its 10 MHz clock over 1 ms, applies one fixed curvature correction and trims the gain at one point, 27 C.

Four stacked subthreshold PTAT cells give about 0.28 V at 27 C. Each cell is a 1:K pair (K = 8) whose NMOS current mirror holds both branch currents equal, with OUT fed back to the K side, and takes its tail current from a beta-multiplier bias. An OTA forces the stack voltage across an rppd resistor through an NMOS follower, and a cascoded PMOS copy of that current (ICHG) charges one of two 5.6 pF capacitors. A comparator on each capacitor trips at VREF and flips an SR latch, which steers ICHG to the other capacitor and resets the one that has just tripped. The buffered latch output is OUT.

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

Every figure below is from the schematic with estimated wire loads (no layout is drawn yet). They come from `signoff run signoff/fratick.toml` as `.ci/run` runs it on a clean clone (SIGNOFF OPEN). The mismatch rows are 3 sigma of 50 fixed-seed samples of the core at typ.

| Row | Limit | typ | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Supply power (uW) | at most 5 | 3.50 | | | met |
| Frequency at 27 C (kHz) | 28.5 to 31.5 | 29.77 | | | met |
| Frequency at each corner (kHz) | 15 to 60 | 29.77 | 20.02 | 47.42 | met |
| Temperature error after correction and trim (C) | within 2.0 | -1.18 | 7.10 | -13.39 | unmet, pending |
| Error shift over supply at 27 C (C) | at most 1.0 | -0.057 | -0.073 | -0.054 | met |
| Mismatch at -30 C, 3 sigma (C) | within 1.5 | -1.16 to 1.07 | | | met |
| Mismatch at 125 C, 3 sigma (C) | within 1.5 | -1.77 to 1.95 | | | unmet, pending |
| Start-up from the supply ramp (us) | at most 500 | 73.1 | 131.9 | 35.6 | met |
| Start-up with VREF 200 us late (us) | at most 500 | 67.9 | 52.5 | 42.1 | met |
| Stack voltage at 27 C (mV) | 250 to 310 | 282.2 | | | met |
| Stack saturation margin (mV) | at least 0 | | 35.2 | | met |
| Dead time (% of period) | at most 0.5 | 0.234 | 0.214 | 0.235 | met |
| Switch leakage at 125 C (% of ICHG) | at most 0.1 | 0.0099 | 0.0054 | 0.030 | met |
| OTA loop phase margin (deg) | at least 60 | 69.0 | 71.9 | 65.7 | met |
| Bias start-up (us) | at most 100 | 27.8 | 65.2 | 9.7 | met |
| Model against transistors (%) | within 2 | | | | no model yet, pending |
| Resolution of the 1 ms count (C rms, stretch) | at most 0.1 | | | | no model yet |

Rows not yet met, and every part of the specification not built yet, are listed in signoff/pending with their reasons. The design failures met so far, with cause and fix, are in the design notes (doc/), and the review of the plan is in the design review.

## Layout

The core (bias with its start-up, the PTAT stack and the converter) is drawn by a KLayout script from the kit's device cells, 210.7 um by 335.7 um. Each cell's unit device sits at the centre of its row of nine pair devices, with dummies at the ends, the mirror halves and the copy are interleaved, and the OTA input pair is a cross-coupled quad. The GDS is built into build/layout/ and never committed. The comparators, oscillator and buffer are not drawn yet and run from their schematics.

![Core layout](doc/core_layout.png)

## Use

The project needs ngspice (45 or later), KLayout, Magic and Netgen, the IHP SG13G2 kit under $PDK_ROOT, Python 3 and the sign-off command `signoff`. `signoff run` is the project's sign-off, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | runs the whole circuit at typical and prints frequency and power |
| `make test` | runs the pytest cases, the layout rule measurement, then `signoff run` on signoff/core.toml and signoff/fratick.toml |
| `make layout` | draws the core into build/layout/core.gds |
| `make rules` | measures LU.b and the wide-metal spacing rules on the core's GDS, and fails on a violation |
| `make layout-png` | redraws doc/core_layout.png from the GDS |
| `make correction` | refits the fixed curvature correction at typical and writes model/correction.json |
| `make crossings` | runs the block benches at the crossings of the supply, temperature and process ranges (crossings/crossings.toml, outside CI) |

The make targets build the Python environment in build/venv first. CI runs `.ci/run`, which installs what it uses, runs `make test` and prints signoff/pending.

## Files

| Path | Contents |
|---|---|
| netlist/ | one hand-written subcircuit a block: bias, ptat_cell, ptat_stack, vtoi, core, comparator, oscillator, buffer, fratick |
| benches/ | ngspice decks, one a bench of signoff/fratick.toml |
| layout/ | the core's drawing script, its picture script and the rule measurement |
| model/ | period, frequency and trim-error code used by the benches, and the fixed correction |
| tests/ | pytest cases with known answers, and the planted faults |
| signoff/ | sign-off configurations (whole macro, drawn core), the locked limits and the pending list |
| crossings/ | the crossing corners, kept out of CI, and their summary script |
| doc/ | design notes, design review and the core's layout picture |
