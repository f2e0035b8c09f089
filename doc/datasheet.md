# Fratick datasheet

Fratick is a temperature-to-frequency sensor macro for the thermal-monitor channel of power-management chips on IHP SG13G2. OUT is a square wave whose frequency is proportional to absolute temperature, 29.80 kHz at 27 C and about 100 Hz/K at typical, and the macro draws 3.78 uW at 1.2 V and 27 C. The PMIC times OUT against its 10 MHz clock over about 1 ms, applies one fixed curvature correction and trims the gain at 27 C.

Four stacked subthreshold PTAT cells (K = 8) give VP = N eta (k/q) T ln K, about 268 mV at 27 C. In each cell the K devices drain into a node held about 3 kT/q below OUT by an rppd resistor and a bias current of its own, so that the pair stays saturated at the hot end. An OTA forces VP across an rppd resistor, and a cascoded PMOS copy of that current (ICHG, 203 nA at 27 C) charges one of two 5.6 pF MIM capacitors in turn. A comparator on each capacitor trips at VREF and flips a latch, which resets that capacitor and steers ICHG to the other. The comparator on the capacitor in reset is switched off until its capacitor's turn comes. Only sg13_lv MOS devices, rppd resistors and cap_cmim capacitors are used.

## Ports

| Pin | Direction | Level | Layer | x on the lower edge (um) | Notes |
|---|---|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | Metal4 | 5.5 to 8.5 | only supply |
| VSS | ground | 0 V | Metal4 | 1.0 to 4.0 | substrate ties |
| VREF | input | 0.6 V | Metal4 | 78.98 to 79.98 | PMIC reference, gate load only |
| OUT | output | 0 to VDD | Metal4 | 171.56 to 173.56 | square wave, duty about 50%, load up to 1 pF |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.20 | 1.32 | V |
| Temperature | -30 | 27 | 125 | C |
| VREF | | 0.6 | | V |
| OUT load | | | 1 | pF |
| PMIC count of OUT | | 1 ms at 10 MHz | | |

The rows are judged at three corners: typ (tt, 1.2 V, 27 C, typical passives), slow_cold (ss, 1.08 V, -30 C, worst-case passives) and fast_hot (ff, 1.32 V, 125 C, best-case passives). A row that names a temperature is run at that temperature at each corner's process and supply.

## Reading the temperature

The PMIC divides each count by the one at 27 C of the same part, x = f(T) / f(27 C), and reads

    T = 300.15 K x (1 + c1 (x - 1) + c2 (x - 1)^2 + c3 (x - 1)^3)

with c1 = 0.039576, c2 = -0.044286 and c3 = -0.464764 (model/correction.json). The coefficients are a least-squares fit to the model's frequencies in 5 C steps from -30 to 125 C at typical, made by `make correction`.

## Results

All figures in the table come from the `signoff run signoff/fratick.toml` of one `.ci/run` on a clean clone with an empty HOME of commit 6621e94 (build/signoff/fratick/spec/values.csv), and the plots from the same run (`make plots`). Later commits change only documents. Transistor figures of the whole circuit run the extracted macro, and the mismatch rows the extracted core. The stack, loop and cell benches read device operating points by name or open a loop inside a block, so they run the schematic (marked below). Model figures come from the model bench (model/bench.py), which simulates the blocks at each corner and evaluates the model (Model section).

| Figure | Limit | typ | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Supply power (uW) | at most 5 | 3.78 | (2.37) | (6.79) | transistors |
| Frequency at 27 C (kHz) | 28.5 to 31.5 | 29.80 | | | transistors |
| Frequency at the corner (kHz) | 15 to 60 | 29.80 | 20.12 | 49.18 | transistors |
| Error after correction and trim, -30, 27, 85, 125 C (C) | within 2.0 | -0.30 | -0.53 | +0.29 | transistors |
| Error after correction and trim, -30 to 125 C in 5 C steps (C) | | -0.25 | -0.48 | +0.66 | model |
| Reading shift over 1.08 to 1.32 V at 27 C (C) | at most 1.0 | -0.35 | -0.39 | -0.33 | transistors |
| Mismatch at -30 C, mean and 3 sigma of 50 samples (C) | within 1.5 | -0.72 to 0.67 | | | transistors, extracted core |
| Mismatch at 125 C, mean and 3 sigma of 50 samples (C) | within 1.5 | -1.06 to 1.18 | | | transistors, extracted core |
| Mismatch at -30 C, 3 sigma (C) | | 0.62 | 0.66 | 0.59 | model |
| Mismatch at 125 C, 3 sigma (C) | | 1.12 | 1.18 | 1.07 | model |
| Start-up from a 10 us supply ramp (us) | at most 500 | 89.0 | 131.2 | 74.8 | transistors |
| Start-up with VREF 200 us after VDD (us) | at most 500 | 64.6 | 98.7 | 51.1 | transistors |
| Model against transistors at 27 C (%) | within 2 | 0.004 | -0.216 | 0.202 | model and transistors |
| Resolution of the 1 ms count (C rms, stretch) | at most 0.1 | 0.022 | 0.020 | 0.026 | model, noise from .noise |
| Stack voltage at 27 C (mV) | 250 to 310 | 267.9 | | | transistors, schematic stack |
| Stack saturation margin at -30 C (mV) | at least 0 | | 25.4 | | transistors, schematic stack |
| Stack margin at -30 and 125 C, project row (mV) | at least 0 | 23.1, 19.9 | 25.4, 32.3 | 20.3, 8.5 | transistors, schematic stack |
| Dead time (% of period) | at most 0.5 | 0.384 | 0.348 | 0.453 | transistors, VREF through 10 kOhm |
| Switch leakage at 125 C (% of ICHG) | at most 0.1 | 0.0099 | 0.0055 | 0.0291 | transistors |
| OTA loop phase margin (deg) | at least 60 | 88.0 | 87.3 | 89.4 | transistors, schematic converter |
| OTA loop phase margin at -30 and 125 C, project row (deg) | at least 60 | 87.7, 88.4 | 87.3, 88.2 | 88.2, 89.4 | transistors, schematic converter |
| OTA loop gain at 10 Hz at -30 and 125 C, project row (dB) | at least 40 | 55.5, 45.2 | 54.9, 42.9 | 55.3, 45.2 | transistors, schematic converter |
| PTAT cell loop phase margin, project row (deg) | at least 45 | 71.6 | 73.0 | 71.1 | transistors, schematic cells |
| PTAT cell loop gain at low frequency, project row (dB) | at least 30 | 34.8 | 35.0 | 33.6 | transistors, schematic cells |
| Bias start-up (us) | at most 100 | 46.5 | 50.5 | 38.4 | transistors |
| Idle comparator's supply current, project row (nA) | at most 10 | 0.49 | 0.29 | 5.92 | transistors, extracted oscillator on ideal bias lines |

The power row binds at typ, and the figures in parentheses are the same bench's power at the other corners, printed and not judged. The resolution is given at each corner's own temperature (27, -30 and 125 C).

## Curves

![OUT frequency against temperature](plots/frequency.png)

OUT frequency against temperature at the three corners. The points are the extracted macro on transistors (bench tempco), the lines the model.

![Error after correction and trim](plots/error.png)

Error after the fixed correction and the trim at 27 C. The model's lines show the error between the four temperatures that the transistor runs check.

![Reading shift over the supply](plots/supply.png)

Reading shift at 27 C against VDD (bench supply), referred to 1.2 V.

![Mismatch spread](plots/mismatch.png)

Error after trim of the 50 fixed-seed samples of the extracted core at typ (bench mismatch), with the model's 3-sigma estimate about the samples' mean.

![Start-up](plots/startup.png)

VDD and OUT after a 10 us supply ramp (bench startup). The dashed line marks the edge from which every period lies within 1% of the settled one.

![Analytic against simulated stack slope](plots/slope.png)

Stack voltage of the extracted core against the analytic N eta (k/q) T ln K at typ.

## Model

The model gives OUT against temperature from block figures:

    VP(T)   = N eta(T) (k/q) T ln K s(T)
    ICHG(T) = copy(T) (VP(T) + offset(T)) / R(T)
    f(T)    = ICHG / (2 (C(T) swing(T) + ICHG delay(T)))

eta comes from the cell's pair device alone at the cell's branch current, and K is the drawn ratio, so the model's size at 27 C owes nothing to the stack's own simulation. The stack's shape s(T), its simulated voltage over the analytic one normalised to 1 at 27 C, copy, offset and R come from the extracted core and the converter's resistors. C, swing (from the start of a half period to the trip) and delay (comparator and latch) come from the extracted oscillator and buffer driven with the core's ICHG, with the wiring of ICHG and Q outside the oscillator taken from the extracted macro. Every figure is simulated at -30, 0, 27, 55, 85 and 125 C at the corner and interpolated by a natural cubic spline. The model agrees with the extracted macro within 0.22% at 27 C at every corner and, after the trim, follows its curvature within 0.14 C (0.04%) at the four transistor temperatures.

### Analytic slope against the stack

At typ the pair bench gives eta = 1.2452 at 27 C, and N eta (k/q) ln K = 893 uV/K. The extracted stack rises by 918 uV/K at 27 C, 2.85% more (slow_cold 2.81%, fast_hot 2.95%). The difference is eta's own rise with temperature, from 1.231 at -30 C to 1.294 at 125 C, which adds T (deta/dT) / eta = 7.0% to the slope at 27 C. The cell's shape against the lone pair device, whose unit side works with its drain on MID and whose devices leak to their wells at 125 C, takes back 3.8%.

### Mismatch

The model's estimate takes each matched pair's threshold and current-factor sigmas from the kit's mismatch coefficients and the drawn sizes, and their effect on ICHG from the devices' gm/Id at -30, 27 and 125 C. Constant offsets in the stack and the OTA read against VP(T), and the copy's threshold mismatch follows its gm/Id. Current-factor terms stay constant over temperature and trim out. 1-sigma error after trim at typ:

| Term | -30 C (C) | 125 C (C) |
|---|---|---|
| cell pair threshold, four cells | 0.084 | 0.154 |
| cell NMOS mirror threshold, four cells | 0.107 | 0.204 |
| cell shift and lift sources and sinks, threshold, four cells | 0.115 | 0.197 |
| OTA pair threshold | 0.053 | 0.097 |
| OTA NMOS mirror threshold | 0.050 | 0.097 |
| copy threshold | 0.075 | 0.132 |
| current factors, all groups | under 0.002 | under 0.004 |
| 3 sigma, root sum of squares | 0.62 | 1.12 |
| 3 sigma of 50 samples about their mean, transistors | 0.69 | 1.12 |

The estimate lies 10% under the samples' spread at -30 C and on it at 125 C, within the uncertainty of a 3-sigma figure from 50 samples, about 10%. The converter's terms are those of its devices as now built, chains of sections within the model card's range.

### Noise and resolution

The resolution is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. A .noise run of the extracted core at the corner's temperature gives the current noise of ICHG into a node held at mid-ramp. The count's error is that current averaged over the 1 ms gate (noise below 100 Hz counts as drift), together with the 10 MHz clock's quantisation at both ends of the counted periods. At typ the current gives 0.016 C rms and the clock 0.013 C, 0.021 C in all. The copy mirror makes most of the noise, and its flicker noise sets the level below about 250 Hz. The rppd resistors make noise in that run: R gives 4kT/R within 2% at 1 kHz, 6% of the current noise there. The comparators' noise moves single edges and does not accumulate over the count.

## Layout

The macro is 350.5 um wide and 463.9 um tall, with its origin at the lower left corner and all four pins on Metal4 at the lower edge (Ports). It passes the kit's DRC and LVS and the LEF check (`signoff run signoff/macro.toml`), and every whole-circuit figure above is simulated from its extracted layout. The core (bias with its start-up, PTAT stack and converter, 331.4 um by 356.7 um) is at the top inside a ring of substrate ties, and the oscillator and the buffer are under it, 60 um or more away.

![Macro layout](macro_layout.png)

The LEF abstract (CLASS BLOCK) blocks Metal1 to TopMetal2 over the whole outline except at the pins. Cells, wires and fill must stay 10 um clear of the outline, with substrate ties along that keep-out. The macro carries no fill and was simulated without any, so the chip's fill must make up the kit's global densities (Activ 35 to 55%, GatPoly at least 15%, Metal1 to Metal5 at least 35%, TopMetal1 and TopMetal2 at least 25%) outside the macro and its keep-out. The macro's own densities are 13.7% Activ, 11.0% GatPoly, 1.6 to 3.9% on Metal1 to Metal4, 14.2% Metal5 and 13.3% TopMetal1.

## Limitations

- The thermal-shutdown comparator with hysteresis is not part of this macro yet.
- Beyond the three locked corners, at the crossings of `make crossings` (block benches only): the stack's departure from PTAT at 125 C spans +2.58 to +2.88% over the corners and crossings together, 0.301% against a 0.3% band; and stack_margin_ends reads -5.7 mV at 125 C with ff MOS and wcs passives, on the top cell's lift sink. These stand open.
- At ss, 1.08 V and 125 C the converter's OTA tail is 53 mV short of 4 kT/q over its overdrive (83 mV with best-case passives) and its pass device 20 mV (37 mV). The loop gain there is 42.9 dB (42.7 dB) and V(TOP) is within 0.08% of VP, so the rows that depend on it are met. This stands open.
- Noise and resolution are estimates from .noise of the core, as above.
- The antenna rules are not run on the macro. VREF and OUT connect gates and drains of the macro to its pins on Metal4 only, and the chip-level antenna check must include the PMIC's wires to them.
