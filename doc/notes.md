# Design notes

Failures met while building the circuit and drawing the core, with their cause and fix. Figures name the run that showed them. The first-cut entries come first.

## Hold node too small for the gain range

With four 50 fF MIM units per hold node, a DC test of the core with ideal clocks held 0.084 V for 0.1 V of input at tt, so about −1.5 dB at the hold node. The bcs corner (MIM and rppd 10 % low) would then have taken the gain at the sub-ADC above 0 dB. The units were made 60 fF (6.28 µm square), which brings the node to about 260 fF with its junctions and wiring. `signoff run` then gave −3.63 dB at tt, −4.92 dB at slow_cold and −2.18 dB at fast_hot.

## Read instant on the settling edge

The first benches read each channel 40 ps after its window centre at the clock pins. The clock buffer delays the windows by 16.7 ps at tt (17.5 ps at slow_cold), so that read came only 23 ps after the real window centre, while the sub-ADC capacitor was still settling (τ about 7 ps). The held value rose by another 1.5 % between 46 and 52 ps. The read moved to 48 ps. At tt the reset reaches the output some 62 ps after the window centre at the pins, so the read keeps about 14 ps of margin.

## Feedthrough that was really settling

The first feedthrough figure was −12.8 dB at tt. The fit took the sub-ADC capacitor from the nominal window edge plus 3 ps, which, with the clock buffer's delay, still lay inside the window and on the settling tail of the held step. The tail's size follows the sampled value, so it looked like 20 GHz content. The bench now records the output pins, which follow the hold node within a few picoseconds, and fits only the last 12 ps before each read. It gives −40.4 dB at tt and −38.5 dB at slow_cold.

## Power over the limit

The first whole circuit drew 242 mW at tt against 240 mW. The clock buffer took 58 mA. Its reset drivers went from 12 mA to 11 mA with loads raised from about 450 Ω to 490 Ω a unit, which keeps their collector swing and forward Vbc. The macro now draws 237 mW at tt, and the reset lines reach 0.385 V at the follower bases (0.394 V before).

## Reset lines short of 0.4 V

The reset drivers reach about 0.39 V at the follower bases at every corner, against a first-cut target of 0.4 V. A larger load swing puts the reset pair over 0.4 V of forward Vbc at the collector trough, and the tail sinks are already at 0.396 V at slow_cold. The hold nodes still reset fully (the demux spread between channels is under 0.001 dB), so this stays as it is.

## VCKCM from a follower

A follower cannot sit only 0.6 V under VCC, so VCKCM is tapped 0.7 of the way from VCC to the emitter of a follower whose base is on VCC. The tap has about 420 Ω of source resistance, which moves VCKCM by about 20 mV with the clock pairs' base currents.

## Stress post script and raw names

The first stress run failed in its post script: ngspice names voltages in the raw file `v(out0p)`, and the pin lookup used the bare net name. The lookup now goes through the same table as the device nets.

## Channel gain mismatch from DC-coupled steering lines

The first cut gave a worst gain mismatch of 0.94 dB over 16 samples at tt, against 0.3 dB. Probing sample 10 showed the mismatch already at the hold nodes, and with the clocks stopped the four steering lines sat at 1.808 to 1.898 V. The clock drivers used split tails whose 1 mA units were placed with `m=`, so each side's tail was one mismatch draw, and the lines were DC-coupled from the drivers' loads. The lines are now AC-coupled through 1 pF onto one shared node VS through equal 2 kΩ units, and every tail is made of separate instances.

## Steering lines that stepped at start-up

The first AC-coupled version still printed `line_spread_mv` up to 39.3 mV and a gain mismatch of 0.61 dB worst of 16 (`signoff sim signoff/disquad.toml mismatch --corner tt`). A 5 ns run of sample 6 showed why. At the operating point the four lines sat within 0.2 mV of 1.7203 V, but a period after the clock ramp they were at 1.707 to 1.745 V and only drifted back with the coupling's 2 ns time constant, far longer than the 0.3 ns of settling that the benches allow. Each driver then had an 8 Ω resistor between its split emitters, which gave the input stage's offset (5 to 10 mV) a DC gain of about 13 at the operating point, while the limiting driver's mean moved when the clock ramped in. The coupling capacitor carried that step through the record. The emitters are now joined by a 2 pF MIM and no resistor, so each side's mean current is its own tail's whether the clock runs or not. `line_spread_mv` fell to 1.0 mV and the gain mismatch to 0.23 dB worst of 16.

## Power of the AC-coupled version

The AC-coupled version drew 236.4 mW at tt, against a target of 230 mW. The clock input stages went from 4 to 3 mA per side with their loads raised from 180 to 240 Ω a unit, which gave 226.5 mW but also lowered the line amplitude from 0.36 to 0.30 V at tt. The capacitor between the driver emitters brought it back to 0.38 V. The output followers later went from 3 to 2 mA per pin (below), and the macro now draws 206.8 mW at tt.

## Output pins above a 1.2 V switch's rating

The first cut's pins sat two VBE under the reset peak and so followed VCC. With VCC at 2.625 V they reached 1.38 V at tt and 1.50 V at fast_hot, over the 1.32 V that a 1.2 V CMOS sampling switch can take. A fixed 70 Ω level shift bypassed by a MIM capacitor was tried in a block bench and failed. It left 1 to 3.4 % of each step for later samples, and at slow_cold the pin fell to 0.56 V and saturated the sink. VICM, VS and VRB are now stacked from ground in two VBE multipliers (VICM = 1.6 VBE, VRB = VICM + 1.32 VBE, VS tapped at VICM + 0.5 VBE), fed from VCC through 200 Ω, so the pins follow VBE and not VCC. The output follower's collector resistor was raised to keep its Vce under 1.6 V with the clocks stopped at fast_hot, and it is bypassed by 1 pF.

## Quad forward bias at the cold corners

With eight reset followers per node the reset lift fell, and a probe of the inner nets put the quad's largest forward Vbc at 0.476 V at fast_cold and 0.446 V at slow_cold. The upper multiplier was raised from 1.25 to 1.32 VBE and the reset coupling from 0.5 to 1 pF, which gives 0.425 V and 0.413 V. That is still above the plan's 0.4 V. At −20 °C the junction passes no useful current at 0.42 V, and the demux, HD3 and gain rows are met at both cold corners, so it stays as it is. The clock buffer's block bench (`make blocks`, tt) gave 0.48 V for the steering drivers, but it took their collectors from the lines behind the coupling capacitors. Read at the collectors (ds0 to ds3), it gives 0.295 V (plain ngspice on `benches/blocks/clock_buffer_tb.sp` at tt, on commit 5e7a540 with only the testbench's collector nets changed). No row judges forward Vbc, and the stress row checks Vce and reverse Vbe only.

## One-sample memory at slow_hot

The slow_hot corner first gave 22.0 GHz and 23.2 GHz of bandwidth on the schematic, with the gain dipping near 25 GHz and rising again at 29 GHz. A 200 mV differential step at the input pins showed a one-sample memory of about 12 % at the hold node (103.5, 115.5 and 117.8 mV in the first three samples). The reset does not finish. A follower only conducts in the top of the reset swing, and the side whose node fell least in the last window is still catching up when the reset line turns down, so part of the last sample survives. A 1 pF reset coupling capacitor in place of 0.5 pF moved the reset peak by 9 mV and the memory not at all. Eight followers per node (for the offsets, below) cut the memory to 7 % (102.4, 109.7 and 111.1 mV), and the bandwidth at slow_hot rose to 32.5 GHz on the schematic (commit da38c63).

## Channel offsets

`make offsets` takes a mismatch sample apart by device group. It reruns the sample with no input, once with every group's mismatch on, once with each group alone and once with none, and reads each channel's held DC at the bench's read instants. The kit switches a device's mismatch off with `mm_ok=0`, which sets the sigma of its `agauss` to zero, and ngspice then skips that device's random draw, so every later device takes the draw meant for the one before it. The probe therefore runs a copy of the kit's models in `build/offsets/models`, in which a switched-off draw is still taken and scaled by 1e-12, and it checks every HBT's area in every variant before the runs. It runs on the schematic, whose devices are named by block.

On the first cut (worst 18.9 mV, sample 7) the output followers made 13.2 mV of the 19.6 mV spread at the pins, the quad 8.0 mV and the reset followers 4.3 mV. Fitted against the area draws, a follower's held offset is 42.6 mV per unit of ln(A_P/A_N), against 25.7 mV from VT alone, because the Nx=1 emitter resistance (28.5 Ω) drops 21 mV at 0.75 mA. A follower therefore gains twice from more instances at less current each. The quad's share comes from the end of the window, where a VBE offset of 1 mV moves the hand-over by about 0.02 ps while the hold node falls by 11 to 15 mV/ps.

The three attempts on the AC-coupled circuit, each over the same 16 seeds at tt (`signoff sim signoff/disquad.toml mismatch --corner tt`):

| Attempt | Worst offset_spread_mv | Cost |
|---|---|---|
| AC-coupled lines, four followers of each kind | 26.4 | |
| 1. output followers of eight instances at 0.25 mA (2 mA per pin) | 16.0 | −0.22 dB of gain, 20 mW less power |
| 2. eight reset followers per node, MIM units 6.28 to 6.0 µm | 9.0 | none at tt after the MIM trim |
| 3. output followers back at 3 mA per pin (eight at 0.375 mA) | 9.4 | 20 mW, so it was undone |

After attempt 2, `make offsets` on the schematic gave this table (worst sample 4 and sample 3, spread across the four channels with no input, mV):

| Mismatch on | Hold nodes, sample 4 | Pins, sample 4 | Hold nodes, sample 3 | Pins, sample 3 |
|---|---|---|---|---|
| all groups | 6.66 | 9.63 | 4.78 | 6.78 |
| steering quad | 5.07 | 5.00 | 4.80 | 4.75 |
| output followers | 0.73 | 4.33 | 1.57 | 6.80 |
| reset followers | 1.01 | 0.85 | 0.80 | 0.66 |
| hold MIM units | 0.48 | 0.48 | 0.57 | 0.57 |
| sub-ADC loads | 0.01 | 0.02 | 0.02 | 0.04 |
| Gm stage | 0 (7.2 on every channel) | 0 | 0 (1.5 on every channel) | 0 |
| clock buffer, bias mirror | 0 | 0 | 0 | 0 |

The shares add up to the whole within 0.23 mV. The quad is now the largest group, and the output followers come second, with more than their static VBE spread predicts (about 1.6 mV per channel for eight instances at 0.25 mA). Attempt 3 shows that their current alone does not set it. That share was not traced further. With the extracted core the worst of 16 is 13.98 mV (sample 6, `signoff run signoff/disquad.toml`), with other draws than the schematic's because the netlist order differs. The row stays in `signoff/pending`. The next steps are more quad instances or steeper line crossings, and a follower that does not slew.

## Hold-node wiring of the first floorplans

The first drawing put the 32 hold capacitors in one array beside the quad, and every hold node carried about 100 fF of wiring where the schematic had assumed 4 fF. The second ran the hold tracks, the steering lines and the reset lines the whole length of a 274 µm strip. Extracted, that gave 64 to 68 fF on each hold node, 74 fF on XP and XN, 81 to 87 fF on each steering line and 165 fF on each reset line, and in the whole circuit at slow_hot a nominal spread between channels of 0.21 dB and 0.41 ps, a gain of −7.6 dB and an SNDR of 37 dB. On an earlier version of that strip the steering tracks ran in the order s0 to s3 across the axis, so XP lay next to s3 and XN next to s0. The channels then held −2.7, +1.7, +2.7 and −1.7 mV with no input, because during window k the lines k ± 1 couple into XP and XN unequally.

The core is now one column per channel on each side of the Gm stage, so every line and hold node stays inside its own column. Extracted, each hold node carries 19.2 fF, XP and XN 23.3 fF, each steering line 14.0 fF and each reset line 23.5 fF, all four channels within 0.4 %. The nominal spread in the demux bench is under 0.005 dB and 0.008 ps at every corner. The MIM units went from 6.0 to 5.4 µm so that the extracted gain at slow_hot is −5.15 dB.

## Model low by 0.4 dB at 7.125 GHz

The first model took its Gm from the DC sweep of `gm_stage`, C_H and the one-sample memory from 10 fC pushed into h0p alone after channel 0's window, and k_read from the same injection. At tt it predicted −3.39 dB at 7.125 GHz against −3.01 to −3.04 dB from the whole circuit, and at slow_hot −6.33 dB against −5.92 to −5.96 dB (`signoff sim signoff/disquad.toml model`, commit 771a6ef). Three causes were found:

- The Gm stage's AC transconductance rises by 0.16 dB at 7.125 GHz and 3.2 dB at 40 GHz, because the capacitance at the emitters bypasses R_deg. The DC sweep cannot see it, and it is what carries the sampled bandwidth beyond the 0.44/Δt of a plain window. The model now takes |Gm(f)| from an AC sweep of the same deck.
- The sub-ADC capacitor had only 13 ps after the injected charge to settle, so k_read came out at 0.91 against 0.98 from a DC step. k_read now comes from the settled levels of the step run.
- The reset residue grows with the held value and with its common-mode part. At slow_hot a single-ended 10 fC left 6.3 % at the hold node, where ±2.5 fC (18 mV held) left 3.8 % and ±10 fC (72 mV held) left 4.3 %. The injection is now ±12.5 fC on both nodes of the pair, about the held amplitude of a full-scale sine.

The DC sweep also lets every HBT heat up, which a GHz signal never does. With R_deg at half its value the DC chord was 16.7 mS and the window came out 10 % short, so the model's Gm is now the AC one at 100 MHz and the sweep gives only the compression of a full-scale sine. With these changes the error is 0.15 to 0.17 dB at tt and 0.06 to 0.10 dB at slow_hot (commit e346dbd). The model is still low at every corner. The whole circuit is flat from 1 to 7.125 GHz at tt where the model falls by 0.15 dB, and the hold-phase feedthrough at the read, which the model leaves out, is of that size.

## Crossed corners

The five locked corners move every kit section and the supply together, slow with low supply and fast with high supply. The kit has separate corner sections for MOS, resistors, capacitors and HBTs, and the specification allows 2.375 to 2.625 V and −20 to 85 °C, so we ran each block testbench, the demux bench and the stress bench once at eleven crossings that the locked corners leave out. `make crossed` made the figures below at commit 9e84709. It adds the crossings to the sign-off configuration through `benches/crossed/crossed.toml`, which lies outside `signoff/` so that `make test` never runs it, runs the block testbenches with a kit include generated for each corner, and writes one table to `build/crossed/table.txt`. The whole circuit uses the extracted core, and the stress bench runs at 2.625 V at every corner, as its row asks.

Four crossings give the locked corners the other supply end (slow_cold_high, fast_hot_low, fast_cold_low, slow_hot_high). Four put the resistors and capacitors at the other end from the transistors, at both temperatures, and two put the HBTs against the MOS devices with typical passives at 2.5 V and 27 °C. We added slow_sink_hot, because fast HBTs at 85 °C give the lowest stacked levels and fast resistors the largest sink current, while slow NMOS need the most drain voltage in the Gm stage's sinks. The mos_sf and mos_fs sections were not run, because the circuit has no PMOS and their NMOS parameters lie between mos_tt and mos_ss or mos_ff.

| Corner | MOS, VCC, temperature, res/cap, HBT | SNDR (dB) | Gain (dB) | Power (mW) | Output common mode (V) | Stress margin (V) | Output peak (V) | Steering amplitude (V) | Core bench hold gain (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | tt, 2.5 V, 27 °C, typ, typ | 50.5 | −3.03 | 206.8 | 0.85 | 0.199 | 1.138 | 0.343 | −1.07 to −1.01 |
| slow_cold_high | ss, 2.625 V, −20 °C, wcs, wcs | 50.6 | −4.38 | 211.0 | 0.88 | 0.169 | 1.085 | 0.341 | −2.50 to −2.40 |
| fast_hot_low | ff, 2.375 V, 85 °C, bcs, bcs | 49.2 | −1.71 | 201.7 | 0.82 | 0.249 | 1.183 | 0.338 | 0.39 to 0.45 |
| fast_cold_low | ff, 2.375 V, −20 °C, bcs, bcs | 54.4 | −1.01 | 210.8 | 0.74 | 0.064 | 1.212 | 0.404 | 0.77 to 0.82 |
| slow_hot_high | ss, 2.625 V, 85 °C, wcs, wcs | 43.9 | −5.07 | 202.8 | 0.91 | 0.301 | 1.080 | 0.259 | −2.76 to −2.67 |
| slow_cold_fast_passives | ss, 2.375 V, −20 °C, bcs, wcs | 51.9 | −2.17 | 207.2 | 0.67 | 0.126 | 1.131 | 0.307 | −0.15 to −0.10 |
| slow_hot_fast_passives | ss, 2.375 V, 85 °C, bcs, wcs | 45.7 | −2.99 | 198.0 | 0.77 | 0.293 | 1.123 | 0.231 | −0.47 to −0.41 |
| fast_cold_slow_passives | ff, 2.625 V, −20 °C, wcs, bcs | 54.2 | −3.35 | 212.5 | 0.93 | 0.110 | 1.159 | 0.452 | −1.71 to −1.61 |
| fast_hot_slow_passives | ff, 2.625 V, 85 °C, wcs, bcs | 47.1 | −4.00 | 204.0 | 0.94 | 0.297 | 1.128 | 0.380 | −2.03 to −1.95 |
| fast_mos_slow_hbt | ff, 2.5 V, 27 °C, typ, wcs | 51.9 | −3.53 | 206.2 | 0.80 | 0.232 | 1.101 | 0.287 | −1.45 to −1.38 |
| slow_mos_fast_hbt | ss, 2.5 V, 27 °C, typ, bcs | 48.2 | −2.63 | 206.2 | 0.90 | 0.164 | 1.172 | 0.399 | −0.70, after the bench fix below |
| slow_sink_hot | ss, 2.375 V, 85 °C, bcs, bcs | 45.5 | −1.88 | 200.7 | 0.85 | 0.243 | 1.185 | 0.339 | 0.36 to 0.41 |

No crossing misses a row. The SNDR is lowest at slow_hot_high (43.9 dB, against 42.5 dB at slow_hot), and the gain stays between −5.07 and −1.01 dB. The four channels agree within 0.005 dB and 0.007 ps at every crossing. Because the stress bench always runs at 2.625 V, the four supply crossings repeat the stress figures of their locked twins, and fast_cold_low shows fast_cold's 0.064 V margin (the steering driver xqqst_a1 at 1.536 V of Vce). Power is judged at tt only, and no crossing draws more than 212.5 mW.

Some figures do leave the range of the locked corners:

- slow_cold_high lifts the stacked levels above every locked corner (VICM 1.375 V, VRB 2.505 V, 0.12 V under VCC), and the Gm pair's forward Vbc at full scale reaches 0.13 V in its testbench, against 0.11 V at fast_cold.
- slow_hot_fast_passives gives the smallest line swings in the clock buffer testbench: 0.231 V on the steering lines, 0.224 V on the reset lines and a crossing slope of 30.9 mV/ps, against 0.258 V, 0.233 V and 35.1 mV/ps at slow_hot. Its demux run meets every row. The mismatch rows run at tt only, and a crossing 1.5 times flatter than at tt lets the quad's VBE offsets move each hand-over 1.5 times as far, so this corner would be the one to run them at if channel offsets and skew are looked at again.
- The held output common mode spans 0.667 V (slow_cold_fast_passives) to 0.942 V (fast_hot_slow_passives), against 0.695 to 0.935 V over the locked corners.
- slow_sink_hot compresses the Gm stage's full-scale current most (1.55 %, against 1.39 % at slow_hot). Its sinks keep 0.365 V at full scale, because the low VBT at 85 °C also lowers their current. The smallest sink voltage stays at slow_cold (0.325 V), with 0.328 V at slow_cold_fast_passives.

The core testbench found no operating point at slow_mos_fast_hbt. Gmin stepping, source stepping and the transient operating point all failed, with the inner nodes at NaN. It fails in the same way with mos_ss at 26 and 27 °C and typical HBTs, and converges at 0 and 40 °C, so it comes with mos_ss near 27 °C rather than with the HBT corner. More iterations and steps, a looser reltol and a shunt resistance to ground did not help. With `.nodeset v(vbn)=0.6148` (the level of the reference diode XMbn at mos_ss) added to a copy of the deck, the bench converges and holds −0.70 to −0.63 dB. The whole circuit at the same crossing finds its operating point and meets every row. The failure is therefore the bench's DC solution of the NMOS diode XMbn fed from an ideal 0.28 mA source, not the core. The bench now starts vbn at 0.6 V with a `.nodeset`. Run alone at slow_mos_fast_hbt it prints `hold_gain_db = -0.698`, and `make blocks` at tt gives −1.07 dB as before. `make crossed` was not run again as a whole after that change.

The bandwidth, HD3, feedthrough and mismatch benches were not run at the crossings. The clock buffer and core testbenches take VICM, VS and VRB from ideal sources at their tt values, and the output buffer testbench resets its hold node to VCC − 0.45 V, so their levels follow the corner only in the whole circuit.

## Clocks that stop in one state

A clock source that stops rests at one of its peaks, not at its mean. The stress bench used to hold the clocks only at their mean for the first 0.4 ns, which is the one stopped state that charges nothing. It now runs a second transient in which I and Q are held at a peak from the operating point on and then blend into the running sine over 0.25 ns. The levels are `frozen_i` and `frozen_q` in `benches/circuit.inc`, in units of the clock's peak. They are 0 by default, so every other bench sees the clocks it saw before, and `signoff sim signoff/disquad.toml demux --corner tt` printed the same figures at commit 6fd09a4 as before it (50.518 dB, −3.0286 to −3.0254 dB, 206.78 mW). The post script takes the worst margin and the highest pin over both transients and prints the worst device of each in a note.

On the circuit as it was, every stopped state missed both rows. These runs are `signoff sim signoff/disquad.toml stress --corner fast_cold,fast_hot -j 2` at commit 6fd09a4, with the deck's two `alterparam` lines edited for each state (V of margin, pin peak in V, and the device with the smallest margin):

| I | Q | fast_cold margin | fast_cold peak | fast_cold worst | fast_hot margin | fast_hot peak | fast_hot worst |
|---|---|---|---|---|---|---|---|
| + | + | −0.125 | 1.743 | xout1p.xqf1, Vce 1.725 V | −0.103 | 1.735 | xout1p.xqf1, Vce 1.703 V |
| + | − | −0.127 | 1.748 | xout0p.xqf1, Vce 1.727 V | −0.102 | 1.742 | xout1p.xqf1, Vce 1.702 V |
| − | + | −0.121 | 1.748 | xout2p.xqf1, Vce 1.721 V | −0.104 | 1.727 | xout2p.xqf1, Vce 1.704 V |
| − | − | −0.117 | 1.753 | xout3p.xqf1, Vce 1.717 V | −0.099 | 1.737 | xout3p.xqf1, Vce 1.699 V |

The bench keeps I at its positive and Q at its negative peak, which gave the smallest margin. For I and Q both at their positive peak, the design review of the first plan gives −0.107 V and 1.765 V at fast_cold, against −0.125 V and 1.743 V from the bench's blend.

The cause was in the clock input stages, whose split emitters were joined by 30 Ω. A static input unbalanced their outputs, and the common-tail reset drivers behind them switched fully to one side. In a copy of the clock buffer testbench with the pins held at +0.3 V (operating point, tt), the driver bases sat 0.33 V apart and the reset collectors 1.22 V apart. The reset coupling capacitors stored that, so at fast_cold the reset lines of channels 2 and 3 overshot to 3.46 V once the clocks ran, and their pins rose to 1.75 V. The lines of channels 0 and 1 stayed low, so those channels were steered without being reset, and their output followers saw up to 1.73 V of Vce.

We first put 2 pF in series with the 30 Ω, which cuts the DC path and keeps the 16 GHz degeneration. Every pair then came back balanced with a static input, but the frozen start got worse, with −0.189 V and 1.441 V at fast_cold. The capacitor held the 0.29 V of the stopped clock, and once the clock ran only the 3 mA tails could discharge it, because the stage limits. For about 0.3 ns the I stage stayed on its other side. Channel 1 was steered without being reset, its pin fell to 0.26 V and its output follower saw 1.79 V. A smaller capacitor lets go sooner, but the stage then switches against a larger ripple on it, which moves the clock edges earlier. We swept it at fast_cold, reading the frozen transient alone (copies of the worktree at commit 6fd09a4 with the clock buffer changed), and with the clock buffer testbench at tt:

| Between the emitters | Base resistors | Stress margin (V) | Output peak (V) | Steering amplitude (V) | Crossing slope (mV/ps) | Steering delay (ps) |
|---|---|---|---|---|---|---|
| 30 Ω (as it was) | none | −0.127 | 1.748 | 0.343 | 47.0 | 15.13 |
| 30 Ω and 2 pF | none | −0.189 | 1.441 | 0.341 | 46.7 | 14.56 |
| 30 Ω and 1 pF | none | −0.117 | 1.394 | 0.339 | 46.4 | 14.00 |
| 30 Ω and 0.5 pF | none | −0.039 | 1.339 | 0.334 | 45.7 | 12.91 |
| 30 Ω and 0.3 pF | none | 0.055 | 1.286 | 0.325 | 44.3 | 11.51 |
| 0.33 pF | none | 0.032 | 1.312 | 0.346 | 49.6 | 10.10 |
| 0.33 pF | 60 Ω | 0.038 | 1.311 | 0.338 | 47.8 | 14.77 |
| 0.25 pF | 60 Ω | 0.053 | 1.285 | 0.333 | 46.9 | 13.54 |
| 0.28 pF | 70 Ω | 0.047 | 1.293 | 0.334 | 46.9 | 14.75 |

The earlier edges show in the demux bench at tt, which gave 49.81 dB of SNDR with 30 Ω and 0.3 pF, and a gain 0.14 dB higher with 0.33 pF alone, whose windows come 5 ps earlier against the same read instant. The input stages now have 0.28 pF (36 Ω at 16 GHz) and no resistor between their emitters, as the steering drivers have, and 70 Ω of rppd between each clock pin and its stage's bases, which gives back the 5 ps of delay that the capacitor takes out. The reset and steering drivers are unchanged.

With the pins held at +0.3 V, the driver bases now sit 1.7 mV apart, the steering collectors 0.03 mV and the reset collectors 28 mV, and the reset pair's bases stay 0.1 V under their collectors. The clock buffer testbench (plain ngspice on `benches/blocks/clock_buffer_tb.sp` at tt, as `make blocks` runs it) compares as follows:

| Figure at tt | As it was | Now |
|---|---|---|
| steering line amplitude (V) | 0.343 | 0.334 |
| reset line amplitude (V) | 0.314 | 0.308 |
| hand-overs after the first (ps) | 15.626, 31.251, 46.875 | 15.625, 31.250, 46.874 |
| crossing slope (mV/ps) | 47.0 | 46.9 |
| steering and reset delay from the pins (ps) | 15.13, 19.93 | 14.75, 19.70 |
| hold node swing (V) | 0.265 | 0.263 |
| clock buffer supply (mA) | 53.02 | 53.02 |

The frozen start now sets both rows at every corner, and both hold. These are from `signoff sim signoff/disquad.toml stress --corner tt,slow_cold,fast_hot,slow_hot,fast_cold -j 2` at commit 2f74e98:

| Corner | Stress margin (V) | Worst device | Output peak (V) | Clocks at their mean: margin, peak (V) |
|---|---|---|---|---|
| tt | 0.143 | xqqrs_a1, Vce 1.457 V | 1.259 | 0.206, 1.133 |
| slow_cold | 0.076 | xqqrs_a1, Vce 1.524 V | 1.256 | 0.181, 1.078 |
| fast_hot | 0.209 | xout1n.xqf1, Vce 1.391 V | 1.257 | 0.254, 1.180 |
| slow_hot | 0.170 | xout1p.xqf1, Vce 1.430 V | 1.230 | 0.301, 1.069 |
| fast_cold | 0.047 | xqqrs_a1, Vce 1.553 V | 1.293 | 0.062, 1.213 |

The demux bench moves little (`signoff sim signoff/disquad.toml demux --corner tt,fast_cold,slow_cold -j 2` at commit 2f74e98, against the same command at commit 6fd09a4):

| Corner | SNDR (dB), before and now | Gain (dB), before | Gain (dB), now | Power (mW), before and now |
|---|---|---|---|---|
| tt | 50.52, 50.45 | −3.029 to −3.025 | −2.995 to −2.992 | 206.78, 206.78 |
| slow_cold | 49.32, 49.28 | −4.415 to −4.411 | −4.429 to −4.426 | 178.85, 178.85 |
| fast_cold | 54.63, 54.81 | −1.022 to −1.019 | −0.935 to −0.932 | 246.93, 246.92 |

The power row judges tt only, so fast_cold's figure is printed but not judged, as before. The planted fault `tests/faults/clock_restart_slip.patch` puts the 30 Ω back between the input stages' emitters. On a patched copy the stress bench at fast_cold gave −0.128 V (xout1p.xqf1 at 1.728 V of Vce) and 1.751 V, so both rows are missed. The bandwidth, HD3, mismatch, feedthrough and model benches and the crossed corners were not run again after this change.

## Hold window after the read

A sub-ADC needs to know how long its input stays put after the read instant. The demux bench now records both sub-ADC capacitors of every channel one period past the last read and prints `hold_window_ps`, the shortest time from a read until either capacitor of a channel leaves its read value by more than 1 % of the 400 mVppd full scale (4 mV). The own row asks for at least 5 ps at every corner. The first runs (`signoff sim signoff/disquad.toml demux --corner CORNER` at commit ae274ba, extracted core, read 48 ps after the window centre at the clock pins) gave 5.03 ps at tt, 7.33 ps at slow_cold, 10.42 ps at slow_hot, 3.46 ps at fast_hot and 2.52 ps at fast_cold.

The differential value at the sub-ADC stays within 4 mV for about 9 ps after the read at fast_cold on the schematic. Each capacitor on its own does not. We saved every node of a demux run at fast_cold on the schematic. Both hold nodes of channel 0 rise by 16 mV together in the 8 ps before the read, while r0 climbs 270 mV out of its trough. The reset followers are off at that point, so this is their junction capacitance, which couples about 6 % of the reset line into the node, the same on P and N. The window's common-mode fall (0.2 to 0.3 V) then meets that rise near the read. Sweeping the read instant in post-processing shows the limit from both sides. An earlier read is still settling from the fall, and a later one meets the rise and then the reset. At the best read for each corner the window would be 7 to 10 ps, but those best reads lie 7 ps apart between fast_cold (41 ps) and slow_hot (48 ps), because the clock buffer's delay (13.7 to 21.6 ps, as the model's lines run later measured it) and the sub-ADC's settling both change with the corner. No single read delay gives 5 ps at every corner.

Three attempts, each run at the corners named (windows at a 48 ps read unless given):

| Attempt | Change | Result | Kept |
|---|---|---|---|
| 1 | Reset lines delayed by 25 Ω or 40 Ω of rppd in series with the reset drivers' bases | fast_cold 3.72 or 4.42 ps, but its gain fell from −1.02 to −3.39 or −4.94 dB because the late reset eats into the next window (extracted, scratch copy of commit ae274ba) | no |
| 2 | Bleed rppd from VCC into XP and XN (about 1.0 or 1.4 mA) to shrink the common-mode fall | fast_cold 2.36 or 2.35 ps against 2.39 ps without. At slow_hot the SNDR fell from 43.3 to 31.8 or 26.3 dB and the gain rose by 1.2 or 1.9 dB (schematic, scratch copy of commit ae274ba). The gain rise points at a larger reset memory, which was not traced | no |
| 3 | A MIM from each hold node to the complementary reset line r(m+2), which cancels the followers' common-mode feedthrough | One 45 fF unit overcompensates (fast_cold 1.17 ps, the quad's forward Vbc 0.548 V). A 2.5 µm cap with the hold units trimmed to 5.25 µm widened every corner's span to 11 to 12 ps, but the spans still moved 9 ps between fast_cold and slow_hot, so the best read (48 ps) gave 3.30 ps at slow_hot and 3.96 ps at fast_cold (extracted, commit a882dff). The slow_hot bandwidth did not move (33.4 against 33.2 GHz on the schematic) | no |

Attempt 3 was drawn and passed DRC and LVS (commit 4fe2161), and it was reverted. It took the quad's forward Vbc at fast_cold to 0.499 V, against the 0.5 V of the vbc_forward row, and the gain at slow_hot to −5.48 dB, a margin that every attempt on the channel offsets (below) also draws on. It does show what would close the row. Each corner has a span of 11 to 12 ps, so a sub-ADC clock that follows the clock buffer's delay (a replica of the buffer, or a read clock taken from it) instead of a fixed delay from the clock pins would leave more than 5 ps at every corner. With the neutralising caps the held common mode at the pins also stays flatter. In the restart run (`.ci/run` in a clean clone at commit 61a1102, after the clock input stages' fix below) the windows at the 48 ps read were 1.92 ps at fast_cold, 2.63 ps at fast_hot, 4.62 ps at tt, 7.97 ps at slow_cold and 11.86 ps at slow_hot. Read at each corner's own best instant, from 39.0 ps at fast_cold to 48.0 ps at slow_hot, they would be 9.2 to 11.9 ps. Until the read follows the buffer, the row stays in `signoff/pending`.

## Forward base-collector bias

The demux bench also prints `vbc_forward_v`, the largest forward Vbc of the signal-path HBTs over its record with the clocks running, and a note names the group that reaches it. The groups are found by the net on their bases (INP and INN, the steering lines, the reset lines and the hold nodes), because the extracted core renumbers its devices. Every group must be found, or the figure fails. At commit ae274ba it gave 0.371 V at tt, 0.431 V at slow_cold, 0.334 V at fast_hot and 0.463 V at fast_cold, all in the quad at the end of a window, and 0.355 V at slow_hot in the Gm pair. The own row holds it at 0.5 V at every corner. The stress bench prints the same figure over both of its transients. With the clocks frozen at tt the quad reaches 0.574 V and the Gm pair 0.514 V (commit a882dff). The nodes then droop with no reset, which is why that figure has no row.

## Gain mismatch from the clock input stages' tails

After the frozen-clock fix the mismatch bench gave 0.498 dB of worst gain mismatch over the 16 samples at tt, against 0.3 dB, with a sigma of 0.096 dB (`signoff sim signoff/disquad.toml mismatch --corner tt` at commit a882dff). The new devices shift every later device's mismatch draw, so we first checked whether the samples had only drawn differently. With the 70 Ω base resistors made about 4 Ω wide, which keeps every draw, the bench gave 0.497 dB. With the 30 Ω resistor back in place of the 0.28 pF, again keeping the draws, it gave 0.202 dB with a sigma of 0.040 dB. The capacitor was the cause. With no resistor between them, each side of an input stage carries exactly its own tail's current, so the mismatch of its three 1 mA tail units reaches the load in full as a static offset, where the 30 Ω had cut it to about 37 %. The drivers behind turn that offset into a shift of the line crossings. Each side's tail is now six 0.5 mA units on 2 × 3.45 µm rppd, which averages the HBT and resistor draws. The bench then gave 0.246 dB with a sigma of 0.062 dB and 0.077 ps of skew, with 3.26 µm units on an otherwise equal circuit. The longer rppd follows the corners differently from the old 1 × 0.5 µm unit, and 3.26 µm drew more current at fast_cold, where the reset driver's Vce sets the stress margin (0.022 V). At 3.45 µm the stress bench at fast_cold gave 0.063 V and 1.287 V, and the demux bench at tt gave 206.0 mW, 50.39 dB and −3.01 dB (scratch copies of commit eba862b with the clock buffer changed).

## Quad attempt 1: eight instances per device

The three attempts below were made on a branch of their own, whose commits are in the history but whose changes were not taken (last section).

Each quad device became eight Nx=1 instances at 0.35 mA (`QUAD_INSTANCES = 8`), and each output follower sixteen instances at 0.125 mA, the same 2 mA per pin. A column now holds eight slots with one row of reset followers, so the core is 315.0 × 61.0 µm (19228 µm²). Extracted, each hold node carries 23.3 fF of wiring (19.2 fF before), XP and XN 42.5 fF (23.3 fF), each steering line 18.7 fF and each reset line 26.5 fF. `make layout` and `signoff run signoff/core.toml --only drc,lvs,pex -j 4` pass.

All figures of attempt 1 are from commit 1cd1aa1 with the extracted core. The baseline's mismatch figures rerun commit 39f2bcd in the same way. Its bandwidth is the extracted figure of the Disquad datasheet (Performance), its power and gain at tt are from the crossed-corner table above, and its gain at slow_hot is from the section on the first floorplans.

| Figure | Baseline | Attempt 1 | Command |
|---|---|---|---|
| offset_spread_mv, worst of 16 | 13.98 (sample 6) | 10.29 (sample 1) | `signoff sim signoff/disquad.toml mismatch --corner tt -j 4` |
| offset_spread_mv, median | 6.19 | 5.27 | same run |
| gain_mismatch_db, worst | 0.245 | 0.218 | same run |
| skew_ps, worst | 0.087 | 0.078 | same run |
| bandwidth at slow_hot (GHz) | 34.9 | 32.7 | `signoff sim signoff/disquad.toml bandwidth --corner slow_hot -j 2` |
| power_mw at tt | 206.8 | 206.8 | `signoff sim signoff/disquad.toml demux --corner tt -j 2` |
| gain_1g at tt (dB) | −3.03 | −3.80 | same run |
| gain_1g at slow_hot (dB) | −5.15 | −5.79 | `signoff sim signoff/disquad.toml demux --corner slow_hot -j 1` |

The estimate of a 3.0 mV median and 5.8 mV worst was not reached. The gain fell by 0.6 to 0.8 dB, because four more quad collectors and eight more follower bases sit on every hold node (about 28 fF), which leaves 0.21 dB to the gain limit at slow_hot. The schematic runs of the offsets probe (`signoff sim signoff/disquad.toml mismatch --corner tt --samples 16 --schematic -j 3`, then `python3 -m disquad.offsets --runs RUNS --sample worst --sample 3 --out OUT`, the steps of `make offsets` in folders of our own) gave a worst of 9.85 mV (sample 13), with the quad still the largest group:

| Mismatch on | Hold nodes, sample 13 | Pins, sample 13 | Hold nodes, sample 3 | Pins, sample 3 |
|---|---|---|---|---|
| all groups | 7.06 | 9.88 | 7.96 | 8.34 |
| steering quad | 5.81 | 5.63 | 7.24 | 7.27 |
| output followers | 1.82 | 5.90 | 1.28 | 1.83 |
| reset followers | 0.77 | 0.62 | 0.47 | 0.37 |
| hold MIM units | 0.24 | 0.24 | 0.66 | 0.66 |

The next section explains why eight instances did not help the quad.

## Quad offsets from junction capacitance

With only the quad's mismatch on, the 16 schematic samples of attempt 1 gave 2.16 mV rms per channel, and the same seeds with four instances per device gave 2.48 mV. A VBE-only estimate gives about 1.0 mV for eight instances and a ratio of at least 1.4 between the two. We traced it with scratch decks, not kept in the project, built like the offsets probe's decks from schematic sample 1 at commit 1cd1aa1. Every draw was set nominal, and then the eight instances of channel 0's P device got 10 % more area, or 10 % more on the junction capacitances only (a copy of the kit's npn13G2 card with a capacitance factor), or the area with the capacitances held. The held offsets with no input moved as follows (mV, channels 0 to 3):

| Change to XQ0p1 to XQ0p8 | Channel 0 | Channel 1 | Channel 2 | Channel 3 |
|---|---|---|---|---|
| area +10 % | −1.54 | −2.26 | −0.83 | +3.73 |
| saturation current and resistances only | −1.36 | +1.04 | +0.08 | +0.24 |
| junction capacitances only | −0.15 | −3.31 | −0.92 | +3.50 |

The capacitance moves the neighbours, channel 3 up and channel 1 down, by three times what the VBE moves at the hand-overs. While channel 3 holds the current, s0 rises towards its crossing and charges the base-emitter capacitance of the eight XQ0p instances into XP. That charge is taken by the one quad device that is on, so it comes off channel 3's P node. In channel 1's window s0 falls and the sign turns. The N side does the same through XQ0n, and only the difference of the two capacitance sums reaches the held output. Every instance draws its capacitance with 10 % of its area, so this difference grows with the square root of the instance count, and it grows with the line swing between a neighbour's window edges. The VBE share falls with both. The two balance near the present design, so the instance count buys nothing. The same scratch runs, turned into a spread per channel over random draws, give 2.27, 2.35 and 2.22 mV rms for four, eight and sixteen instances per device, and a larger line swing makes it worse. A steeper crossing from more drive was therefore not tried. The drivers also give little more swing, because a 20 % larger load raised the lines by only 3 %.

The output followers show the same effect on the hold nodes. Giving all sixteen instances of one follower 10 % more area at commit eaefec5 moved its pin by 5.18 mV, of which 2.38 mV came from the junction capacitances (the collector-base capacitance on the hold node changes the node's fall) and 2.80 mV from the saturation current. This is the share of the followers that their VBE alone did not explain in the offsets table above.

## Quad attempt 2: smaller steering swing

The steering drivers went from 6 to 4 mA per side (two tail units fewer on each side), with the quad and followers of attempt 1. On the schematic at tt the lines then swing 0.244 V instead of 0.328 V and cross at 37 mV/ps instead of 50 mV/ps. In the scratch runs of the previous section this lowers the quad's share from 2.35 to 1.94 mV rms per channel, and 3 mA gives 1.88 mV, so 4 mA was taken. The figures are from commit eaefec5 with the extracted core, with the commands of attempt 1.

| Figure | Attempt 2 |
|---|---|
| offset_spread_mv, worst of 16 | 7.48 (sample 8) |
| offset_spread_mv, median | 4.95 |
| gain_mismatch_db, worst | 0.174 |
| skew_ps, worst | 0.107 |
| line_spread_mv, worst | 1.61 |
| bandwidth at slow_hot (GHz) | 29.8 |
| power_mw at tt | 187.2 |
| gain_1g at tt and slow_hot (dB) | −3.81, −5.83 |
| stress_margin_v at fast_cold (`signoff sim signoff/disquad.toml stress --corner fast_cold -j 1`) | 0.028 |

The collectors of the steering drivers now sit higher with the clocks stopped, so the stress margin at fast_cold fell from 0.064 V to 0.028 V (xqqst_a1 at 1.573 V of Vce). The softer hand-overs cost 3 GHz of bandwidth at slow_hot and save 20 mW. The schematic runs of the offsets probe gave a worst of 12.85 mV (sample 4) and a median of 5.56 mV, and there the worst gain mismatch was 0.296 dB (sample 2), so the shallower crossing leaves little margin on that row in some draws. Their table shows the output followers beside the quad:

| Mismatch on | Hold nodes, sample 4 | Pins, sample 4 | Hold nodes, sample 3 | Pins, sample 3 |
|---|---|---|---|---|
| all groups | 8.48 | 12.72 | 2.70 | 2.92 |
| steering quad | 7.25 | 7.18 | 4.13 | 4.08 |
| output followers | 1.42 | 5.71 | 1.77 | 5.95 |
| reset followers | 1.07 | 0.84 | 0.54 | 0.40 |
| hold MIM units | 0.36 | 0.36 | 0.62 | 0.62 |

The followers were not split further. At sixteen instances their VBE and junction-capacitance shares are about equal (previous section), and more instances would add hold-node capacitance that the gain at slow_hot cannot take.

## Quad attempt 3: clamped steering swing

Attempt 2 showed the trade. The lines must cross steeply, but every millivolt that a line moves while a neighbour holds the current comes back as offset. A line only needs the upper part of its sine, because the hand-overs happen at 0.7 of its amplitude. So the steering drivers went back to 6 mA per side, the loads were raised to about 280 Ω per line (four units of 4 µm), and eight diode-connected HBTs from VCC clamp each collector at one VBE under VCC. On the schematic at tt a line then crosses at 40 mV/ps (50 mV/ps for the unclamped 6 mA lines, 37 mV/ps in attempt 2), and its flat bottom no longer moves in the windows of the other channels. The scratch runs gave 1.10 mV rms per channel for the quad, against 1.94 mV in attempt 2. The figures are from commit eb75349 with the extracted core, with the commands of attempt 1.

| Figure | Attempt 3 |
|---|---|
| offset_spread_mv, worst of 16 | 7.81 (sample 8) |
| offset_spread_mv, median | 3.47 |
| gain_mismatch_db, worst | 0.295 (sample 7), median 0.19 |
| skew_ps, worst | 0.129 |
| line_spread_mv, worst | 4.10 |
| bandwidth at slow_hot (GHz) | 31.1 |
| power_mw at tt | 207.0 |
| gain_1g at tt (dB) | −4.01 |

The median fell by a third, but the worst of 16 did not, and the gain mismatch came within 0.005 dB of its limit. In sample 7 the peaks of the four lines differ by up to 18 mV, against less than 6 mV in attempt 2. The top of a clamped collector swing is VCC less the load times the current that the side which is off still carries, and with a load 2.6 times larger the drivers' own mismatch moves that top and with it the hand-overs. The clamps also carry a different mean current at rest and when running, so the lines start about 70 mV above VS and settle with the coupling's 2 ns time constant, into the record. Commit 30a3fe2 therefore restores the drivers of attempt 2. A clamped driver would need a drive that switches its pair off completely, which is a change to the clock input stages.

## Channel offsets after the quad attempts

None of the three attempts was kept, so the quad stays at four instances per device with eight per output follower and 6 mA steering drivers. Attempt 2 gave the best worst of 16 (7.48 mV), still over the 5 mV limit, and it left 0.17 dB between the gain at slow_hot (−5.83 dB) and its limit, 0.028 V of stress margin at fast_cold and 5 GHz less bandwidth at slow_hot, for a core of twice the area. The clock input stages' fix took another 0.1 dB at slow_hot, so the binding gain row would have had almost no margin. Its other corners (`signoff sim signoff/disquad.toml demux --corner CORNER -j 1` at commit 30a3fe2, on its own branch) gave:

| Corner | gain_1g (dB) | sndr_db | power_mw | output_cm_v |
|---|---|---|---|---|
| slow_hot | −5.83 | 41.8 | 154.1 | 0.84 |
| slow_cold | −5.22 | 48.6 | 161.8 | 0.75 |
| fast_cold | −1.76 | 58.4 | 223.5 | 0.97 |

The slow_hot line is from commit eaefec5. We reran the slow_cold and fast_cold decks with every quad base, hold node, XP, XN and the input pins saved, in scratch copies of these runs, and did the same with the cells of commit 39f2bcd. With the smaller swing the quad's largest forward base-collector bias fell from 0.431 to 0.286 V at slow_cold and from 0.463 to 0.266 V at fast_cold, because the lines peak lower. XP sits lower for the same reason, so the Gm pair's rose from 0.399 to 0.451 V at slow_cold and from 0.241 to 0.333 V at fast_cold.

In attempt 2 the spread comes from about 1.9 mV rms per channel from the quad, 1.3 mV from the output followers (their VBE and their junction capacitance in equal parts) and 0.4 mV from the reset followers and MIM units. That gives a median spread near 5 mV and a worst of 16 near 8 mV, as measured. A 5 mV worst needs about 1.5 mV rms in all. Neither more instances nor a steeper sine crossing gets there, because each instance's junction capacitance draws grow the offset as its VBE draws shrink it. What would close the row:

- Clamped steering lines as in attempt 3, with clock input stages that switch the steering pairs off completely so that the top of every collector swing is VCC. The quad would then give about 1.1 mV rms.
- A hold capacitance about 30 % larger with a Gm stage scaled to hold the gain. Every junction-capacitance share falls with the hold capacitance. With the clamped lines this estimates a worst of 16 near 5 mV, at about 2 mA more in the Gm stage and with more charge for the reset followers to restore.
- A trim of each channel's held offset, or its calibration in the receiver next to gain and skew. The spread is static, so a one-time correction removes it.

## Common-centroid hold array

The hold capacitors were per-node 2×2 blocks over each channel's own followers. They are now one array over the same 8 × 4 grid of positions, with the same ring of dummies, in which every node's four units have their centroid at the array's centre. Channel m uses two plate columns, the second one of its own column and its mirror image across the Gm stage. Its P node takes the inner row of its own column in the upper half, the outer row of the mirror column in the upper half, the outer row of its own column in the lower half and the inner row of the mirror column in the lower half, and its N node the other four positions. So both nodes have two inner and two outer units, two on each side of the Gm stage and two in each half, and both centroids lie at the centre.

Each node reaches its units through a TopMetal2 track over each of its plate columns (P on the inner side, N on the outer side), and its two tracks meet on a Metal5 join that runs the full width of the core beyond the vss rail, P joins above the core and N joins below it. The hold drop from the Metal2 strap goes up to a TopMetal1 stub in the middle of the channel's column, under both of the node's own tracks. Every node therefore has the same track length and the same join length, and every join lies between two Metal5 vss shields.

The first version (commit 76fae88 before its MIM trim, `signoff run signoff/core.toml --only drc,lvs,pex`, wiring summed from the extracted netlist) put 80.9 to 81.9 fF of wiring on each hold node, with 12.1 fF between the P and N node of each channel, because both tracks ran the whole height of the core side by side. Two changes followed:

- With the TopMetal2 shields between the plate columns left out, the wiring fell by 4 fF, but the tracks of neighbouring columns coupled 5.0 to 5.3 fF between channels (h0n to h3p, h1p to h2n, h0p to h1n). The shields stay.
- Every track now runs from the far half's outer row to the outermost join, which makes the P and N tracks overlap by the same length in every channel (6.2 fF from P to N). Before this, the channel on the innermost join carried 1.2 fF more P to N coupling than the one on the outermost.
- The TopMetal2 shields were first tied to vss along the outermost Metal5 shield, next to the last join, and that channel's nodes carried 1.1 fF more than the others. They are now tied to the vss rail, and the eight nodes agree within 0.23 fF.

The array adds about 55 fF of wiring to each node and 6.2 fF between its P and N nodes, which count twice for a differential signal. The MIM units went from 5.4 to 4.5 µm to keep the differential node capacitance near its old value. That takes about 20 fF more off the common-mode capacitance, so the window's common-mode fall is a few percent larger. The MIM units' own mismatch grows from 0.19 % to 0.22 % per unit, still small against the junction-capacitance draws. The row pitch stays at 6.9 µm, because the Gm stage's resistors sit beside the rows, and with the row pitch taken from the smaller units the vss rail ran into the Gm stage's emitter crossing (LVS found ep and en on vss).

| Figure | Per-node blocks (commit 3624249) | Common-centroid array | Run |
|---|---|---|---|
| Wiring on each hold node (fF) | 19.2 | 74.2 to 74.5 (P), 73.2 to 73.4 (N) | extraction of `signoff run signoff/core.toml`, commit 3624249 and commit a57c231 |
| P to N coupling in each channel (fF) | below 0.05 | 6.23 | same |
| Coupling from each node to the other channels' nodes, in all (fF) | 0.35 | 0.94 to 1.31 | same |
| Largest coupling between two channels' nodes (fF) | 0.35 (h0n to h2n) | 0.42 (h0n to h3p) | same |
| Held gain of the core alone at 1 GHz (dB) | −3.83 (slow_cold) to −1.03 (fast_hot) | −3.87 (slow_cold) to −1.47 (fast_hot) | `signoff run signoff/core.toml`, commit 61a1102 and commit a57c231 |
| Worst gain mismatch of 16 samples at tt (dB) | 0.24 | 0.205 (median 0.133) | `.ci/run` at commit 61a1102; `signoff sim signoff/disquad.toml mismatch --corner tt --samples 16` at commit a57c231 |
| Worst skew of 16 samples at tt (ps) | 0.08 | 0.078 | same |
| Worst offset spread of 16 samples at tt (mV) | 11.8 (median 6.4) | 12.5 (median 5.7) | same |

The core figures at commit a57c231 include the substrate ties, the XP and XN feed and the current-density sizing below, and the mismatch run also has the drawn output follower. Adding or removing devices changes every later device's mismatch draw, so the two mismatch columns are different draws, not the same samples measured twice. The gain mismatch and skew did not get worse. The array's own benefit is against gradients, which the per-node blocks already held to about 0.0055 dB between the halves at 1 %/mm, and its cost is the wiring. The core grew from 163.8 × 61.0 µm to 165.3 × 80.1 µm for the join channels and the wider supply straps.

## No-fill marker and Magic

The kit's no-fill marker (datatype 23 of Activ, GatPoly, Metal1 to Metal5 and both top metals) was first drawn over the whole core. LVS then found no npn13G2, no rppd and only the MOS sinks. Magic's IHP technology reads the marker layers as obstruction types that replace the drawn layer under them. With the marker on the metals only and cut out wherever the level has its own shapes, LVS matched, but each hold node's extracted capacitance fell from 74 fF to 3.6 fF, because capacitance to an obstruction is not extracted. The marker is now drawn in a wrapper cell `core_nofill` that places `core`. The chip places the wrapper, and signoff, which reads the cell named `core`, extracts the core without it. The output follower has its wrapper in the same way.

## Current density in the drawn cells

Each drawn cell keeps a table of its DC paths with their average currents at fast_cold, the corner with the most current (3.5 mA in each Gm sink against 2.8 mA at tt, 2.31 mA in each output follower against 2.05 mA), draws every strap and cut array on those paths from it, and writes the table with the drawn boxes next to its GDS. `python3 -m disquad.em` reads the GDS back with the klayout module, measures each strap's width where the whole recorded box is drawn and counts the cuts inside each pad, and compares them with the kit's limits. The unit tests run it on both drawn cells.

The first sizing used the tt currents with a factor of 1.5. It did not fit. The Gm collector arrays then ran into the XP and XN bridges and the crossed collector risers into each other on Metal3 and Metal4, and the vcc risers into the vss verticals at the ends, which LVS reported as vcc shorted to vss. With a factor of 1.25 the Gm stage had room for four cuts on each collector and emitter, 1.6 mA, which is under the 1.75 mA of fast_cold. The collector cuts now sit in a row of five along each collector bar, the collectors reach their bridges on Metal2 (the two crossing ones pass each other beside the axis), and the emitters have six cuts each. The vcc risers moved out by 0.6 µm.

## XP and XN fed at the centre of each half

Each half's bus is now fed at the boundary between its two columns, from the Metal3 bridge under the Gm stage through a Metal5 line. The first feed lines ran 0.4 µm apart and put 22.7 fF between XP and XN (2.9 fF before). Moved to ±2.2 µm, they give 11.3 fF. They also ran over the inner columns only, so XP coupled 1.50 fF to the inner channels' hold nodes against 1.24 fF to the outer ones, and the steering lines s1 and s2 carried 0.4 fF more than s0 and s3. The nominal spread between channels in the demux bench at slow_hot was 0.0077 dB and 0.017 ps with the array and the old feed at the inner end of each bus (commit 76fae88), and 0.027 dB and 0.048 ps with these feed lines (commit 565085f), each from `signoff sim signoff/disquad.toml demux --corner slow_hot`. The feed lines now run on over the outer column as well. On commit a57c231 and on a scratch copy of it with the old inner-end feed, the demux bench gives:

| Corner | Inner-end feed: gain spread (dB), instant spread (ps) | Centre feed |
|---|---|---|
| tt | 0.0074, 0.024 | 0.0068, 0.024 |
| slow_hot | 0.0077, 0.017 | 0.0080, 0.017 |

The extraction is capacitance only, so the benches cannot show the resistance that the centre feed removes, and `parasitics = "rc"` does not help here. In a scratch configuration with it, the core bench gave −6.2 dB at tt for the old core and the new one alike (−2.5 dB with capacitance only), and the extracted netlist held resistors of up to 1e15 Ω between pieces of vss, so Magic's resistance extraction leaves parts of vss unconnected in these cells. By hand, Metal2 at about 0.1 Ω per square puts the outer column about 2 Ω further from an inner-end feed along the 1.2 µm bus, and 0 Ω further with the centre feed.

## Substrate ties of the HBTs

Every npn13G2 ring in the core now carries contacts on three sides (the quad's and followers' rings) or four (the Gm devices), with Metal1 tied to the middle vss shield of each column, and Metal2 straps join the follower rings' side strips where the vcc straps and base bars cut them. A contacted p+ ring surrounds the Gm island and joins the sinks' source bars. The first version, with no clearance to the steering and reset straps, added 6 fF to each steering line and 10 fF to each reset line. With 1.0 µm of clearance the ties add 2.6 fF to each hold node, 2.7 fF to XP and XN and 1.4 fF to each reset line, and none to the steering lines (extraction at commit 832c329).

## Output follower drawn

The output follower is drawn once (`layout/output_buffer.py`) and placed at all eight hold nodes in the whole circuit. Its eight followers sit in two rows of four, and the two sinks side by side in a third row. Its bases are strapped across the eight devices, which puts 4.5 fF to vss and 1.6 fF to the collector node on each hold node and takes 0.22 dB off the gain at tt (`signoff sim signoff/disquad.toml demux --corner tt`, schematic follower against drawn follower on the same extracted core). Strap width and metal level barely change it, so it is set by the strap's length.

The first drawing had a dummy HBT at each end of each row, with every terminal on vss. In the mismatch bench sample 2 at tt then found no operating point (singular matrix at the dummies' internal nodes, then gmin and source stepping failed, `signoff sim signoff/disquad.toml mismatch --corner tt --samples 16` at commit 565085f), and the three mismatch rows were not measured. The end slots now hold contacted p+ rings with no device, so the outer followers still see a ring on both sides, and all 16 samples run.

## Hold window at slow_hot with the drawn cells

In the final run (`.ci/run` in a clean clone at commit 25c12b1) the hold window at slow_hot fell from 11.86 to 3.15 ps, while the other corners moved by less than 0.5 ps (fast_cold 2.01, fast_hot 2.86, tt 4.90 and slow_cold 8.42 ps). The read at 48 ps after the window centre at the clock pins lay on the edge of slow_hot's valley before (a read 0.05 ps earlier gave 4.93 ps at commit 61a1102), and the drop came with the hold array (3.98 ps in `signoff sim signoff/disquad.toml demux --corner slow_hot` at commit 76fae88, with the follower still a schematic). Its wiring changes the hold node's capacitance and its common-mode fall a little, and at slow_hot the capacitor is now still settling at that read. The row was already missed at fast_cold and stays in `signoff/pending`. The read clock that follows the clock buffer's delay is the fix that the row waits for.

## Model parameters from block runs

The model's window width used to come from a whole-circuit DC step at the same corner, Δt = hold gain · (1 − residue) · C_H / Gm, so Gm and C_H cancelled in its gain and a doubled Gm moved the prediction by 0.12 dB only. Each parameter now comes from a run of its own block at the bench's corner. The Gm stage alone gives Gm(f), its noise and the compression of a full-scale sine. The core on the clock buffer's lines with a DC input of ±20 mV gives each channel's share of the quad's differential collector current over one period, whose integral is Δt and whose transform replaces the sinc, and in the same run ±12.5 fC on h0p and h0n gives C_H and the memory μ. The output followers alone, driven by channel 0's measured collector currents with a full-scale signal share into a hold capacitance of C_H, give k_read at the benches' read instant.

The quad's collector currents are the kit device's `[ic]` output, which leaves out the collector's junction charging current. It is nearly the same on P and N, and over a whole period its integral is zero, so Δt is not affected. The shares add up to one period, and each channel's Δt came out 15.62 to 15.63 ps at every corner, with the window centre 13.7 ps (fast_cold) to 21.6 ps (slow_hot) after the window centre at the clock pins. The quad passed 96 to 103 % of the Gm stage's AC current in that run.

In the first run of this model (`signoff sim signoff/disquad.toml model` at all five corners, the tree of commit 4a14648) it was within 0.02 to 0.10 dB of the transistors at 7.125 GHz at tt, slow_cold and fast_cold, 0.18 to 0.20 dB at fast_hot and 0.44 to 0.49 dB at slow_hot, against the limit of 0.5 dB. The model is high at every corner, and at 1 GHz it is high by 0.20 dB at tt and 0.38 dB at slow_hot (gain_1g_db −3.24 and −5.19 dB against −3.44 and −5.57 dB from the demux bench). We looked for the cause:

- The held gain does not depend on the level. The demux bench at tt gave −3.42 dB with a quarter of full scale and −3.44 dB at full scale (`signoff sim ... demux --corner tt --at vpin=0.05,0.2`). A variant of the model that took the compression of the whole sampler from held DC levels of ±20 mV and ±200 mV in the lines run (a cubic turned into a sine's) found almost none (−0.02 dB at tt), so its prediction rose and slow_hot missed at 0.54 to 0.58 dB. That variant was run once and not kept. The lines run still prints that compression as a note.
- The held gain does not depend on frequency below 7 GHz either. At tt the demux bench holds −3.44, −3.45, −3.46, −3.48 and −3.46 dB at 1, 2, 3, 5 and 7.125 GHz, a ±50 mV square wave at 1 GHz holds 0.684 V/V at the hold nodes (the mean of its two levels), and the lines run's own ±20 mV levels hold 0.685 V/V. The model falls by 0.13 dB from 1 to 7.125 GHz, so it meets the transistors better at 7.125 GHz than at 1 GHz.
- The record has settled. The 1 GHz demux run at tt extended to 3.66 ns gave −3.443, −3.444 and −3.442 dB from records that start at 0.56, 1.56 and 2.56 ns.
- Self-heating and the output followers' collector node take 0.04 dB each. With every HBT's self-heating switched off (`selft=0` on each instance) the gain at 1 GHz was −3.40 dB, and with the followers' collector resistor shorted also −3.40 dB, against −3.44 dB.

These runs were made in copies of the demux bench's or the model bench's run folder at tt with one change each, outside signoff. The gap is between the model's own parameters and the lines run that gave them: Gm · Δt / (C_H · (1 − μ)) is 0.702 V/V at tt and 0.590 V/V at slow_hot, while the same lines run holds 0.685 and 0.571 V/V at the hold nodes. About 2.5 % (tt) and 3.3 % (slow_hot) of the window's charge, which the quad's collectors deliver, never shows on the hold node. The likely place is the start of the window: R_m has the phase of S_(m−1), so the reset follower is still near its peak current when channel m's share begins to rise, and charge that arrives while it clamps the node is absorbed. A test that pushed ±12.5 fC into a hold node at the window's start kept 0.78 of the jump that the same charge gives after the window, but the charge also lifted the P node above the reset level, where the follower cannot pull it back, so that test gives no clean figure. We also tried to measure that share in the lines run itself, from the reset followers' emitter currents (the kit device's `[ie]`) in channel 0's first window after the input flips, where the held value before it is the same as a period earlier. The followers' current came out as 10 % (tt) to 14 % (slow_hot) of the quad's over the whole window, in proportion to the share at every instant, so it carries their junction charging current, which C_H already holds, and it was not used (lines run at tt, slow_hot and fast_cold on the tree of commit 9032d75, not committed). Measuring the share that the hold node keeps, without the junction currents, is the next step for the model. Until then it is kept as it is, and model_gain holds at 0.49 dB at slow_hot with 0.014 dB to spare.

## Clock requirements and power per block outside CI

`signoff sim --at phase_q=...` first refused the mismatch bench with "the deck of bench mismatch never uses {phase_q}". signoff finds a parameter only in braces, as the first word after `=`, or in a device value, and `phase_q` sat bare inside the B-source expression of the Q clocks. It is now written `pi*({phase_q})/180` there. The demux bench's record at tt was byte-identical before and after.

`signoff sim --corner fast_cold` judges every row at that corner, the tt-only power row too, which reads 246 mW there and "missed". The first table of `make clock-requirements` took that as the bound of the clock amplitude on both sides. The target now reads each row's corners from the configuration and shows such cells without letting them bound anything, and the table was written again from the same runs.

The clock-start bench takes the settled gain as the mean of the last 2 ns of a 12 ns record, plus the rest of a 5 ns exponential tail fitted to the change from the 2 ns before. At tt that correction reached 0.009 dB, so the check that the record has settled was set to 0.02 dB before the full run. At 0.01 dB fast_hot (0.0105 dB) and fast_cold (0.0159 dB) would have failed it.

The power deck (`benches/power/power.sp`) repeats the demux fixture's sources line for line, with only the supply split per block. When the Q phase-error parameter went into `benches/circuit.inc`, the deck's check of those lines flagged the three changed lines, and the deck was brought in line. `make power` and its unit test hold the two equal, so any later change to the fixture stops `make power` until the deck follows.

## Layout builds that raced on one temporary file

A clean-clone CI run at d875cf9 failed in its fault stage: the build of `half_degeneration_model` stopped with `FileNotFoundError: /tmp/pnpMPA_code_pre.py`. The kit's PCell library preprocesses some device modules into a file of a fixed name under the temporary folder and removes that file once loaded, and signoff builds its faults side by side, so one build removed the file that another was loading. No circuit was at fault. `make layout` now gives KLayout a temporary folder under its own build folder, so builds of separate copies no longer share the file.

## Clocks that stop while they run

The frozen start holds the clocks in one state from the operating point, where every pair has already rebalanced, so it never sees the moment a running clock stops. The stress bench now has a third transient for it. The clocks run from the start, blend in 25 ps into one stopped state at 0.5 ns, when I is at its positive peak, and run again at 0.875 ns. The stop and restart are in `benches/circuit.inc` (`tstop`, `trestart`, `tblend`, `stop_i`, `stop_q`), and every other bench keeps running clocks.

On the circuit of 48d25be, with the stop in `benches/circuit.inc`, a scratch deck at fast_cold that stopped I at its positive and Q at its negative peak for 2 ns reproduced the figures that the review gave. The reset lines r0 and r1 reached 3.05 and 3.06 V just after the stop (2.90 V running), r3 3.08 V after the restart, the pins 1.408 V, and a steering driver 1.656 V of Vce. The peaks came within 0.1 ns of the stop and of the restart, and the input stages had rebalanced 0.2 ns after the stop, so a stop of 0.5 ns gave the same peaks (1.414 V, 1.657 V). The same deck with each of the four stopped states gave this (margin in V, pin peak in V, worst device):

| I | Q | fast_cold margin | fast_cold peak | fast_cold worst | fast_hot margin | fast_hot peak | fast_hot worst |
|---|---|---|---|---|---|---|---|
| + | + | −0.064 | 1.418 | steering driver, Vce 1.664 V | 0.045 | 1.420 | output follower, Vce 1.555 V |
| + | − | −0.057 | 1.414 | steering driver, Vce 1.657 V | 0.062 | 1.412 | output follower, Vce 1.538 V |
| − | + | −0.035 | 1.390 | output follower, Vce 1.635 V | −0.015 | 1.389 | output follower, Vce 1.615 V |
| − | − | −0.142 | 1.398 | output follower, Vce 1.742 V | −0.071 | 1.397 | output follower, Vce 1.671 V |

Two things go wrong. Every driver is switched fully by the clock, and its static swing is larger than the swing that its load passes at 16 GHz (the reset drivers' collectors 1.34 V apart when switched, 0.87 V at the running peak at fast_cold). A stop leaves each pair switched until its input stage rebalances, about 0.15 ns, so the off collector rises to VCC and the line follows it past its running peak. The reset lines then lift the hold nodes and the pins. The second is new. With I and Q both stopped at their negative peaks, s2 stays the highest line for about 40 ps while r2 sits at its trough, so channel 2 integrates for more than two windows with nothing to reset it. Its hold node falls until the reset follower catches it at the reset line's trough less a VBE, its pin reaches 0.32 V, and the output follower's collector, which follows VCC, leaves it 1.742 V of Vce. The review had kept the state with Q at its negative peak, which is not the worst.

The fix was built in steps, each run with the scratch deck of the four states at both fast corners:

| Step | fast_cold margin (V), worst device | fast_cold pin peak (V) | fast_hot margin (V) |
|---|---|---|---|
| One diode-connected npn13G2 each way between every driver's collectors, and the reset pairs' emitter legs below | −0.029, output follower Vce 1.629 V (I −, Q −) | 1.278 | 0.040 |
| Output follower's collector resistor from 300 to 350 Ω | 0.049, reset clamp reverse Veb 0.951 V | 1.278 | 0.122 |
| Two diodes each way in the reset clamps | 0.055, steering clamp reverse Veb 0.946 V | 1.262 | 0.126 |
| Two diodes each way in the steering clamps | 0.086, reset clamp reverse Veb 0.914 V | 1.262 | 0.127 |

The clamp holds the collectors' difference near one VBE, which sits at about the running peak and follows it over temperature as the running swing does. Because it is differential, the collectors' mean and with it the line means do not move, unlike the clamps to VCC of quad attempt 3. One diode's reverse Veb is the other's forward drop, so the clamp lives within about 0.1 V of the 1.0 V BVEBO. With one diode each way the steering clamp reached 0.966 V of reverse Veb at slow_cold and 2.625 V (stress bench), which is why each direction has two. The clamps take 6 % off the reset collectors' running swing and 9 % off the steering collectors' at fast_cold. The larger collector resistor of the output follower lowers its collector by 0.1 V, which its forward Vbc affords (0.06 V in the demux bench before the change).

With the final clamps, `make stop-states` at commit 508758f gave the four states as follows (the same deck, stop from 0.5 to 0.875 ns):

| I | Q | fast_cold margin | fast_cold peak | fast_hot margin | fast_hot peak |
|---|---|---|---|---|---|
| + | + | 0.079 | 1.260 | 0.132 | 1.263 |
| + | − | 0.086 | 1.262 | 0.142 | 1.262 |
| − | + | 0.078 | 1.254 | 0.127 | 1.254 |
| − | − | 0.062 | 1.260 | 0.131 | 1.260 |

I and Q at their negative peaks leave the least margin at fast_cold (the output follower of h2p, 1.538 V of Vce), and the pin peaks lie within 8 mV of each other, so the stress bench keeps that state. The same target runs the stress bench over 16 mismatch samples at fast_cold, which gave margins of 0.024 to 0.076 V (the worst is the same output follower at 1.576 V) and pin peaks of 1.251 to 1.278 V, and with the weakest and strongest clocks of the datasheet's range (424 and 848 mVppd), which gave 0.068 and 0.057 V with pin peaks of 1.245 and 1.267 V.

The planted fault `tests/faults/unclamped_drivers.patch` leaves the clamps out. In `signoff run signoff/disquad.toml` at commit 508758f it took the pins to 1.335 to 1.364 V at the five corners. The older fault `clock_restart_slip`, the 30 Ω between the clock input stages' emitters, is now caught by only 5 mV of stress margin at fast_cold (−0.0046 V), against 0.13 V before, because the clamps and the reset pairs' legs absorb most of what it does.

## Reset pairs in mismatch draws

The reset drivers have a common tail, so a mismatch draw of the input stage, the loads or the pair itself meets the pair's whole static gain when the clocks are frozen. Each reset pair now has two 20 Ω rppd in parallel (10 Ω) in each emitter leg above the common tail, which takes its static gain (load over emitter resistance, 122 Ω over about 5 Ω) from about 23 to about 8, and 2 pF between the leg emitters, 5 Ω at 16 GHz, so the running clock still switches it fully. The legs lower the common tail by about 55 mV, and the tail sinks' forward Vbc reached 0.45 V at slow_cold in the stress bench's stop, at 2.625 V.

`benches/restart.sp` runs the frozen start alone for 1 ns (clocks ramped in from 0.1 ns), and its row holds the pin peak over 16 mismatch samples at fast_cold. On the circuit of 48d25be it gave 1.247 to 1.312 V, sample 15 the highest, and the same deck at the stress bench's old length (held to 0.4 ns, 1.4 ns in all) gave 1.248 to 1.311 V. The review had 1.255 to 1.321 V from the whole stress bench, sample 15 the highest too. With the reset pairs' legs and the clamps it gives 1.200 to 1.223 V in the final run.

## Stress bench length

The mean and frozen transients hold the clocks for 0.1 ns and run 1.0 ns, where they held them for 0.4 ns and ran 1.4 ns, and the stop restarts at 0.875 ns and ends at 1.2 ns. On the circuit with single-diode steering clamps, both lengths gave the same figures within 2 mV at tt, slow_cold and fast_cold (for example 0.0361 against 0.0345 V and 1.2588 against 1.2587 V at slow_cold).

## Faults at one core each

signoff runs every fault at once and gives each the machine's cores divided by their number. With five faults on eight cores each had one core, and the degeneration fault on the model's row would have run the whole model bench, about 4 minutes a corner, five corners in a row. The model's gain at 1 GHz comes from its block runs alone, so the bench `model_blocks` runs those alone (about a minute a corner) and the row model_gain_1g reads it. The model bench still runs the same block runs for its own figures.

## What the clamps cost elsewhere

`signoff run signoff/disquad.toml` at commit 508758f, against the clean-clone run at 7f53925 before the clamps, moved these figures:

| Figure | Before | With the clamps |
|---|---|---|
| bandwidth at slow_hot (GHz) | 33.65 | 33.13 |
| gain_1g (dB) | −5.58 to −1.58 | −5.50 to −1.42 |
| feedthrough at slow_hot (dB, stretch, ≤ −30) | −31.35 | −30.01 |
| hold window at fast_cold (ps) | 2.01 | 1.62 |
| model_gain, worst (dB) | 0.486 (slow_hot) | 0.303 (slow_hot) |
| model SNDR, worst (dB, stretch, ≥ 28) | 28.14 (slow_hot) | 25.13 (slow_hot) |
| gain mismatch, worst of 16 (dB) | 0.208 | 0.190 |
| skew, worst of 16 (ps) | 0.078 | 0.094 |
| offset spread, worst of 16 and median (mV) | 11.02, 5.41 | 9.96, 5.63 |

The clock buffer testbench at tt explains the first four. The steering lines' amplitude fell from 0.322 to 0.311 V and their crossing slope from 44.5 to 42.8 mV/ps, the steering delay grew from 14.5 to 15.8 ps and the reset delay fell from 19.5 to 18.4 ps. The read stays 48 ps after the window centre at the clock pins, so it now lies 1.3 ps nearer the real window, the next reset comes 1.1 ps sooner after it, and the feedthrough fit and the hold window see more of the reset. The feedthrough row still holds, by 0.007 dB.

The mismatch figures cannot be compared sample by sample. The clamps' devices sit in the clock buffer, which comes before the core in the netlist, so every later device draws a new value for the same seed. The medians moved by less than the spread between samples, but the skew's worst grew by a fifth, which the 4 % lower crossing slope explains only in part. The model SNDR is set by the offsets that calibration leaves in, and its seed 3 now holds 10.8 mV of offset spread at slow_hot and gives 25.1 dB (27.9 dB at slow_cold). Over the 16 samples at tt the offsets did not grow, so this follows the draws of four seeds and the open offset row. At fast_cold the model now stays within 0.5 dB of the bandwidth bench only up to 13.125 GHz and is 0.60 to 0.81 dB low from 25 to 41 GHz (0.46 to 0.56 dB before). That was not traced further.

## Bandwidth tones in one transient

The bandwidth bench ran each of its nine tones as its own 1.6 ns transient, with its own clock ramp and settling, and took a third of the sign-off's core-minutes. It now runs one transient in which the input steps from tone to tone. Tone k is recorded from 562.5 ps + k × 1.1875 ns (19 clock periods), and the input changes tone 1.04 ns after the record starts, 7.6 ps after its last read, which leaves 2.2 periods before the next record opens. The phase is carried over at each step, so the input never jumps. At tt and slow_hot, on the same netlist, the stepped run agreed with the old per-tone runs within 0.03 dB at every tone, and within 0.007 dB when each old run started its tone at the phase that the stepped run reaches there. The rest is the 16-sample fit's dependence on the tone's starting phase, which moves the old runs by up to 0.021 dB when their record is shifted by one clock period. More settling (21 periods) changed nothing. A corner took 287 s against 414 s at tt and 369 s against 483 s at slow_hot, with other runs on the machine. In the final run the bench took 25.1 core-minutes against 34.1 before.

## Supply ramp

`make supply-ramp` at commit 508758f ramped VCC from 0 to 2.625 V with the clocks running and a full-scale input, at fast_cold and fast_hot, over 1, 3, 10, 30 and 60 ns, each followed by 15 ns at 2.625 V (the 60 ns ramp with the table code committed after it). With the input at rest the core kept about 50 mV more Vce margin in a 1 ns ramp, and the clock buffer and output followers moved by less than 1 mV, so the input runs at full scale. Only the nets on the terminals of the kit's devices are saved, at every computed point. A 1 ns ramp overstresses the clock input stages (2.06 V of Vce at fast_cold), and from 3 ns on the worst device is an output follower. At fast_hot 10 ns leaves 0.074 V of margin and 30 ns 0.181 V. At fast_cold 30 ns still gives 1.667 V and 60 ns 1.631 V, and the runs of 100 and 300 ns were stopped before they ended, because they would have taken hours, once a DC sweep of VCC at commit 58bac22 (`benches/supply_sweep.sp`, part of the same target) showed the slow limit. In the operating points alone the output follower reaches 1.602 V of Vce at fast_cold while VCC passes about 1.6 to 1.7 V. Its base is the hold node, which waits for VRB and a VBE, so the follower is cut off while its collector, with no current in the 350 Ω, follows VCC. At fast_hot the smaller VBEs bring the stack up earlier and the sweep leaves 0.255 V.

The excess is 2 mV in a device that carries almost no current, where the relevant breakdown is higher than BVCEO, but our check holds every HBT to 1.6 V. Two changes would remove it: a bleed from each output follower's collector to its pin, about 5 kΩ, which pulls the collector down by a tenth of a volt while the pin is low and costs about 4 mW, or a reset bias that comes up with VCC rather than with the stack. Neither was tried here. The same cause takes the followers over 1.6 V in a 10 ns ramp at tt, slow_cold and slow_hot, and at slow_cold in the operating points too (datasheet, Supply). At slow_cold the 10 ns ramp passes the rating by more than the tenth of a volt that the bleed would take off, so a bleed alone would have to be sized again there.
