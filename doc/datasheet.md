# Disquad datasheet

Disquad is a 1-to-4 current-mode analog demultiplexer macro on IHP SG13G2 for an optical-link receiver. It samples a 64 GS/s differential input and hands four held 16 GS/s streams to the receiver's CMOS sub-ADCs, from one 2.5 V supply. A degenerated HBT pair turns the input into a current, and a four-way HBT quad steers that current into one channel's hold capacitors for each 15.625 ps window. The steering and reset lines come from two 16 GHz sinusoidal clocks in quadrature, so no 25 % duty-cycle clock is needed. Each channel integrates for one window, holds for its sub-ADC and is recharged by emitter followers a quarter period before its next window.

The core (Gm stage, quad and reset followers with their common-centroid array of hold capacitors) and the output follower are drawn and extracted, and every row simulates them so. The clock buffer and bias mirror are schematics with estimated wire loads.

![Drawn core](core_layout.png)

## Pins

| Pin | Direction | Level and load |
|---|---|---|
| INP, INN | analog input | 50 Ω on chip from each pin to VICM; 400 mVppd differential full scale, driven from 50 Ω referenced to VICM |
| CKIP, CKIN | clock input | 16 GHz sine, 600 mVppd differential, 50 Ω on chip from each pin to VCKCM (the I clock); may rest at its mean or at either peak before it starts (Clock requirements) |
| CKQP, CKQN | clock input | as CKIP, CKIN, lagging them by 90° (the Q clock) |
| VICM | output | input common mode from the bias mirror, 1.23 V (slow_hot) to 1.37 V (fast_cold), 1.30 V at tt |
| VCKCM | output | clock common mode from the bias mirror, 1.90 V at tt |
| OUT0P … OUT3N | analog output | held differential streams, one pair per channel; held common mode 0.68 to 0.93 V at the read over the corners, at most 1.28 V at any instant with VCC at 2.625 V, clocks at their mean, resting at a peak before they start, or running |
| VCC | supply | 2.5 V ± 5 % |
| VSS | ground | |

Channel m takes the input while its steering line is the highest of the four, in the order I+, Q+, I−, Q−, so its window is centred m × 15.625 ps after the peak of CKIP − CKIN, plus the clock buffer's delay. That delay is 13.7 ps at fast_cold, 15.3 ps at fast_hot, 17.7 ps at tt, 19.8 ps at slow_cold and 21.6 ps at slow_hot, the centroid of each channel's share of the quad's current in the model bench's lines run of the final run. Each output is read by its sub-ADC 48 ps after the window centre as seen at the clock pins, ahead of the next reset (Output). The VICM and held output levels are the demux bench's `vicm_v` and `output_cm_v`, and the peak is the stress bench's `output_peak_v`, all from the final run (see Performance). VCKCM is from the bias mirror testbench (`make blocks`) at tt.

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

## Electrical characteristics

Every figure that the benches print, over the five corners, from the final run: `.ci/run` in a clean clone at commit 7565f61, with the core and the output followers drawn and extracted and the clock buffer and bias mirror as schematics. Typical is tt. A figure printed once per channel (or once per mismatch seed, for the model's `sndr_db`) gives its range over the four at tt. The mismatch bench runs 16 samples at tt only, and its lines give the smallest, median and largest sample. The table is written by `make datasheet` from that run's folder.

<!-- electrical characteristics: written by `make datasheet` from the final run's folder -->
| Figure | Unit | Minimum | Typical (tt) | Maximum | Bench | View |
|---|---|---|---|---|---|---|
| supply_w | W | 0.16902 (slow_hot) | 0.20597 | 0.24623 (fast_cold) | demux | extracted core, output_buffer |
| power_mw | mW | 169.02 (slow_hot) | 205.97 | 246.23 (fast_cold) | demux | extracted core, output_buffer |
| vicm_v | V | 1.232 (slow_hot) | 1.3039 | 1.3675 (fast_cold) | demux | extracted core, output_buffer |
| vs_v | V | 1.6027 (slow_hot) | 1.7043 | 1.7923 (fast_cold) | demux | extracted core, output_buffer |
| vrb_v | V | 2.2455 (slow_hot) | 2.3739 | 2.49 (fast_cold) | demux | extracted core, output_buffer |
| sndr_db | dB | 41.919 (slow_hot) | 50.074 | 55.519 (fast_cold) | demux | extracted core, output_buffer |
| gain_db (4 per run) | dB | -5.577 (slow_hot) | -3.4422 to -3.4355 | -1.5824 (fast_cold) | demux | extracted core, output_buffer |
| spread_gain_db | dB | 0.0041145 (fast_cold) | 0.0067498 | 0.0079951 (slow_hot) | demux | extracted core, output_buffer |
| spread_instant_ps | ps | 0.01733 (slow_hot) | 0.023896 | 0.027602 (fast_cold) | demux | extracted core, output_buffer |
| output_cm_v (2 per run) | V | 0.68081 (slow_cold) | 0.83813 to 0.83854 | 0.93196 (fast_hot) | demux | extracted core, output_buffer |
| hold_window_ps | ps | 2.0128 (fast_cold) | 4.899 | 8.4223 (slow_cold) | demux | extracted core, output_buffer |
| vbc_forward_v | V | 0.32929 (fast_hot) | 0.36539 | 0.4622 (fast_cold) | demux | extracted core, output_buffer |
| bw_ghz (4 per run) | GHz | 33.654 (slow_hot) | 37.806 to 37.911 | 40.018 (fast_cold) | bandwidth | extracted core, output_buffer |
| hd3_dbc (4 per run) | dBc | -47.504 (fast_cold) | -42.553 to -42.46 | -36.556 (slow_hot) | hd3 | extracted core, output_buffer |
| stress_margin_v | V | 0.0681 (fast_cold_vdd_2.625) | 0.1557 | 0.2088 (fast_hot_vdd_2.625) | stress | extracted core, output_buffer |
| output_peak_v | V | 1.2239 (slow_hot_vdd_2.625) | 1.2495 | 1.28 (fast_cold_vdd_2.625) | stress | extracted core, output_buffer |
| vbc_forward_v | V | 0.4641 (fast_hot_vdd_2.625) | 0.5719 | 0.6836 (slow_cold_vdd_2.625) | stress | extracted core, output_buffer |
| feedthrough_db | dB | -56.575 (fast_cold) | -39.707 | -31.354 (slow_hot) | feedthrough | extracted core, output_buffer |
| gain_error_db (4 per run) | dB | 0.020982 (fast_cold) | 0.080011 to 0.10407 | 0.4862 (slow_hot) | model | model, extracted core, output_buffer |
| gain_1g_db (4 per run) | dB | -5.1948 (slow_hot) | -3.2448 to -3.2415 | -1.3966 (fast_cold) | model | model, extracted core, output_buffer |
| sndr_db (4 per run) | dB | 28.137 (slow_hot) | 31.225 to 33.742 | 35.178 (fast_cold) | model | model, extracted core, output_buffer |
| gain_mismatch_db | dB | 0.033036 (sample 13) | median 0.13062 | 0.20849 (sample 1) | mismatch, 16 samples at tt | extracted core, output_buffer |
| skew_ps | ps | 0.010191 (sample 16) | median 0.040437 | 0.078381 (sample 12) | mismatch, 16 samples at tt | extracted core, output_buffer |
| offset_spread_mv | mV | 2.0135 (sample 15) | median 5.4142 | 11.02 (sample 11) | mismatch, 16 samples at tt | extracted core, output_buffer |
| line_spread_mv | mV | 0.078318 (sample 15) | median 0.30415 | 0.40398 (sample 3) | mismatch, 16 samples at tt | extracted core, output_buffer |
<!-- end of electrical characteristics -->

## Performance

The extracted and model columns come from the final run. The schematic column is the run at commit da38c63, before the core was drawn, when the core had 6.0 µm MIM units and one Nx=4 instance per Gm device. Each figure is the worst over the corners (or the mismatch samples) unless a range is given.

| Row | Limit | Schematic (da38c63) | Extracted (final run) | Model (final run) | Status |
|---|---|---|---|---|---|
| Recombined SNDR at 1 GHz, tt | ≥ 30 dB | 50.0 dB | 50.1 dB | not modelled | met |
| Recombined SNDR at 1 GHz | ≥ 30 dB | 42.2 dB (slow_hot) | 41.9 dB (slow_hot) | not modelled | met |
| Gain at 1 GHz, each channel | −6 to 0 dB | −5.73 to −1.74 dB | −5.58 (slow_hot) to −1.58 dB (fast_cold) | −5.19 (slow_hot) to −1.40 dB (fast_cold), own row model_gain_1g | met |
| 3-dB bandwidth, each channel | ≥ 20 GHz | 32.5 GHz (slow_hot) | 33.7 GHz (slow_hot), 37.8 GHz at tt | 34.4 GHz (slow_hot), 38.0 GHz at tt | met |
| HD3 at 7.125 GHz | ≤ −30 dBc | −38.4 dBc (slow_hot) | −36.6 dBc (slow_hot) | not modelled | met |
| Channel gain mismatch at 15.125 GHz, 16 samples | ≤ 0.3 dB | 0.24 dB | 0.21 dB | taken from the circuit | met |
| Sampling-instant error at 15.125 GHz, 16 samples | ≤ 1.5 ps | 0.09 ps | 0.08 ps | taken from the circuit | met |
| Supply power, tt | ≤ 240 mW | 206.8 mW | 206.0 mW | not modelled | met |
| Rated-voltage margin at VCC = 2.625 V | ≥ 0 V | 0.055 V (fast_cold, clocks at their mean) | 0.068 V (fast_cold, clocks stopped at a peak) | not modelled | met |
| Model against transistors, gain at 7.125 GHz | ≤ 0.5 dB | not run | whole circuit at 7.125 GHz, every corner | 0.49 dB (slow_hot), 0.02 to 0.20 dB at the other corners | met |
| Model SNDR at 15.125 GHz after gain and skew calibration (stretch) | ≥ 28 dB | not run | seeds 1 to 4 give each channel's gain, instant and offset | 28.1 dB (slow_hot, worst seed), 30.6 dB or more at the other corners | met |
| Hold-phase feedthrough at 20 GHz (stretch) | ≤ −30 dB | −35.6 dB (slow_hot) | −31.4 dB (slow_hot) | not modelled | met |
| Output pin peak at 2.625 V (own row) | ≤ 1.32 V | 1.24 V (fast_cold, clocks at their mean) | 1.280 V (fast_cold, clocks stopped at a peak) | not modelled | met |
| Channel offset spread at 15.125 GHz, 16 samples (own row) | ≤ 5 mV | 8.9 mV | 11.0 mV (sample 11), median 5.4 mV | taken from the circuit | missed |
| Hold window after the read (own row) | ≥ 5 ps | not run | 2.01 ps (fast_cold), 4.90 ps at tt | not modelled | missed |
| Forward Vbc of the signal-path HBTs (own row) | ≤ 0.5 V | not run | 0.462 V (quad, fast_cold) | not modelled | met |
| Share of a held step at the sub-ADC at the read, output follower alone (own row) | ≥ 0.95 | not run | 0.968 (slow_cold), 0.981 at tt, 0.990 at fast_hot | 0.946 (slow_hot) to 0.997 (fast_cold) from the model's block run, not judged | met |

The drawn core alone is held by `signoff run signoff/core.toml` in the same final run: the kit's DRC gives no error, LVS matches, and its held gain at 1 GHz is −3.87 (slow_cold) to −1.47 dB (fast_hot) against −6 to 0 dB. The output follower alone is held by `signoff run signoff/output_buffer.toml` in the same way. The k_read row judges tt, slow_cold and fast_hot, the corners of that configuration. The model's own run of the followers, driven by the measured window current and read at the benches' read instant, gives 0.946 at slow_hot, so the share at slow_hot is below 0.95.

Every planted fault is caught in the final run. The halved degeneration resistor fails both gain_1g and the model's own gain at 1 GHz, because the model takes its Gm from the Gm stage alone.

The model's gain and bandwidth are read off its curves by `make datasheet` from the final run's model parameters. The mismatch rows of the model column are not predictions: the model takes each seed's channel gains, instants and offsets from its own whole-circuit runs and adds jitter and noise to them.

## Input

The input pins are terminated on chip by 50 Ω (rppd) from each pin to VICM, which the bias mirror stacks from ground. VICM is 1.30 V at tt and 1.23 (slow_hot) to 1.37 V (fast_cold) over the corners (`vicm_v`). The driver is expected to be DC-coupled to VICM, or AC-coupled with its own bias on VICM. The return loss of the terminations and the Gm stage against 100 Ω differential, from the AC sweep in the model bench's Gm run of the final run (the Gm stage as a schematic, with no pad or ESD), is:

| Corner | 1 GHz | 10 GHz | 20 GHz | 30 GHz | 40 GHz |
|---|---|---|---|---|---|
| tt | 51.3 dB | 32.6 dB | 26.3 dB | 22.3 dB | 19.3 dB |
| slow_cold | 29.1 dB | 27.1 dB | 23.6 dB | 20.5 dB | 17.9 dB |
| fast_hot | 27.6 dB | 26.7 dB | 24.5 dB | 22.0 dB | 19.5 dB |
| slow_hot | 32.3 dB | 27.9 dB | 22.9 dB | 19.3 dB | 16.4 dB |
| fast_cold | 30.9 dB | 29.6 dB | 27.0 dB | 24.2 dB | 21.6 dB |

The terminations' rppd moves by about 10 % at the extreme corners, which sets the return loss at low frequency there, and the Gm pair's input capacitance sets it at the top.

## Output

Each output pin is an emitter follower that draws about 2 mA at tt (the followers' share of the power, below), and each is loaded in every bench by the sub-ADC model under Conditions. The held common mode at the read is 0.84 V at tt and 0.68 (slow_cold) to 0.93 V (fast_hot) over the corners, and the four channels agree within 1 mV (`output_cm_v`). No output pin rises above 1.280 V with VCC at 2.625 V, with the clocks at their mean or resting at a peak before they start (`output_peak_v`, fast_cold).

The sub-ADC reads channel m 48 ps after the window centre at the clock pins. After that read, each sub-ADC capacitor stays within 4 mV (1 % of full scale) of its read value for the hold window below (`hold_window_ps`, lowest channel). The differential value holds longer, because the first thing that moves is the common mode of both capacitors, lifted by the reset line through the reset followers' junctions.

| Corner | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|
| hold window after the read (ps) | 4.90 | 8.42 | 2.86 | 3.15 | 2.01 |

The window is short of the 5 ps that our own row asks at four corners, because the fixed read from the clock pins lands at a different point of each corner's valley (Not met, and not run).

## Clock requirements

The clocks are two 16 GHz sines in quadrature, 600 mVppd differential at each pair's pins, Q lagging I by 90°. The figures below come from `make clock-requirements`, run outside CI on the tree of commit 22b86fb with the Q phase-error parameter and the clock-start bench added (committed in 4a14648 and 7565f61, with the circuit unchanged up to the final run), and from `make jitter` on the final run. Every figure is from the extracted core and output followers.

| Requirement | Value | How it was found |
|---|---|---|
| Clock amplitude | 424 to 848 mVppd (−3 to +3 dB) | every row at its worst corner held at −3, −1.5, +1.5 and +3 dB; at +3 dB the output pin peak at fast_cold reaches 1.319 V against 1.32 V, so the clock must not be larger; at −3 dB the gain at slow_hot is −5.79 dB against −6 dB; the bandwidth ran at −3 dB only, and the gain mismatch and skew over the mismatch samples at 600 mVppd only |
| I/Q phase error | Q within 0.8° early to 1.2° late of quadrature | the worst of the 16 mismatch samples at tt reaches 0.3 dB of gain mismatch there, interpolated between 0° and the 16-sample runs at +1.5° (0.319 dB) and −2° (0.429 dB) |
| Gain mismatch and skew per degree of phase error | 0.10 to 0.11 dB/° and up to 0.014 ps/° (nominal netlist); 0.074 (late) to 0.111 dB/° (early) and up to 0.015 ps/° in the worst of 16 samples | mismatch bench at tt, 15.125 GHz, phase error from −2° to +2° |
| Clock jitter at each window edge | 122 fs rms at slow_hot (the worst of the four seeds, whose offsets leave 28.4 dB with no jitter), 287 fs rms or more at the other corners; the model assumes 100 fs | `make jitter`: the model's SNDR at 15.125 GHz after calibration, each corner and mismatch seed of the final run, against 28 dB |
| Time from clock start until every channel's gain is within 0.05 dB of its settled value | 3.4 ns from a clock at its mean and 5.1 ns from a stopped clock, both at fast_cold; 0.25 to 3.0 ns at the other corners | clock-start bench, DC input of each sign, 12 ns records from the start |

A clock source may rest at its mean or at either peak before it starts, as the stress bench's transients show (the start row above and the rated-voltage row under Performance). The gain that remains to settle after a start is HBT self-heating, at most 0.1 dB with a time constant near 5 ns, so gain calibration should begin about 5 ns after the clock starts. A clock that stops while it runs and restarts is not covered (Not met, and not run).

## Power

The macro draws 206.0 mW at tt with a 1 GHz, 400 mVppd input and the clocks running, and 169.0 (slow_hot) to 246.2 mW (fast_cold) over the corners (`power_mw`, final run). The 240 mW limit applies at tt. `make power` at commit ee9f4de ran the same bench with each block on its own supply, and its sum equals `power_mw` within 0.001 %:

| Block | Power at tt (mW) | Share |
|---|---|---|
| clock buffer | 143.9 | 70 % |
| output followers (eight) | 39.7 | 19 % |
| core | 13.9 | 7 % |
| bias mirror | 8.5 | 4 % |
| total | 206.0 | |

## Receiver requirements

The channel offsets are static, so gain and skew calibration leave them in the recombined stream. In the 16 mismatch samples at tt the spread between channels is up to 11.0 mV against our own limit of 5 mV (median 5.4 mV). As long as that row is missed, the sub-ADC back-end must subtract each channel's offset, for example from a quiet-input average, before the four streams are recombined.

The sub-ADC must sample within the hold window above, and its clock must follow the clock buffer's delay, which moves by 7.9 ps over the corners (Pins).

## Layout and area

| Cell | Size | Area | Source |
|---|---|---|---|
| core (Gm stage, quad, reset followers, hold array) | 165.3 × 80.1 µm | 13242 µm² | drawn; `signoff run signoff/core.toml`, final run |
| output follower, one of eight | 38.2 × 30.6 µm | 1169 µm² each, 9348 µm² for eight | drawn; `signoff run signoff/output_buffer.toml`, final run |
| clock buffer | about 328 × 147 µm | about 48300 µm² | estimate, `make area` at commit ee9f4de |
| bias mirror | about 165 × 90 µm | about 14900 µm² | estimate, `make area` at commit ee9f4de |
| macro outline | about 328 × 328 µm | about 0.108 mm² | estimate, `make area` at commit ee9f4de |

The clock buffer and the bias mirror are not drawn yet. Each estimate is the block's device area, summed from the kit's device outlines over its netlist, over the drawn core's packing factor (0.46 of its cell). In the floorplan of the estimate the clock buffer spans the macro over the core's top edge, where the eight lines leave, two by two followers sit at each end of the core beside the hold-node joins, and the bias mirror lies under the core, with 5 µm between blocks. Both undrawn blocks are mostly MIM capacitors, which pack more densely than the core's HBTs (the clock buffer would need about 37700 µm² with its MIMs as abutting arrays), so the drawn macro is expected to come out smaller.

Both cells pass the kit's DRC deck with no error and match their schematics in LVS. Every DC path in them is drawn within the kit's current-density limits at fast_cold's currents, by the project's own check (`make em`), which signoff does not make. Every HBT ring is contacted and tied to vss.

The kit's no-fill marker covers each cell on every level (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2), so chip-level fill stays out of the core and the followers, and no fill is drawn in them. The marker sits in a wrapper cell (`core_nofill`, `output_buffer_nofill`) that places the signed-off cell, and the chip places the wrapper. The extraction reads the signed-off cell without the marker, because Magic reads the marker as an obstruction that hides the layers under it.

![Drawn output follower](output_buffer_layout.png)

## Curves

The plots are drawn by `disquad/datasheet.py`, which `make datasheet` runs, from the final run's folder, and `doc/core_layout.png` by `make layout-png`.

Sampled gain against frequency at every corner, from the bandwidth bench (solid, one marker per channel) and from the model (dashed), whose window is each channel's measured share of the quad's current in place of the sinc. In the final run the model stays within 0.5 dB of the mean of the four channels at every bench tone up to 25.125 GHz at every corner. Above 25 GHz it stays within 0.5 dB up to 41.125 GHz at tt and fast_hot, 37.125 GHz at slow_cold and 29.125 GHz at slow_hot, where it is 0.36 to 0.40 dB high from 25 to 29 GHz. At fast_cold it is 0.46 to 0.56 dB low from 25 to 33 GHz. Its bandwidth is within 1.7 GHz of the circuit's at every corner (34.4 against 33.7 GHz at slow_hot).

![Gain against frequency](gain_frequency.png)

The four held streams at 1 GHz at tt, at the sub-ADC capacitors, with the input at the pins.

![Held streams](held_streams.png)

Each channel's gain against the mean of the four and its sampling-instant error, over the 16 mismatch samples at tt.

![Mismatch spread](mismatch_spread.png)

## Model

The model (`disquad/model.py`) gives channel m the gain k_read · Gm(f) · |W_m(f)| / C_H / |1 − μ exp(−j 2π f T)|, with T = 62.5 ps and W_m(f) the transform of the channel's measured window, and adds each channel's offset and skew, the jitter error of the signal current at both window edges (with Gm(f) at the tone), kT/C and the Gm stage's noise. Every parameter comes from a block run that the model bench makes at each corner of the final run, never from the whole-circuit run that it is compared with: Gm(f) and its noise from the Gm stage alone, each channel's window from the quad's collector currents in the core on the clock buffer's lines with a DC input, C_H and μ from a charge on a hold node in the same run, and k_read from the output followers alone, driven by the measured window current. Δt is each channel's window integral:

| Corner | Gm (mS) | C_H (fF) | Δt (ps) | k_read | μ | kT/C (mV rms) | Gm noise (mV rms) |
|---|---|---|---|---|---|---|---|
| tt | 11.91 | 266.3 | 15.62 to 15.63 | 0.985 | 0.49 % | 0.17 | 0.33 |
| slow_cold | 11.07 | 284.8 | 15.62 to 15.63 | 0.967 | 0.86 % | 0.15 | 0.28 |
| fast_hot | 12.77 | 247.9 | 15.62 to 15.63 | 0.995 | 0.46 % | 0.20 | 0.38 |
| slow_hot | 10.41 | 288.8 | 15.62 to 15.63 | 0.946 | 4.51 % | 0.18 | 0.27 |
| fast_cold | 13.52 | 246.3 | 15.62 to 15.63 | 0.997 | -0.18 % | 0.17 | 0.38 |

Each channel's window is centred 17.7 ps (tt), 19.8 ps (slow_cold), 15.3 ps (fast_hot), 21.6 ps (slow_hot) and 13.7 ps (fast_cold) after its window centre at the clock pins, the clock buffer's delay. The quad passes 96 to 103 % of the Gm stage's AC current in the lines run.

The noise terms are an estimate, because ngspice's devices are silent in a transient and it has no periodic noise analysis. The Gm noise is the stage's `.noise` output current weighted by |W(f)|², and the 100 fs of jitter at each window edge is assumed, because no clock source with jitter was simulated. With these terms alone the model's SNDR at 15.125 GHz (the noise-only SNDR that the model bench prints) is 39.35 to 39.47 dB over the corners of the final run, and the jitter term sets most of it. The channel offsets that calibration leaves in bring it to 28.1 to 35.2 dB over the corners and seeds.

The model is high against the transistors at every corner, by 0.49 dB at 7.125 GHz and 0.38 dB at 1 GHz at slow_hot. About 2.5 % (tt) to 3.3 % (slow_hot) of the window's charge that the quad delivers never shows on the hold node, most likely because the reset followers still clamp the node as the window opens. The model does not carry that loss yet (design notes).

## Not met, and not run

- The channel offset spread, a row of our own that gives offsets half of the error power that a 28 dB recombined SNDR allows, is missed at 11.0 mV against 5 mV, with a median of 5.4 mV. Three attempts on the followers and three on the steering quad are recorded in the design notes. The quad's junction-capacitance draws couple its neighbours' line swings into XP, and that share does not fall with more instances. The offsets are static, so the receiver's back-end must subtract each channel's offset as long as this row is missed.
- The hold window after the read, a row of our own, is missed at 2.01 ps (fast_cold) against 5 ps. In the run at commit 61a1102 each corner kept its capacitors within 4 mV for 9.2 to 11.9 ps after its own best read, but those reads lay from 39.0 ps (fast_cold) to 48.0 ps (slow_hot) after the window centre at the clock pins. With the drawn follower and hold array the 48 ps read at slow_hot now falls on the capacitor's settling edge (3.15 ps, against 11.86 ps before). A sub-ADC clock that follows the clock buffer's delay would meet the row. Three attempts are recorded in the design notes.
- The model's SNDR (a stretch row) is met at 28.1 dB at slow_hot with the final run's draws.
- The model's agreement (model_gain) is met with 0.014 dB to spare at slow_hot. The model leaves out the 2.5 to 3.3 % of the window's charge that never shows on the hold node (design notes).
- A clock that stops while it runs is not covered: a review of the clock work found that it carries the lines past their running peaks (design review case 39). The datasheet covers a clock that rests at its mean or at a peak before it starts.
- The clock buffer and bias mirror are not drawn, so signoff labels every row "on the schematic" although the core and the output followers in it are extracted.
- The extraction is capacitance only. Magic's resistance extraction leaves parts of vss unconnected in these cells (design notes), so the wiring resistance of the core and the follower, among it the XP and XN feed, is not simulated.
- The mismatch rows run at tt only. The crossed corners (each supply end against the other corner sections, and the passives against the transistors) were run once outside CI with the block testbenches, the demux bench and the stress bench, and no row was missed there (design notes, at commit 9e84709, before the clock input stages were changed for stopped clocks). The bandwidth, HD3, feedthrough and mismatch benches were not run at the crossings, and the crossings were not run again after that change.
- No transient noise or clock jitter was simulated, and the model's noise terms are estimates.
- The model is held to the transistors on the gain at 7.125 GHz only. Its bandwidth is not a substitute for the bandwidth row (Curves).
- Pads, ESD protection and the supply network are not part of the macro and were not simulated.
