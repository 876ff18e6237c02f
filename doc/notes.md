# Design notes

Failures met while building the first cut, with their cause and fix. Figures name the run that showed them.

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

## Channel gain mismatch (open)

The mismatch bench gave a worst gain mismatch of 0.94 dB over 16 samples at tt, against 0.3 dB. Probing sample 10 showed the mismatch already at the hold nodes, and with the clocks stopped the four steering lines sat at 1.808 to 1.898 V. The clock drivers use split tails whose 1 mA units are placed with `m=`, so each side's tail is one mismatch draw, and a tail current offset lands on the load resistors with no degeneration to shrink it. The input stage's offset (6 mV at its output in that sample) is then amplified by the steering driver. Common tails, or tails of separate instances, and load units with less DC drop are the next step.

## Channel offsets (open)

The mismatch bench put the held DC of the four channels up to 18.9 mV apart (sample 7 of 16 at tt, 10.4 mV median). `make offsets` takes a sample apart by device group. It reruns the sample with no input, once with every group's mismatch on, once with each group alone and once with none, and reads each channel's held DC at the bench's read instants. The groups' shares add up to the whole within 0.2 mV in sample 7 and 0.4 mV in sample 3, so the groups act independently.

| Group | Spread at the hold nodes, mV (sample 7, 3) | Spread at the pins, mV (sample 7, 3) |
|---|---|---|
| all groups | 8.50, 10.79 | 19.59, 15.61 |
| output followers | 1.91, 1.17 | 13.16, 8.38 |
| steering quad | 8.03, 5.23 | 7.98, 5.15 |
| reset followers | 4.61, 5.92 | 4.33, 5.54 |
| hold MIM units | 0.37, 0.22 | 0.37, 0.23 |
| sub-ADC loads | 0.06, 0.05 | 0.04, 0.04 |
| Gm stage | 0 (1.81 and 2.71 on every channel) | 0 |
| clock buffer, bias mirror | 0 | 0 |

With no input the clock buffer and the bias mirror only move the common mode. The Gm stage's pair and sinks unbalance the two sides' currents, which offsets every channel by the same amount and so adds no spread.

The three large groups were fitted against their own area draws over the eight channels of both samples. Every figure below is per unit of ln(A_P/A_N), where A is the summed area draw of the four instances on one side. With 10 % per instance, that ratio has a sigma of 0.071.

- Output followers (pin less hold): 42.6 mV, 1.0 mV rms left over. The exponential alone would give VT, 25.7 mV. The rest is the Nx=1 emitter resistance (28.5 Ω, scaled by 1/area), which drops 21 mV at 0.75 mA per instance. That is 3.0 mV sigma per channel. In sample 7 channels 2 and 3 drew +0.143 and −0.129 and held +7.0 and −6.2 mV.
- Reset followers: 35.7 mV, 0.08 mV rms left over, so 2.5 mV sigma per channel. The reset level is the reset line's peak less the followers' VBE, again with the emitter resistance adding to VT.
- Steering quad: a channel's share follows its own ratio less the next channel's, −20.7 mV (0.8 mV rms left over), plus +6.4 mV for its own ratio less the previous channel's (0.26 mV rms left over with both). That is about 2.0 mV sigma per channel. The VBE offset moves the end of the window, where XP's current passes from channel m to m+1. The start of the window falls in the reset overlap, where the charge is absorbed, which is why the previous channel counts far less. Runs with one channel's quad devices alone showed the same thing: in sample 7 channel 1's devices moved channel 0 by −3.2 mV and channel 1 by +2.4 mV. The slope of S2 − S3 at the hand-over is 49.5 mV/ps, and the hold node falls by 11 to 15 mV/ps there.

Four channels with a sigma of 4.4 mV each span about 9 mV on average, which matches the 11 mV mean of the 16 samples. Meeting 5 mV in every one of 16 samples needs about 1.5 mV per channel, so all three groups have to come down. More separate instances at a lower current per instance help twice, by averaging and by a smaller emitter resistance drop. The output followers are the cheapest place because they sit outside the drawn core. The table below gives the bench's offset_spread_mv over the same 16 seeds. The core's draws are unchanged by a change in the followers, so the samples can be compared one by one.

| Output followers per pin | Worst, mV | Median, mV | Gain at 1 GHz, tt |
|---|---|---|---|
| 4 × Nx=1 at 0.75 mA (now) | 18.9 | 10.4 | −3.63 dB |
| 8 × Nx=1 at 0.375 mA | 14.2 | 8.1 | −3.94 dB |
| 16 × Nx=1 at 0.19 mA | 14.2 | 6.8 | −4.42 dB |
| 8 × Nx=1, and 8 reset followers per node | 11.6 | 5.6 | −4.46 dB |

The extra followers load the hold node, which costs the gain shown. The last row also doubles the reset followers in the core, whose draws then differ from the first rows' from the reset followers on, while the Gm stage and the quad keep theirs. The quad's share scales with its effective VBE over the line slope at the hand-over, so steeper crossings or more quad instances would lower it, at the cost of collector capacitance on the hold node.

The kit switches a device's mismatch off with `mm_ok=0`, which sets the sigma of its `agauss` to zero. ngspice then skips that device's random draw, and every later device takes the draw meant for the one before it. A small deck showed it: with the first of three HBTs switched off, the second took the first's draw and the third the second's. `disquad.offsets` therefore runs a copy of the kit's models in `build/offsets/models`, in which a switched-off draw is still taken and scaled by 1e-12. Before the runs it lists every HBT's area in every variant and stops unless each one has either its own draw or exactly 1. The deck's `.include` of the kit's bondpad file made ngspice take the libraries' nested includes from the kit's folder instead of the copy, so that include is moved to the copy as well. Run with `--kit-draws` on the kit's own models, the check stops at the clock buffer's variant, where all 202 HBTs left on had taken another draw.

## Output pin above a 1.2 V switch's rating (open)

The output pins sit two VBE under the reset peak and so follow VCC. With VCC at 2.625 V they reach 1.38 V at tt and 1.50 V at fast_hot, over the 1.32 V that a 1.2 V CMOS sampling switch can take. A 70 Ω rppd between the follower and the pin, bypassed by a MIM capacitor, was tried in a block bench. It brought the fast_hot peak to 1.31 V, but the bypass capacitor left 3.4 % of each step (2 pF) to 1 % (8 pF) for later samples, and at slow_cold the pin fell to 0.56 V and saturated the sink. A fixed shift does not work, so the shift has to shrink toward slow_cold.

## Hold-node wiring of the first floorplan

The first drawing put the 32 hold capacitors in one array beside the quad, with the hold tracks running from the far end of the slots to the array under its bottom plates. Extracted, every hold node carried about 100 fF of wiring, where the schematic had assumed 4 fF. The core bench gave −5.46 dB at tt against −3.17 dB on the schematic, which would have put slow_cold near −7.3 dB. The capacitors were moved over the slots of their own channel, and each column of two units drops straight onto its hold track. With a vss track between every pair of hold tracks, each node now carries 47 to 49 fF and couples to another node by at most 1.8 fF. Without those shields the nodes came to 37 to 46 fF, but neighbours coupled by 7 fF, and channel m's held value sees channel m+1 integrate before it is read. The core alone then gives −4.40 to −4.46 dB at tt and −5.43 to −5.50 dB at slow_cold.

## Channel offsets from the steering tracks

With the extracted core in the whole circuit (a local copy of the models configuration, not committed), slow_cold gave a recombined SNDR of 30.2 dB against 47.6 dB on the schematic. The channels held −2.7, +1.7, +2.7 and −1.7 mV with no input. The steering tracks ran in the order s0 to s3 across the axis, so XP lay next to s3 and XN next to s0, and each coupled 1.5 fF more to its neighbour than the other did. During window k the lines m = k ± 1 swing by 1.41 times their amplitude. Channel k's offset follows the difference between those two lines' couplings to XP and XN, which gave exactly that pattern. The order of the four tracks is now reversed at the core's centre, with Metal5 and Metal2 steps between the Gm collector vias. The couplings agree within 0.11 fF, the offsets are under 0.3 mV and the SNDR at slow_cold is 44.3 dB. The held gain there is −5.96 to −6.03 dB, which misses gain_1g by 0.03 dB until the core gains back some of what its wiring costs.

## Whole circuit with the extracted core

The models configuration still simulates the core's schematic. A local copy that gave the core its layout key (not committed) ran the demux bench once per corner, with the reversed steering tracks.

| Corner | gain_1g (dB) | demux SNDR (dB) |
|---|---|---|
| tt | −4.78 to −4.83 | 46.1 |
| slow_cold | −5.96 to −6.03 | 44.3 |
| fast_hot | −3.48 to −3.53 | 47.1 |
| slow_hot | −6.34 to −6.42 | 42.0 |
| fast_cold | −3.08 to −3.12 | 48.2 |

slow_hot and slow_cold miss the −6 dB floor, because the hold nodes carry about 48 fF of wiring where the schematic had none. With 5.9 µm MIM units (MIM_SIDE in the layout script and the cap_cmim size in `spice/reset_hold.sp`), the same run gave −5.76 to −5.82 dB at slow_hot and −2.24 to −2.26 dB at fast_cold, and the layout still passed DRC and LVS. A shorter R_deg would buy the gain back too, at some cost in HD3.
