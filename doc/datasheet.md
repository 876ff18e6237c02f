# Disquad datasheet

Disquad is a 1-to-4 current-mode analog demultiplexer macro on IHP SG13G2 for an optical-link receiver. It samples a 64 GS/s differential input and hands four held 16 GS/s streams to the receiver's CMOS sub-ADCs, from one 2.5 V supply. A degenerated HBT pair turns the input into a current, and a four-way HBT quad steers that current into one channel's hold capacitors for each 15.625 ps window. The steering and reset lines come from two 16 GHz sinusoidal clocks in quadrature, so no 25 % duty-cycle clock is needed. Each channel integrates for one window, holds for its sub-ADC and is recharged by emitter followers a quarter period before its next window.

The core (Gm stage, quad and reset followers with their hold capacitors) is drawn and extracted. The clock buffer, output followers and bias mirror are schematics with estimated wire loads.

![Drawn core](core_layout.png)

## Pins

| Pin | Direction | Level and load |
|---|---|---|
| INP, INN | analog input | 50 Ω on chip from each pin to VICM; 400 mVppd differential full scale, driven from 50 Ω referenced to VICM |
| CKIP, CKIN | clock input | 16 GHz sine, 600 mVppd differential, 50 Ω on chip from each pin to VCKCM (the I clock) |
| CKQP, CKQN | clock input | as CKIP, CKIN, lagging them by 90° (the Q clock) |
| VICM | output | input common mode from the bias mirror, 1.23 V (slow_hot) to 1.37 V (fast_cold), 1.30 V at tt |
| VCKCM | output | clock common mode from the bias mirror, 1.90 V at tt |
| OUT0P … OUT3N | analog output | held differential streams, one pair per channel; held common mode 0.70 to 0.94 V at the read over the corners, at most 1.21 V at any instant with VCC at 2.625 V |
| VCC | supply | 2.5 V ± 5 % |
| VSS | ground | |

Channel m takes the input while its steering line is the highest of the four, in the order I+, Q+, I−, Q−, so its window is centred m × 15.625 ps after the peak of CKIP − CKIN, plus 16 to 21 ps of clock buffer delay. Each output is read by its sub-ADC 48 ps after the window centre as seen at the clock pins, ahead of the next reset. The VICM and held output levels are the demux bench's `vicm_v` and `output_cm_v`, and the peak is the stress bench's `output_peak_v`, all from the final run (see Performance). VCKCM is from the bias mirror testbench (`make blocks`) at tt.

## Conditions

| Condition | Value |
|---|---|
| Supply | 2.375 to 2.625 V |
| Temperature | −20 to 85 °C |
| Corners | tt (2.5 V, 27 °C); slow_cold (ss, 2.375 V, −20 °C, wcs resistors, capacitors and HBTs); fast_hot (ff, 2.625 V, 85 °C, bcs); slow_hot (ss, 2.375 V, 85 °C, wcs); fast_cold (ff, 2.625 V, −20 °C, bcs) |
| Mismatch | 16 fixed seeds at tt with the kit's mismatch sections; the model bench runs seeds 1 to 4 at every corner |
| Input | 400 mVppd differential at the pins |
| Load on every output pin | 30 fF of wiring, then 100 Ω (rppd) into a 50 fF sampling capacitor (cap_cmim) |
| Rated voltage | every device within its rating with VCC at 2.625 V |

## Performance

The extracted and model columns come from one run of `signoff run signoff/disquad.toml` in a clean clone at commit 8060761, the final run. The schematic column is the run at commit da38c63, before the core was drawn, when the core had 6.0 µm MIM units and one Nx=4 instance per Gm device. Each figure is the worst over the corners (or the mismatch samples) unless a range is given.

| Row | Limit | Schematic (da38c63) | Extracted core (8060761) | Model (8060761) | Status |
|---|---|---|---|---|---|
| Recombined SNDR at 1 GHz, tt | ≥ 30 dB | 50.0 dB | 50.5 dB | not modelled | met |
| Recombined SNDR at 1 GHz | ≥ 30 dB | 42.2 dB (slow_hot) | 42.5 dB (slow_hot) | not modelled | met |
| Gain at 1 GHz, each channel | −6 to 0 dB | −5.73 to −1.74 dB | −5.15 (slow_hot) to −1.02 dB (fast_cold) | −5.22 to −1.01 dB | met |
| 3-dB bandwidth, each channel | ≥ 20 GHz | 32.5 GHz (slow_hot) | 34.9 GHz (slow_hot), 38.7 GHz at tt | 39.1 GHz (slow_hot), 40.4 GHz at tt | met |
| HD3 at 7.125 GHz | ≤ −30 dBc | −38.4 dBc (slow_hot) | −37.3 dBc (slow_hot) | not modelled | met |
| Channel gain mismatch at 15.125 GHz, 16 samples | ≤ 0.3 dB | 0.24 dB | 0.24 dB | taken from the circuit | met |
| Sampling-instant error at 15.125 GHz, 16 samples | ≤ 1.5 ps | 0.09 ps | 0.09 ps | taken from the circuit | met |
| Supply power, tt | ≤ 240 mW | 206.8 mW | 206.8 mW | not modelled | met |
| Rated-voltage margin at VCC = 2.625 V | ≥ 0 V | 0.055 V (fast_cold) | 0.064 V (fast_cold) | not modelled | met |
| Model against transistors, gain at 7.125 GHz | ≤ 0.5 dB | not run | −5.96 (slow_hot) to −0.89 dB (fast_cold), the transistor side | 0.17 dB (tt and slow_cold), 0.06 to 0.17 dB over the corners | met |
| Model SNDR at 15.125 GHz after gain and skew calibration (stretch) | ≥ 28 dB | not run | seeds 1 to 4 give each channel's gain, instant and offset | 26.2 dB (slow_hot, seed 3), 28.8 dB at the other corners | missed at slow_hot |
| Hold-phase feedthrough at 20 GHz (stretch) | ≤ −30 dB | −35.6 dB (slow_hot) | −33.8 dB (slow_hot) | not modelled | met |
| Output pin peak at 2.625 V (own row) | ≤ 1.32 V | 1.24 V (fast_cold) | 1.21 V (fast_cold) | not modelled | met |
| Channel offset spread at 15.125 GHz, 16 samples (own row) | ≤ 5 mV | 8.9 mV | 14.0 mV (sample 6), median 6.2 mV | taken from the circuit | missed |

The drawn core alone is held by `signoff run signoff/core.toml` in the same final run: the kit's DRC gives no error, LVS matches, and its held gain at 1 GHz is −3.83 (slow_cold) to −1.03 dB (fast_hot) against −6 to 0 dB. It measures 163.8 × 61.0 µm (9998 µm²).

The model's gain and bandwidth are read off its curves by `make datasheet` from the final run's model parameters. The mismatch rows of the model column are not predictions: the model takes each seed's channel gains, instants and offsets from its own whole-circuit runs and adds jitter and noise to them.

## Curves

The plots are drawn by `disquad/datasheet.py`, which `make datasheet` runs, from the final run's folder, and `doc/core_layout.png` by `make layout-png`.

Sampled gain against frequency at every corner, from the bandwidth bench (solid, one marker per channel) and from the model (dashed). The model stays within 0.5 dB of the transistors up to 25 GHz at every corner. Above that it falls more slowly than they do at four corners, by up to 2.9 dB at 45 GHz at slow_hot, and a little more quickly at fast_cold, so its bandwidth is 1.6 to 4.3 GHz higher than the circuit's at four corners and 1.1 GHz lower at fast_cold.

![Gain against frequency](gain_frequency.png)

The four held streams at 1 GHz at tt, at the sub-ADC capacitors, with the input at the pins.

![Held streams](held_streams.png)

Each channel's gain against the mean of the four and its sampling-instant error, over the 16 mismatch samples at tt.

![Mismatch spread](mismatch_spread.png)

## Model

The model (`disquad/model.py`) gives channel m the gain k_read · Gm(f) · Δt / C_H · sinc(π f Δt) / |1 − μ exp(−j 2π f T)|, with T = 62.5 ps, and adds each channel's offset and skew, the jitter error of the signal current at both window edges, kT/C and the Gm stage's noise. Its parameters come from block runs that the model bench makes at each corner of the final run:

| Corner | Gm (mS) | C_H (fF) | Δt (ps) | k_read | μ | kT/C (mV rms) | Gm noise (mV rms) | Jitter, 100 fs (mV rms) |
|---|---|---|---|---|---|---|---|---|
| tt | 11.91 | 252.3 | 15.08 | 0.984 | 0.48 % | 0.18 | 0.36 | 0.92 |
| slow_cold | 11.07 | 276.0 | 15.25 | 0.971 | 1.12 % | 0.15 | 0.30 | 0.80 |
| fast_hot | 12.77 | 228.7 | 14.83 | 0.992 | 0.32 % | 0.21 | 0.43 | 1.06 |
| slow_hot | 10.41 | 279.1 | 14.80 | 0.957 | 5.05 % | 0.18 | 0.31 | 0.72 |
| fast_cold | 13.52 | 227.3 | 15.11 | 0.995 | −0.16 % | 0.17 | 0.41 | 1.15 |

The noise terms are an estimate, because ngspice's devices are silent in a transient and it has no periodic noise analysis. The Gm noise is the stage's `.noise` output current weighted by one window, and the 100 fs of jitter at each window edge is assumed, because no clock source with jitter was simulated. With these terms alone the recombined SNDR at 15.125 GHz would be 39.6 to 40.1 dB over the corners, and the jitter term sets most of it. The channel offsets that calibration leaves in, 4.7 to 11.2 mV in the model's seeds, bring it to 26.2 to 32.6 dB.

## Not met, and not run

- The channel offset spread, a row of our own that gives offsets half of the error power that a 28 dB recombined SNDR allows, is missed at 14.0 mV against 5 mV. Three attempts are recorded in the design notes, and the steering quad is now the largest share. The extracted netlist orders its devices differently from the schematic, so its mismatch samples draw other values. Its worst sample (6) is an outlier of the 16, and the median is 6.2 mV.
- The model's SNDR (a stretch row) is missed at slow_hot for two of the four seeds, at 26.2 and 27.3 dB, because of those offsets.
- The clock buffer, output followers and bias mirror are not drawn, so signoff labels every row "on the schematic" although the core in it is extracted.
- The mismatch rows run at tt only. The crossed corners (each supply end against the other corner sections, and the passives against the transistors) were run once outside CI with the block testbenches, the demux bench and the stress bench, and no row was missed there (design notes). The bandwidth, HD3, feedthrough and mismatch benches were not run at the crossings.
- No transient noise or clock jitter was simulated, and the model's noise terms are estimates.
- The model is held to the transistors on the gain at 7.125 GHz only. Above 25 GHz it departs from them by more than 0.5 dB, so its bandwidth is not a substitute for the bandwidth row.
- Pads, ESD protection and the supply network are not part of the macro and were not simulated.
