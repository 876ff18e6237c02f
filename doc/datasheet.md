# Disquad datasheet

Disquad is a 1-to-4 current-mode analog demultiplexer macro on IHP SG13G2 for an optical-link receiver. It samples a 64 GS/s differential input and hands four held 16 GS/s streams to the receiver's CMOS sub-ADCs, from one 2.5 V supply. A degenerated HBT pair turns the input into a current, and a four-way HBT quad steers that current into one channel's hold capacitors for each 15.625 ps window. The steering and reset lines come from two 16 GHz sinusoidal clocks in quadrature, so no 25 % duty-cycle clock is needed. Each channel integrates for one window, holds for its sub-ADC and is recharged by emitter followers a quarter period before its next window.

The core (Gm stage, quad and reset followers with their common-centroid array of hold capacitors) and the output follower are drawn and extracted, and every row simulates them so. The clock buffer and bias mirror are schematics with estimated wire loads.

![Drawn core](core_layout.png)

## Pins

| Pin | Direction | Level and load |
|---|---|---|
| INP, INN | analog input | 50 Ω on chip from each pin to VICM; 400 mVppd differential full scale, driven from 50 Ω referenced to VICM |
| CKIP, CKIN | clock input | 16 GHz sine, 600 mVppd differential, 50 Ω on chip from each pin to VCKCM (the I clock); may rest at its mean or at either peak before it starts, and may stop at either peak while it runs and start again (Clock requirements) |
| CKQP, CKQN | clock input | as CKIP, CKIN, lagging them by 90° (the Q clock) |
| VICM | output | input common mode from the bias mirror, 1.23 V (slow_hot) to 1.37 V (fast_cold), 1.30 V at tt |
| VCKCM | output | clock common mode from the bias mirror, 1.90 V at tt |
| OUT0P … OUT3N | analog output | held differential streams, one pair per channel; held common mode 0.67 to 0.91 V at the read over the corners, at most 1.27 V at any instant with VCC at 2.625 V, clocks at their mean, resting at a peak before they start, stopping while they run, or running |
| VCC | supply | 2.5 V ± 5 % |
| VSS | ground | |

Channel m takes the input while its steering line is the highest of the four, in the order I+, Q+, I−, Q−, so its window is centred m × 15.625 ps after the peak of CKIP − CKIN, plus the clock buffer's delay. That delay is 14.7 ps at fast_cold, 16.2 ps at fast_hot, 18.8 ps at tt, 20.9 ps at slow_cold and 22.7 ps at slow_hot, the centroid of each channel's share of the quad's current in the model bench's lines run of the final run. Each output is read by its sub-ADC 48 ps after the window centre as seen at the clock pins, ahead of the next reset (Output). The VICM and held output levels are the demux bench's `vicm_v` and `output_cm_v`, and the peak is the stress bench's `output_peak_v`, all from the final run (see Performance). VCKCM is from the bias mirror testbench (`make blocks`) at tt.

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
| Supply ramp | 10 ns or slower from 0 to 2.625 V. Every device is within its rating once VCC has reached 2.625 V. While VCC ramps, the output followers pass 1.6 V of Vce at every corner but fast_hot (Supply) |

## Electrical characteristics

Every figure that the benches print, over the five corners, from the final run: `.ci/run` in a clean clone at commit d0d6db7, with the core and the output followers drawn and extracted and the clock buffer and bias mirror as schematics. Typical is tt. A figure printed once per channel (or once per mismatch seed, for the model's `sndr_db`) gives its range over the four at tt. The mismatch bench runs 16 samples at tt and the restart bench 16 samples at fast_cold, and their lines give the smallest, median and largest sample. The table is written by `make datasheet` from that run's folder.

<!-- electrical characteristics: written by `make datasheet` from the final run's folder -->
| Figure | Unit | Minimum | Typical (tt) | Maximum | Bench | View |
|---|---|---|---|---|---|---|
| supply_w | W | 0.16896 (slow_hot) | 0.20587 | 0.24609 (fast_cold) | demux | extracted core, output_buffer |
| power_mw | mW | 168.96 (slow_hot) | 205.87 | 246.09 (fast_cold) | demux | extracted core, output_buffer |
| vicm_v | V | 1.2319 (slow_hot) | 1.3038 | 1.3674 (fast_cold) | demux | extracted core, output_buffer |
| vs_v | V | 1.6025 (slow_hot) | 1.7041 | 1.792 (fast_cold) | demux | extracted core, output_buffer |
| vrb_v | V | 2.2455 (slow_hot) | 2.3739 | 2.49 (fast_cold) | demux | extracted core, output_buffer |
| sndr_db | dB | 42.077 (slow_hot) | 50.642 | 55.908 (fast_cold) | demux | extracted core, output_buffer |
| gain_db (4 per run) | dB | -5.5037 (slow_hot) | -3.303 to -3.297 | -1.4224 (fast_cold) | demux | extracted core, output_buffer |
| spread_gain_db | dB | 0.0034154 (fast_cold) | 0.0059773 | 0.0071195 (slow_hot) | demux | extracted core, output_buffer |
| spread_instant_ps | ps | 0.016203 (slow_hot) | 0.022999 | 0.026478 (fast_cold) | demux | extracted core, output_buffer |
| output_cm_v (2 per run) | V | 0.66598 (slow_cold) | 0.82072 to 0.82111 | 0.91205 (fast_hot) | demux | extracted core, output_buffer |
| hold_window_ps | ps | 1.6222 (fast_cold) | 4.9357 | 8.4744 (slow_cold) | demux | extracted core, output_buffer |
| vbc_forward_v | V | 0.33579 (fast_hot) | 0.37493 | 0.44244 (fast_cold) | demux | extracted core, output_buffer |
| bw_ghz (4 per run) | GHz | 33.196 (slow_hot) | 37.253 to 37.289 | 39.311 (fast_cold) | bandwidth | extracted core, output_buffer |
| hd3_dbc (4 per run) | dBc | -46.467 (fast_cold) | -42.095 to -41.994 | -36.282 (slow_hot) | hd3 | extracted core, output_buffer |
| stress_margin_v | V | 0.0619 (fast_cold_vdd_2.625) | 0.113 | 0.1498 (slow_hot_vdd_2.625) | stress | extracted core, output_buffer |
| output_peak_v | V | 1.2557 (slow_cold_vdd_2.625) | 1.2639 | 1.2639 (tt_vdd_2.625) | stress | extracted core, output_buffer |
| vbc_forward_v | V | 0.6967 (fast_hot_vdd_2.625) | 0.7177 | 0.8369 (slow_cold_vdd_2.625) | stress | extracted core, output_buffer |
| feedthrough_db | dB | -55.903 (fast_cold) | -38.376 | -29.989 (slow_hot) | feedthrough | extracted core, output_buffer |
| gain_error_db (4 per run) | dB | 0.042618 (fast_hot) | 0.074543 to 0.1014 | 0.3014 (slow_hot) | model | model, extracted core, output_buffer |
| gain_1g_db (4 per run) | dB | -5.3032 (slow_hot) | -3.2828 to -3.2796 | -1.4134 (fast_cold) | model | model, extracted core, output_buffer |
| sndr_db (4 per run) | dB | 25.146 (slow_hot) | 28.483 to 31.778 | 32.806 (slow_hot) | model | model, extracted core, output_buffer |
| gain_1g_db (4 per run) | dB | -5.3032 (slow_hot) | -3.2828 to -3.2796 | -1.4134 (fast_cold) | model_blocks | model, extracted core, output_buffer |
| gain_mismatch_db | dB | 0.044417 (sample 10) | median 0.10885 | 0.19021 (sample 16) | mismatch, 16 samples at tt | extracted core, output_buffer |
| skew_ps | ps | 0.020957 (sample 9) | median 0.044088 | 0.094048 (sample 8) | mismatch, 16 samples at tt | extracted core, output_buffer |
| offset_spread_mv | mV | 1.6964 (sample 14) | median 5.6486 | 9.9941 (sample 9) | mismatch, 16 samples at tt | extracted core, output_buffer |
| line_spread_mv | mV | 0.051234 (sample 14) | median 0.2643 | 0.3835 (sample 8) | mismatch, 16 samples at tt | extracted core, output_buffer |
| output_peak_v | V | 1.2004 (sample 16) | median 1.2142 | 1.2231 (sample 12) | restart, 16 samples at fast_cold | extracted core, output_buffer |
<!-- end of electrical characteristics -->

## Performance

The extracted and model columns come from the final run. The schematic column is the run at commit da38c63, before the core was drawn, when the core had 6.0 µm MIM units and one Nx=4 instance per Gm device. Each figure is the worst over the corners (or the mismatch samples) unless a range is given.

| Row | Limit | Schematic (da38c63) | Extracted (final run) | Model (final run) | Status |
|---|---|---|---|---|---|
| Recombined SNDR at 1 GHz, tt | ≥ 30 dB | 50.0 dB | 50.6 dB | not modelled | met |
| Recombined SNDR at 1 GHz | ≥ 30 dB | 42.2 dB (slow_hot) | 42.1 dB (slow_hot) | not modelled | met |
| Gain at 1 GHz, each channel | −6 to 0 dB | −5.73 to −1.74 dB | −5.50 (slow_hot) to −1.42 dB (fast_cold) | −5.30 (slow_hot) to −1.41 dB (fast_cold), own row model_gain_1g | met |
| 3-dB bandwidth, each channel | ≥ 20 GHz | 32.5 GHz (slow_hot) | 33.2 GHz (slow_hot), 37.3 GHz at tt | 33.8 GHz (slow_hot), 37.4 GHz at tt | met |
| HD3 at 7.125 GHz | ≤ −30 dBc | −38.4 dBc (slow_hot) | −36.3 dBc (slow_hot) | not modelled | met |
| Channel gain mismatch at 15.125 GHz, 16 samples | ≤ 0.3 dB | 0.24 dB | 0.19 dB | taken from the circuit | met |
| Sampling-instant error at 15.125 GHz, 16 samples | ≤ 1.5 ps | 0.09 ps | 0.09 ps | taken from the circuit | met |
| Supply power, tt | ≤ 240 mW | 206.8 mW | 205.9 mW | not modelled | met |
| Rated-voltage margin at VCC = 2.625 V | ≥ 0 V | 0.055 V (fast_cold, clocks at their mean) | 0.062 V (fast_cold, clocks stopped while running) | not modelled | met |
| Model against transistors, gain at 7.125 GHz | ≤ 0.5 dB | not run | whole circuit at 7.125 GHz, every corner | 0.30 dB (slow_hot), 0.04 to 0.17 dB at the other corners | met |
| Model SNDR at 15.125 GHz after gain and skew calibration (stretch) | ≥ 28 dB | not run | seeds 1 to 4 give each channel's gain, instant and offset | 25.1 dB (slow_hot, seed 3), 27.9 dB (slow_cold, seed 3), 28.5 dB or more at the other corners | missed |
| Hold-phase feedthrough at 20 GHz (stretch) | ≤ −30 dB | −35.6 dB (slow_hot) | −29.99 dB (slow_hot) | not modelled | missed |
| Output pin peak at 2.625 V (own row) | ≤ 1.32 V | 1.24 V (fast_cold, clocks at their mean) | 1.264 V (tt, clocks stopped while running) | not modelled | met |
| Output pin peak in the frozen restart, 16 samples at fast_cold (own row) | ≤ 1.32 V | not run | 1.223 V (sample 12), 1.200 V at the lowest | not modelled | met |
| Channel offset spread at 15.125 GHz, 16 samples (own row) | ≤ 5 mV | 8.9 mV | 10.0 mV (sample 9), median 5.6 mV | taken from the circuit | missed |
| Hold window after the read (own row) | ≥ 5 ps | not run | 1.62 ps (fast_cold), 4.94 ps at tt | not modelled | missed |
| Forward Vbc of the signal-path HBTs (own row) | ≤ 0.5 V | not run | 0.442 V (quad, fast_cold) | not modelled | met |
| Share of a held step at the sub-ADC at the read, output follower alone (own row) | ≥ 0.95 | not run | 0.968 (slow_cold), 0.981 at tt, 0.990 at fast_hot | 0.938 (slow_hot) to 0.997 (fast_cold) from the model's block run, not judged | met |

The drawn core alone is held by `signoff run signoff/core.toml` in the same final run: the kit's DRC gives no error, LVS matches, and its held gain at 1 GHz is −3.88 (slow_cold) to −1.47 dB (fast_hot) against −6 to 0 dB. The output follower alone is held by `signoff run signoff/output_buffer.toml` in the same way. The k_read row judges tt, slow_cold and fast_hot, the corners of that configuration. The model's own run of the followers, driven by the measured window current and read at the benches' read instant, gives 0.938 at slow_hot, so the share at slow_hot is below 0.95.

Every planted fault is caught in the final run. The halved degeneration resistor fails both gain_1g and the model's own gain at 1 GHz, because the model takes its Gm from the Gm stage alone. Leaving out the clock drivers' collector clamps takes the pins to 1.34 to 1.36 V in the stop while running at every corner. The 30 Ω between the clock input stages' emitters, which the frozen start used to fail by 0.13 V, now fails it by only 5 mV at fast_cold, because the clamps and the reset pairs' emitter legs absorb most of what it does.

The model's gain and bandwidth are read off its curves by `make datasheet` from the final run's model parameters. The mismatch rows of the model column are not predictions: the model takes each seed's channel gains, instants and offsets from its own whole-circuit runs and adds jitter and noise to them.

## Input

The input pins are terminated on chip by 50 Ω (rppd) from each pin to VICM, which the bias mirror stacks from ground. VICM is 1.30 V at tt and 1.23 (slow_hot) to 1.37 V (fast_cold) over the corners (`vicm_v`). The driver is expected to be DC-coupled to VICM, or AC-coupled with its own bias on VICM. The return loss of the terminations and the Gm stage against 100 Ω differential, from the AC sweep in the model bench's Gm run of the final run (the Gm stage as a schematic, with no pad or ESD), is given below. The drawn core's input wiring, which this run leaves out, lowers the return loss from 10 GHz up.

| Corner | 1 GHz | 10 GHz | 20 GHz | 30 GHz | 40 GHz |
|---|---|---|---|---|---|
| tt | 51.3 dB | 32.6 dB | 26.3 dB | 22.3 dB | 19.3 dB |
| slow_cold | 29.1 dB | 27.1 dB | 23.6 dB | 20.5 dB | 17.9 dB |
| fast_hot | 27.6 dB | 26.7 dB | 24.5 dB | 22.0 dB | 19.5 dB |
| slow_hot | 32.3 dB | 27.9 dB | 22.9 dB | 19.3 dB | 16.4 dB |
| fast_cold | 30.9 dB | 29.6 dB | 27.0 dB | 24.2 dB | 21.6 dB |

The terminations' rppd moves by about 10 % at the extreme corners, which sets the return loss at low frequency there, and the Gm pair's input capacitance sets it at the top.

## Output

Each output pin is an emitter follower that draws about 2 mA at tt (the followers' share of the power, below), and each is loaded in every bench by the sub-ADC model under Conditions. The held common mode at the read is 0.82 V at tt and 0.67 (slow_cold) to 0.91 V (fast_hot) over the corners, and the four channels agree within 1 mV (`output_cm_v`). No output pin rises above 1.264 V with VCC at 2.625 V, with the clocks at their mean, resting at a peak before they start, or stopping while they run and starting again (`output_peak_v`, tt, in the stop while running). The frozen restart keeps every pin at or below 1.223 V over the 16 mismatch samples at fast_cold.

The sub-ADC reads channel m 48 ps after the window centre at the clock pins. After that read, each sub-ADC capacitor stays within 4 mV (1 % of full scale) of its read value for the hold window below (`hold_window_ps`, lowest channel). The differential value holds longer, because the first thing that moves is the common mode of both capacitors, lifted by the reset line through the reset followers' junctions.

| Corner | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|
| hold window after the read (ps) | 4.94 | 8.47 | 2.32 | 2.99 | 1.62 |

The window is short of the 5 ps that our own row asks at four corners, because the fixed read from the clock pins lands at a different point of each corner's valley (Not met, and not run).

## Clock requirements

The clocks are two 16 GHz sines in quadrature, 600 mVppd differential at each pair's pins, Q lagging I by 90°. The figures below come from `make clock-requirements`, run outside CI on the tree of commit 4ff9345 with its table's code as committed in ead574b, and from `make jitter` on the final run. Every figure is from the extracted core and output followers. The core of commit 4ff9345 differs from the final run's only in its XP and XN bridges and crossed Gm collector risers, 0.22 µm apart there and 0.24 µm in the final run.

| Requirement | Value | How it was found |
|---|---|---|
| Clock amplitude | 424 to 848 mVppd (−3 to +3 dB) | every binding row at its worst corner held at −3, −1.5, +1.5 and +3 dB; at +3 dB the output pin peak at fast_cold is 1.267 V and the stress margin 0.057 V, at −3 dB the gain at slow_hot is −5.66 dB and the bandwidth there 31.6 GHz; the hold-phase feedthrough (a stretch row) at slow_hot is −29.7 dB at +1.5 dB and −29.4 dB at +3 dB, against −30 dB; the bandwidth ran at −3 dB only, and the gain mismatch and skew over the mismatch samples at 600 mVppd only |
| I/Q phase error | Q within 1.2° early to 1.3° late of quadrature | the worst of the 16 mismatch samples at tt reaches 0.3 dB of gain mismatch there, interpolated between 0° (0.208 dB, from the run before the clock drivers were clamped, where the final run gives 0.190 dB) and the 16-sample runs at +2.5° (0.385 dB) and −2.5° (0.400 dB) |
| Gain mismatch and skew per degree of phase error | 0.072 (early) to 0.082 dB/° and up to 0.008 ps/° (nominal netlist); 0.071 (late) to 0.077 dB/° (early) and up to 0.016 ps/° in the worst of 16 samples | mismatch bench at tt, 15.125 GHz, phase error from −2.5° to +2.5° |
| Clock jitter at each window edge | 88 fs rms at slow_cold and 108 fs at slow_hot in the seeds whose offsets leave 28.2 and 28.3 dB with no jitter, 164 fs rms or more in the other seeds; seed 3 at slow_hot gives 25.3 dB with no jitter, so no jitter meets 28 dB there; the model assumes 100 fs | `make jitter`: the model's SNDR at 15.125 GHz after calibration, each corner and mismatch seed of the final run, against 28 dB |
| Time from clock start until every channel's gain is within 0.05 dB of its settled value | 3.1 ns from a clock at its mean and 3.9 ns from a stopped clock, both at fast_cold; 0.28 to 2.3 ns at the other corners | clock-start bench, DC input of each sign, 12 ns records from the start |

A clock source may rest at its mean or at either peak before it starts, and it may stop while it runs, at either peak of I and of Q, and start again. The stress bench runs all three at every corner with VCC at 2.625 V: the clocks at their mean, frozen at a peak from the operating point, and stopped for 0.375 ns with I and Q at their negative peaks, the stopped state that left the least margin at fast_cold. The restart row repeats the frozen start over 16 mismatch samples at fast_cold. `make stop-states` at commit 508758f ran the four stopped states at fast_cold and fast_hot, the stress bench over 16 mismatch samples at fast_cold, and the stress bench at fast_cold with 424 and 848 mVppd clocks. Every device stayed within its rating and every pin at or below 1.278 V in all of them, with 0.024 V of margin in the worst mismatch sample (design notes). The gain that remains to settle after a start is HBT self-heating, at most 0.1 dB with a time constant near 5 ns, so gain calibration should begin about 5 ns after the clock starts.

## Supply

The supply is 2.5 V ± 5 %, and every device stays within its rating at 2.625 V once the supply has settled (Performance). While VCC ramps up from 0, the stacked levels (VICM, VS, VRB) and with them the hold nodes and pins come up later than the collectors that hang from VCC. `make supply-ramp` ramped VCC linearly from 0 to 2.625 V with the clocks running and a full-scale 1 GHz input at the two fast corners, each ramp followed by 15 ns at 2.625 V, and swept VCC slowly through its operating points, which bound every ramp slower than the macro's time constants:

| Ramp time | fast_cold margin (V) | fast_cold worst device | fast_hot margin (V) | fast_hot worst device |
|---|---|---|---|---|
| 1 ns | −0.461 | clock input stage, Vce 2.061 V | −0.435 | clock input stage, Vce 2.035 V |
| 3 ns | −0.364 | output follower, Vce 1.964 V | −0.116 | output follower, Vce 1.716 V |
| 10 ns | −0.161 | output follower, Vce 1.761 V | 0.074 | output follower, Vce 1.526 V |
| 30 ns | −0.067 | output follower, Vce 1.667 V | 0.181 | output follower, Vce 1.420 V |
| 60 ns | −0.031 | output follower, Vce 1.631 V | 0.213 | output follower, Vce 1.387 V |
| operating points (slow limit) | −0.002 | output follower, Vce 1.602 V | 0.255 | output follower, Vce 1.345 V |

The ramps are from the target on the circuit and deck of commit 508758f (the 60 ns ramp with the target's table code as committed after it), and the operating points from its supply sweep at commit 58bac22. At fast_hot every device stays within its rating for ramps of 10 ns and slower. At fast_cold no ramp does. Near VCC = 1.65 V the output followers are still cut off, because their bases wait for the stack of VBEs that is slowest to come up at −20 °C, and their collectors follow VCC, which leaves 1.602 V of Vce on a device that carries almost no current, 2 mV over the 1.6 V BVCEO. A faster ramp adds the lag of the reset lines' coupling, and the 60 ns ramp (1.631 V) is already close to the slow limit.

The two fast corners are not the worst. The same bench at the other three corners, a 10 ns ramp to 2.625 V and the supply sweep on the circuit of commit 9e61323 (`signoff sim benches/clock/ramp.toml supply_ramp --corner tt,slow_cold,slow_hot --at vdd=2.625 --at tsupply=10e-9`, and `supply_sweep` with the same corners), gives:

| Corner | 10 ns ramp, worst device | VCC at its peak | operating points (slow limit), worst device |
|---|---|---|---|
| tt | output follower, Vce 1.706 V | 1.81 V | output follower, Vce 1.499 V at VCC = 1.55 V |
| slow_cold | output follower, Vce 1.850 V | 1.97 V | output follower, Vce 1.617 V at VCC = 1.675 V |
| slow_hot | output follower, Vce 1.616 V | 1.93 V | output follower, Vce 1.367 V at VCC = 1.425 V |

A 10 ns ramp therefore takes the output followers over 1.6 V at tt, slow_cold and slow_hot as well, and at slow_cold, as at fast_cold, no ramp speed keeps them within it, because the operating points alone pass it. At tt and slow_hot the operating points stay within 1.6 V, but no ramp slower than 10 ns was run there, so no safe ramp time is known at those corners. In these runs, and in a 10 ns ramp at fast_cold run again on the same circuit, each peak comes while VCC is still ramping up, and every device is back within its rating once VCC has reached 2.625 V, at slow_cold with 0.018 V to spare. The pins stay at or below 1.20 V in every ramp. Only at fast_hot does a ramp of 10 ns or slower keep every device within its rating.

## Power

The macro draws 205.9 mW at tt with a 1 GHz, 400 mVppd input and the clocks running, and 169.0 (slow_hot) to 246.1 mW (fast_cold) over the corners (`power_mw`, final run). The 240 mW limit applies at tt. `make power` at commit ee9f4de, before the clock drivers were clamped, ran the same bench with each block on its own supply, and its sum equals that run's `power_mw` within 0.001 %. The clamps changed the total by 0.1 mW.

| Block | Power at tt (mW) | Share |
|---|---|---|
| clock buffer | 143.9 | 70 % |
| output followers (eight) | 39.7 | 19 % |
| core | 13.9 | 7 % |
| bias mirror | 8.5 | 4 % |
| total | 206.0 | |

## Receiver requirements

The channel offsets are static, so gain and skew calibration leave them in the recombined stream. In the 16 mismatch samples at tt the spread between channels is up to 10.0 mV against our own limit of 5 mV (median 5.6 mV). As long as that row is missed, the sub-ADC back-end must subtract each channel's offset, for example from a quiet-input average, before the four streams are recombined.

The sub-ADC must sample within the hold window above, and its clock must follow the clock buffer's delay, which moves by 7.9 ps over the corners (Pins).

## Layout and area

| Cell | Size | Area | Source |
|---|---|---|---|
| core (Gm stage, quad, reset followers, hold array) | 165.3 × 80.1 µm | 13242 µm² | drawn; `signoff run signoff/core.toml`, final run |
| output follower, one of eight | 38.2 × 30.6 µm | 1169 µm² each, 9348 µm² for eight | drawn; `signoff run signoff/output_buffer.toml`, final run |
| clock buffer | about 328 × 172 µm | about 56500 µm² | estimate, `make area` at commit 58bac22 |
| bias mirror | about 165 × 90 µm | about 14900 µm² | estimate, `make area` at commit 58bac22 |
| macro outline | about 328 × 353 µm | about 0.116 mm² | estimate, `make area` at commit 58bac22 |

The clock buffer and the bias mirror are not drawn yet. Each estimate is the block's device area, summed from the kit's device outlines over its netlist, over the drawn core's packing factor (0.46 of its cell). In the floorplan of the estimate the clock buffer spans the macro over the core's top edge, where the eight lines leave, two by two followers sit at each end of the core beside the hold-node joins, and the bias mirror lies under the core, with 5 µm between blocks. Both undrawn blocks are mostly MIM capacitors, which pack more densely than the core's HBTs (the clock buffer would need about 42500 µm² with its MIMs as abutting arrays), so the drawn macro is expected to come out smaller.

Both cells pass the kit's DRC deck with no error and match their schematics in LVS. That deck passes two wide lines that face each other closer than its rules M1.e and Mn.e allow (0.22 µm on Metal1, 0.24 µm on Metal2 to Metal5), so the project's own check, a unit test in `.ci/run`, measures those spaces, and both cells keep them. Every DC path in them is drawn within the kit's current-density limits at fast_cold's currents, by the project's own check (`make em`), which signoff does not make. Every HBT ring is contacted and tied to vss.

The kit's no-fill marker covers each cell on every level (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2), so chip-level fill stays out of the core and the followers, and no fill is drawn in them. The marker sits in a wrapper cell (`core_nofill`, `output_buffer_nofill`) that places the signed-off cell, and the chip places the wrapper. The extraction reads the signed-off cell without the marker, because Magic reads the marker as an obstruction that hides the layers under it.

![Drawn output follower](output_buffer_layout.png)

## Curves

The plots are drawn by `disquad/datasheet.py`, which `make datasheet` runs, from the final run's folder, and `doc/core_layout.png` by `make layout-png`.

Sampled gain against frequency at every corner, from the bandwidth bench (solid, one marker per channel) and from the model (dashed), whose window is each channel's measured share of the quad's current in place of the sinc. In the final run the model stays within 0.5 dB of the mean of the four channels at every bench tone up to 41.125 GHz at tt, up to 45.125 GHz at fast_hot, 37.125 GHz at slow_cold and 33.125 GHz at slow_hot. At fast_cold it stays within 0.5 dB only up to 13.125 GHz and is 0.63 to 0.82 dB low from 25 to 41 GHz, against 0.46 to 0.56 dB low before the clock drivers were clamped. Its bandwidth is within 2.6 GHz of the circuit's at every corner (33.8 against 33.2 GHz at slow_hot, 36.7 against 39.3 GHz at fast_cold).

![Gain against frequency](gain_frequency.png)

The four held streams at 1 GHz at tt, at the sub-ADC capacitors, with the input at the pins.

![Held streams](held_streams.png)

Each channel's gain against the mean of the four and its sampling-instant error, over the 16 mismatch samples at tt.

![Mismatch spread](mismatch_spread.png)

## Model

The model (`disquad/model.py`) gives channel m the gain k_read · Gm(f) · |W_m(f)| / C_H / |1 − μ exp(−j 2π f T)|, with T = 62.5 ps and W_m(f) the transform of the channel's measured window, and adds each channel's offset and skew, the jitter error of the signal current at both window edges (with Gm(f) at the tone), kT/C and the Gm stage's noise. Every parameter comes from a block run that the model bench makes at each corner of the final run, never from the whole-circuit run that it is compared with: Gm(f) and its noise from the Gm stage alone, each channel's window from the quad's collector currents in the core on the clock buffer's lines with a DC input, C_H and μ from a charge on a hold node in the same run, and k_read from the output followers alone, driven by the measured window current. Δt is each channel's window integral:

| Corner | Gm (mS) | C_H (fF) | Δt (ps) | k_read | μ | kT/C (mV rms) | Gm noise (mV rms) |
|---|---|---|---|---|---|---|---|
| tt | 11.91 | 266.7 | 15.62 to 15.63 | 0.982 | 0.50 % | 0.17 | 0.32 |
| slow_cold | 11.07 | 285.4 | 15.62 to 15.63 | 0.961 | 0.83 % | 0.15 | 0.27 |
| fast_hot | 12.77 | 248.3 | 15.62 to 15.63 | 0.994 | 0.49 % | 0.20 | 0.37 |
| slow_hot | 10.41 | 289.7 | 15.62 to 15.63 | 0.938 | 4.46 % | 0.17 | 0.26 |
| fast_cold | 13.52 | 246.7 | 15.62 to 15.63 | 0.997 | -0.15 % | 0.17 | 0.36 |

Each channel's window is centred 18.8 ps (tt), 20.9 ps (slow_cold), 16.2 ps (fast_hot), 22.7 ps (slow_hot) and 14.7 ps (fast_cold) after its window centre at the clock pins, the clock buffer's delay. The quad passes 96 to 103 % of the Gm stage's AC current in the lines run.

The noise terms are an estimate, because ngspice's devices are silent in a transient and it has no periodic noise analysis. The Gm noise is the stage's `.noise` output current weighted by |W(f)|², and the 100 fs of jitter at each window edge is assumed, because no clock source with jitter was simulated. With these terms alone the model's SNDR at 15.125 GHz (the noise-only SNDR that the model bench prints) is 39.31 to 39.44 dB over the corners of the final run, and the jitter term sets most of it. The channel offsets that calibration leaves in bring it to 25.1 to 32.8 dB over the corners and seeds.

The model is high against the transistors at every corner, by 0.30 dB at 7.125 GHz at slow_hot and 0.15 to 0.17 dB at fast_cold. Before the clock drivers were clamped, about 2.5 % (tt) to 3.3 % (slow_hot) of the window's charge that the quad delivered never showed on the hold node, most likely because the reset followers still clamp the node as the window opens (design notes, at commit 7565f61). The model does not carry that loss, and it was not measured again on the clamped drivers.

## Not met, and not run

- The channel offset spread, a row of our own that gives offsets half of the error power that a 28 dB recombined SNDR allows, is missed at 10.0 mV against 5 mV, with a median of 5.6 mV. Three attempts on the followers and three on the steering quad are recorded in the design notes. The quad's junction-capacitance draws couple its neighbours' line swings into XP, and that share does not fall with more instances. The offsets are static, so the receiver's back-end must subtract each channel's offset as long as this row is missed.
- The hold window after the read, a row of our own, is missed at 1.62 ps (fast_cold) against 5 ps. The clamped clock drivers delay the steering lines by 1.3 ps more and the reset lines by 1.1 ps less (clock buffer testbench at tt), which took 0.4 ps off fast_cold's window (2.01 ps before). In the run at commit 61a1102 each corner kept its capacitors within 4 mV for 9.2 to 11.9 ps after its own best read, but those reads lay from 39.0 ps (fast_cold) to 48.0 ps (slow_hot) after the window centre at the clock pins. With the drawn follower and hold array the 48 ps read at slow_hot now falls on the capacitor's settling edge (3.15 ps, against 11.86 ps before). A sub-ADC clock that follows the clock buffer's delay would meet the row. Three attempts are recorded in the design notes.
- The model's SNDR (a stretch row) is missed at 25.1 dB at slow_hot and 27.9 dB at slow_cold, both with seed 3, against 28 dB. The offsets that calibration leaves in set it. The clamps' devices come before the core in the netlist, so every later device draws a new value for the same seed, and seed 3 now holds 10.8 mV of offset spread at slow_hot. Over the 16 samples at tt the offsets did not grow (worst 10.0 mV against 11.0 mV before, median 5.6 against 5.4 mV), and the row was met at 28.1 dB before with the old draws.
- The hold-phase feedthrough at 20 GHz (a stretch row) is missed at −29.99 dB at slow_hot against −30 dB. The other corners give −34.8 dB (slow_cold) or less.
- The model's agreement (model_gain) is met with 0.20 dB to spare at slow_hot. The model leaves out the share of the window's charge that never shows on the hold node (design notes), and at fast_cold it is 0.6 to 0.8 dB low from 25 to 41 GHz (Curves).
- A clock that stops while it runs is covered at every corner in one stopped state, I and Q at their negative peaks, the one that left the least margin at fast_cold. The other three states, the mismatch samples and the clock amplitude's ends were run at the fast corners only (Clock requirements).
- The supply ramp: at fast_cold and slow_cold no ramp speed keeps every device within its rating, and a 10 ns ramp fails at tt and slow_hot as well. From 3 ns on, each peak comes in an output follower while VCC is still ramping up (Supply). Ramps slower than 10 ns were run at the fast corners only, and the ramps of 100 and 300 ns at fast_cold were stopped before they ended, because the supply sweep bounds them.
- The clock buffer and bias mirror are not drawn, so signoff labels every row "on the schematic" although the core and the output followers in it are extracted.
- The extraction is capacitance only. Magic's resistance extraction leaves parts of vss unconnected in these cells (design notes), so the wiring resistance of the core and the follower, among it the XP and XN feed, is not simulated.
- The mismatch rows run at tt only. The crossed corners (each supply end against the other corner sections, and the passives against the transistors) were run once outside CI with the block testbenches, the demux bench and the stress bench, and no row was missed there (design notes, at commit 9e84709, before the clock input stages were changed for stopped clocks). The bandwidth, HD3, feedthrough and mismatch benches were not run at the crossings, and the crossings were not run again after that change or after the clock drivers were clamped.
- No transient noise or clock jitter was simulated, and the model's noise terms are estimates.
- The model is held to the transistors on the gain at 7.125 GHz only. Its bandwidth is not a substitute for the bandwidth row (Curves).
- Pads, ESD protection and the supply network are not part of the macro and were not simulated.
