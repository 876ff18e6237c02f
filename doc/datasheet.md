# Disquad datasheet

Disquad is a 1-to-4 current-mode analog demultiplexer macro on IHP SG13G2 for an optical-link receiver. It samples a 64 GS/s differential input and hands four held 16 GS/s streams to the receiver's CMOS sub-ADCs, from one 2.5 V supply. A degenerated HBT pair turns the input into a current, and a four-way HBT quad steers that current into one channel's hold capacitors for each 15.625 ps window. The steering and reset lines come from two 16 GHz sinusoidal clocks in quadrature, so no 25 % duty-cycle clock is needed. Each channel integrates for one window, holds for its sub-ADC and is recharged by emitter followers a quarter period before its next window.

The core (Gm stage, quad and reset followers with their common-centroid array of hold capacitors) and the output follower are drawn and extracted, and every row simulates them so. The clock buffer and bias mirror are schematics with estimated wire loads.

![Drawn core](core_layout.png)

## Pins

| Pin | Direction | Level and load |
|---|---|---|
| INP, INN | analog input | 50 Ω on chip from each pin to VICM; 400 mVppd differential full scale, driven from 50 Ω referenced to VICM |
| CKIP, CKIN | clock input | 16 GHz sine, 600 mVppd differential, 50 Ω on chip from each pin to VCKCM (the I clock); may stop at its mean or at either peak and start again |
| CKQP, CKQN | clock input | as CKIP, CKIN, lagging them by 90° (the Q clock) |
| VICM | output | input common mode from the bias mirror, 1.23 V (slow_hot) to 1.37 V (fast_cold), 1.30 V at tt |
| VCKCM | output | clock common mode from the bias mirror, 1.90 V at tt |
| OUT0P … OUT3N | analog output | held differential streams, one pair per channel; held common mode 0.68 to 0.93 V at the read over the corners, at most 1.28 V at any instant with VCC at 2.625 V, clocks at their mean, stopped at a peak or running |
| VCC | supply | 2.5 V ± 5 % |
| VSS | ground | |

Channel m takes the input while its steering line is the highest of the four, in the order I+, Q+, I−, Q−, so its window is centred m × 15.625 ps after the peak of CKIP − CKIN, plus 16 to 21 ps of clock buffer delay. Each output is read by its sub-ADC 48 ps after the window centre as seen at the clock pins, ahead of the next reset. After that read, each sub-ADC capacitor stays within 4 mV (1 % of full scale) of its read value for 2.01 ps at fast_cold, 2.86 ps at fast_hot, 3.15 ps at slow_hot, 4.90 ps at tt and 8.42 ps at slow_cold. The differential value holds longer, because the first thing that moves is the common mode of both capacitors. The VICM and held output levels are the demux bench's `vicm_v` and `output_cm_v`, and the peak is the stress bench's `output_peak_v`, all from the final run (see Performance). VCKCM is from the bias mirror testbench (`make blocks`) at tt.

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

The extracted and model columns come from one run of `.ci/run` in a clean clone at commit 25c12b1, the final run, with the core and the output followers drawn and extracted. The schematic column is the run at commit da38c63, before the core was drawn, when the core had 6.0 µm MIM units and one Nx=4 instance per Gm device. Each figure is the worst over the corners (or the mismatch samples) unless a range is given.

| Row | Limit | Schematic (da38c63) | Extracted (25c12b1) | Model (25c12b1) | Status |
|---|---|---|---|---|---|
| Recombined SNDR at 1 GHz, tt | ≥ 30 dB | 50.0 dB | 50.1 dB | not modelled | met |
| Recombined SNDR at 1 GHz | ≥ 30 dB | 42.2 dB (slow_hot) | 41.9 dB (slow_hot) | not modelled | met |
| Gain at 1 GHz, each channel | −6 to 0 dB | −5.73 to −1.74 dB | −5.58 (slow_hot) to −1.58 dB (fast_cold) | −5.61 to −1.57 dB | met |
| 3-dB bandwidth, each channel | ≥ 20 GHz | 32.5 GHz (slow_hot) | 33.7 GHz (slow_hot), 37.8 GHz at tt | 39.0 GHz (slow_hot), 40.0 GHz at tt | met |
| HD3 at 7.125 GHz | ≤ −30 dBc | −38.4 dBc (slow_hot) | −36.6 dBc (slow_hot) | not modelled | met |
| Channel gain mismatch at 15.125 GHz, 16 samples | ≤ 0.3 dB | 0.24 dB | 0.21 dB | taken from the circuit | met |
| Sampling-instant error at 15.125 GHz, 16 samples | ≤ 1.5 ps | 0.09 ps | 0.08 ps | taken from the circuit | met |
| Supply power, tt | ≤ 240 mW | 206.8 mW | 206.0 mW | not modelled | met |
| Rated-voltage margin at VCC = 2.625 V | ≥ 0 V | 0.055 V (fast_cold, clocks at their mean) | 0.068 V (fast_cold, clocks stopped at a peak) | not modelled | met |
| Model against transistors, gain at 7.125 GHz | ≤ 0.5 dB | not run | whole circuit at 7.125 GHz, every corner | 0.01 to 0.18 dB over the corners | met |
| Model SNDR at 15.125 GHz after gain and skew calibration (stretch) | ≥ 28 dB | not run | seeds 1 to 4 give each channel's gain, instant and offset | 28.2 dB (slow_hot, worst seed), 30.6 dB or more at the other corners | met |
| Hold-phase feedthrough at 20 GHz (stretch) | ≤ −30 dB | −35.6 dB (slow_hot) | −31.4 dB (slow_hot) | not modelled | met |
| Output pin peak at 2.625 V (own row) | ≤ 1.32 V | 1.24 V (fast_cold, clocks at their mean) | 1.280 V (fast_cold, clocks stopped at a peak) | not modelled | met |
| Channel offset spread at 15.125 GHz, 16 samples (own row) | ≤ 5 mV | 8.9 mV | 11.0 mV (sample 11), median 5.4 mV | taken from the circuit | missed |
| Hold window after the read (own row) | ≥ 5 ps | not run | 2.01 ps (fast_cold), 4.90 ps at tt | not modelled | missed |
| Forward Vbc of the signal-path HBTs (own row) | ≤ 0.5 V | not run | 0.462 V (quad, fast_cold) | not modelled | met |
| Share of a held step at the sub-ADC at the read, output follower alone (own row) | ≥ 0.95 | not run | 0.968 (slow_cold), 0.981 at tt, 0.990 at fast_hot | 0.946 at slow_hot from the model's whole-circuit step, not judged | met |

The drawn core alone is held by `signoff run signoff/core.toml` in the same final run: the kit's DRC gives no error, LVS matches, and its held gain at 1 GHz is −3.87 (slow_cold) to −1.47 dB (fast_hot) against −6 to 0 dB. The output follower alone is held by `signoff run signoff/output_buffer.toml` in the same way. The k_read row judges tt, slow_cold and fast_hot, the corners of that configuration. The model's k_read, taken from a whole-circuit step, is 0.946 at slow_hot, so the share at slow_hot is below 0.95.

The model's gain and bandwidth are read off its curves by `make datasheet` from the final run's model parameters. The mismatch rows of the model column are not predictions: the model takes each seed's channel gains, instants and offsets from its own whole-circuit runs and adds jitter and noise to them.

## Layout

| Cell | Size | Area | Run |
|---|---|---|---|
| core (Gm stage, quad, reset followers, hold array) | 165.3 × 80.1 µm | 13242 µm² | `signoff run signoff/core.toml`, final run |
| output follower, one of eight | 38.2 × 30.6 µm | 1169 µm² | `signoff run signoff/output_buffer.toml`, final run |

Both cells pass the kit's DRC deck with no error and match their schematics in LVS. Every DC path in them is drawn within the kit's current-density limits at fast_cold's currents, by the project's own check (`make em`), which signoff does not make. Every HBT ring is contacted and tied to vss.

The kit's no-fill marker covers each cell on every level (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2), so chip-level fill stays out of the core and the followers, and no fill is drawn in them. The marker sits in a wrapper cell (`core_nofill`, `output_buffer_nofill`) that places the signed-off cell, and the chip places the wrapper. The extraction reads the signed-off cell without the marker, because Magic reads the marker as an obstruction that hides the layers under it.

![Drawn output follower](output_buffer_layout.png)

## Curves

The plots are drawn by `disquad/datasheet.py`, which `make datasheet` runs, from the final run's folder, and `doc/core_layout.png` by `make layout-png`.

Sampled gain against frequency at every corner, from the bandwidth bench (solid, one marker per channel) and from the model (dashed). In the final run the model stays within 0.5 dB of the mean of the four channels at the bench's tones up to 21.125 GHz at every corner, and up to 25.125 GHz at every corner but slow_hot, where it is 0.69 dB high. Above that it falls more slowly than they do at four corners and a little more quickly at fast_cold, so its bandwidth is 2.1 to 5.3 GHz higher than the circuit's at four corners and 1.0 GHz lower at fast_cold.

![Gain against frequency](gain_frequency.png)

The four held streams at 1 GHz at tt, at the sub-ADC capacitors, with the input at the pins.

![Held streams](held_streams.png)

Each channel's gain against the mean of the four and its sampling-instant error, over the 16 mismatch samples at tt.

![Mismatch spread](mismatch_spread.png)

## Model

The model (`disquad/model.py`) gives channel m the gain k_read · Gm(f) · Δt / C_H · sinc(π f Δt) / |1 − μ exp(−j 2π f T)|, with T = 62.5 ps, and adds each channel's offset and skew, the jitter error of the signal current at both window edges, kT/C and the Gm stage's noise. Its parameters come from block runs that the model bench makes at each corner of the final run:

| Corner | Gm (mS) | C_H (fF) | Δt (ps) | k_read | μ | kT/C (mV rms) | Gm noise (mV rms) | Jitter, 100 fs (mV rms) |
|---|---|---|---|---|---|---|---|---|
| tt | 11.91 | 266.3 | 15.16 | 0.983 | 0.66 % | 0.17 | 0.35 | 0.88 |
| slow_cold | 11.07 | 284.9 | 15.32 | 0.965 | 1.25 % | 0.15 | 0.29 | 0.77 |
| fast_hot | 12.77 | 247.9 | 15.00 | 0.993 | 0.57 % | 0.20 | 0.40 | 0.98 |
| slow_hot | 10.41 | 288.8 | 14.75 | 0.946 | 5.51 % | 0.18 | 0.30 | 0.69 |
| fast_cold | 13.52 | 246.3 | 15.34 | 0.995 | −0.16 % | 0.17 | 0.38 | 1.06 |

The noise terms are an estimate, because ngspice's devices are silent in a transient and it has no periodic noise analysis. The Gm noise is the stage's `.noise` output current weighted by one window, and the 100 fs of jitter at each window edge is assumed, because no clock source with jitter was simulated. In the run at commit 8060761, with these terms alone the recombined SNDR at 15.125 GHz would have been 39.6 to 40.1 dB over the corners, and the jitter term sets most of it. The channel offsets that calibration leaves in bring it to 28.2 to 35.4 dB over the corners and seeds of the final run.

## Not met, and not run

- The channel offset spread, a row of our own that gives offsets half of the error power that a 28 dB recombined SNDR allows, is missed at 11.0 mV against 5 mV, with a median of 5.4 mV. Three attempts on the followers and three on the steering quad are recorded in the design notes. The quad's junction-capacitance draws couple its neighbours' line swings into XP, and that share does not fall with more instances. The offsets are static, so the receiver's back-end must subtract each channel's offset as long as this row is missed.
- The hold window after the read, a row of our own, is missed at 2.01 ps (fast_cold) against 5 ps. In the run at commit 61a1102 each corner kept its capacitors within 4 mV for 9.2 to 11.9 ps after its own best read, but those reads lay from 39.0 ps (fast_cold) to 48.0 ps (slow_hot) after the window centre at the clock pins. With the drawn follower and hold array the 48 ps read at slow_hot now falls on the capacitor's settling edge (3.15 ps, against 11.86 ps before). A sub-ADC clock that follows the clock buffer's delay would meet the row. Three attempts are recorded in the design notes.
- The model's SNDR (a stretch row) is met at 28.2 dB at slow_hot with the final run's draws.
- The clock buffer and bias mirror are not drawn, so signoff labels every row "on the schematic" although the core and the output followers in it are extracted.
- The extraction is capacitance only. Magic's resistance extraction leaves parts of vss unconnected in these cells (design notes), so the wiring resistance of the core and the follower, among it the XP and XN feed, is not simulated.
- The mismatch rows run at tt only. The crossed corners (each supply end against the other corner sections, and the passives against the transistors) were run once outside CI with the block testbenches, the demux bench and the stress bench, and no row was missed there (design notes, at commit 9e84709, before the clock input stages were changed for stopped clocks). The bandwidth, HD3, feedthrough and mismatch benches were not run at the crossings, and the crossings were not run again after that change.
- No transient noise or clock jitter was simulated, and the model's noise terms are estimates.
- The model is held to the transistors on the gain at 7.125 GHz only. Above 21 GHz it departs from them by more than 0.5 dB at some corners, so its bandwidth is not a substitute for the bandwidth row.
- Pads, ESD protection and the supply network are not part of the macro and were not simulated.
