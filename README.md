# Disquad

Disquad is a 1-to-4 current-mode analog demultiplexer macro on IHP SG13G2 for an optical-link receiver. It takes a 64 GS/s differential input and hands four held 16 GS/s streams to the receiver's CMOS sub-ADCs, from one 2.5 V supply. A degenerated HBT pair turns the input into a current, and a four-way HBT quad steers that current into one channel's hold capacitors at a time. Each channel integrates for one 15.625 ps window, holds for its sub-ADC and is then recharged by emitter followers. The steering and reset lines come from two sinusoidal 16 GHz clocks in quadrature, so no 25 % duty-cycle clocks are needed.

```
 INP,INN --50R to VICM--> gm_stage --XP,XN--> steer_quad --H0P..H3N--> output_buffer x8 --> OUT0P..OUT3N --> sub-ADC
                                                 ^ S0..S3              ^ reset_hold (followers, hold capacitors)
 CKIP,CKIN,CKQP,CKQN --50R to VCKCM--> clock_buffer --S0..S3 (AC-coupled, DC at VS)
                                                 `--R0..R3 (AC-coupled, DC at VRB)
 bias_mirror --> VBN, VBT, VCKCM, and VICM, VS, VRB stacked from ground     drawn: core = gm_stage + steer_quad + reset_hold, and output_buffer
```

Channel m takes the current while its steering line S_m is the highest of the four (S0 = I+, S1 = Q+, S2 = I−, S3 = Q−, and Q lags I by 90°). Its reset line R_m has the phase of S_(m−1), so the hold node is recharged a quarter period before its window opens and stays untouched through the hold.

Each window's width, and so each channel's gain, is set by where its steering line crosses its neighbours. The four lines are therefore AC-coupled through 1 pF onto one shared node VS through equal 2 kΩ units, so every line has the same mean whatever the clock drivers' offsets do. The drivers limit, and their split emitters are joined by a capacitor and no resistor, so each side's mean current is its own tail's with the clocks running or stopped and the lines do not step when the clocks start. The clock input stages are built the same way, so a clock source that stops at one of its peaks leaves every pair behind it balanced and charges none of the coupling capacitors. Two diode-connected HBTs each way between every driver's collectors hold each driver's swing near its running peak when a clock that runs stops or restarts, and the common-tail reset pairs have about 10 Ω in each emitter leg, bypassed by 2 pF, so that a mismatch draw cannot switch them while the clocks are frozen. VICM, VS and VRB (the reset lines' rest level) are multiples of one VBE stacked from ground, so the hold nodes and output pins follow the devices below them rather than VCC. The design is described in `doc/`: the review of the plan is in `doc/design_review.rst` and the failures met on the way, with their cause and fix, are in `doc/notes.md`.

| Level | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|
| VICM (V) | 1.30 | 1.31 | 1.28 | 1.23 | 1.37 |
| VS (V) | 1.70 | 1.68 | 1.67 | 1.60 | 1.79 |
| VRB (V) | 2.37 | 2.32 | 2.33 | 2.25 | 2.49 |
| held output common mode at the read (V) | 0.82 | 0.67 | 0.91 | 0.76 | 0.90 |

The demux bench prints the levels (`vicm_v`, `vs_v`, `vrb_v`, averaged over the record) and the held common mode of the output pins at the read instants (`output_cm_v`, lowest and highest channel), here from the final run below. The four channels agree within 1 mV. Over the corners it spans 0.67 to 0.91 V. With VCC at 2.625 V no pin rises above 1.27 V, with the clocks at their mean, frozen at a peak, running, or stopping while they run and starting again.

## Results

The datasheet (`doc/datasheet.md`) gives the pins and their levels, the conditions, an electrical characteristics table of every printed figure over the corners, every row of the specification with its limit and its figures from the schematic, the extracted core and output followers, and the model, the input, output, clock, supply, power and area figures that a receiver designer integrates from, and the main curves, each naming its run. In the final run, `.ci/run` in a clean clone at commit d0d6db7, every binding row is met at all five corners with the core (its common-centroid hold array included) and the output follower drawn and extracted. The stress and output_peak rows hold with the clocks at their mean, frozen at a peak before they start, and stopping while they run and starting again (0.062 V of margin and 1.264 V at worst), and the frozen restart keeps the pins at or below 1.223 V over 16 mismatch samples at fast_cold. The model takes every parameter from block runs at its corner, and its gain at 7.125 GHz is within 0.04 to 0.30 dB of the transistors'. Its own gain at 1 GHz is −5.30 to −1.41 dB over the corners, and the halved degeneration resistor takes it out of range.

Two rows of our own stay open. The channel offset spread is 10.0 mV against 5 mV (median 5.6 mV), after three recorded attempts on the followers and three on the steering quad. The hold window after the read is 1.62 ps at fast_cold against 5 ps, after three recorded attempts, because the best read instant moves by 9 ps over the corners while the read is a fixed delay from the clock pins. Both are listed with their reasons in `signoff/pending`, which `make test` prints. The model's SNDR, a stretch row that gates nothing, is missed at 25.1 dB at slow_hot, where mismatch seed 3 now holds 10.8 mV of offset spread, and the hold-phase feedthrough, also a stretch row, at −29.99 dB at slow_hot against −30 dB (datasheet, Not met). `signoff run signoff/core.toml` and `signoff run signoff/output_buffer.toml` end SIGNOFF PASS, and every planted fault is caught.

## Known issues

- tool: signoff's DRC runs the kit's deck, which does not report two lines wider than the rule's width that face each other closer than rules M1.e and Mn.e allow (section Layout). The project's own check in the unit tests stands in for that case.

## Getting started

Two commands set everything up on a fresh machine and run it:

| Command | What it does |
|---|---|
| `make demo` | installs the Python packages, draws the core and the output follower, simulates the 1 GHz case at tt and writes `build/demo/demux_tt.png` (the four held outputs with the input); `signoff sim` reports the pending hold_window row as missed at tt, and the demo goes on |
| `make test` | installs the Python packages, draws the core and the output follower (`make layout`), runs the unit tests, which include the current-density check and the wide-line space check of both drawn cells, then runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make datasheet` draws the datasheet's plots into `doc/` from the run folder that `make test` leaves in `build/signoff/disquad`: sampled gain against frequency at every corner with the model's curves, the four held streams at 1 GHz, the gain and instant spread over the 16 mismatch samples, and the drawn core. It also writes the electrical characteristics table into `doc/datasheet.md` (`python3 -m disquad.characteristics`, every figure that the benches print, with its minimum, typical and maximum over the corners), and prints the model's parameters per corner and how far up the bench's tones the model follows the transistors. `make jitter` reads the same folder and finds, for each corner and mismatch seed, the clock jitter at each window edge that keeps the model's SNDR at 28 dB.

The make targets below are run by hand and never in CI. Each records its figures, misses too, in a table under `build/`, and the datasheet names the target and the commit that gave each figure.

| Target | What it runs | Time |
|---|---|---|
| `make power` | the whole circuit under the demux bench's conditions with the bias mirror, clock buffer, core and the eight output followers each on its own supply (`benches/power/power.sp` through `benches/power/power.toml`), each block's average power over the record and their sum, which must equal the demux bench's `power_mw` within 0.1 % | about 2 minutes on one core at tt; `POWER_CORNERS="tt slow_cold fast_hot slow_hot fast_cold"` runs every corner in about 12 |
| `make area` | the drawn sizes of the core and the output follower, and estimates for the clock buffer and the bias mirror from their device lists and the drawn core's packing, with a floorplan of the macro | seconds |
| `make clock-requirements` | the mismatch bench at tt with Q's phase error (`phase_q`, degrees, positive when Q lags) on the nominal netlist and over 16 samples, every bench at its rows' worst corner with the clock amplitude (`vclock`) at −3 to +3 dB, and the clock-start bench (`benches/clock_start.sp` through `benches/clock/clock.toml`: a DC input of each sign, the clocks started from their mean and from a stop, 12 ns records) at every corner; `build/clock/table.md` | about 177 core-minutes: 95 minutes on the target's two cores, 37 minutes with `python3 -m disquad.clocking run --config benches/clock/clock.toml --out build/clock --jobs 6` |
| `make stop-states` | a clock that stops while it runs in each of its four stopped states at fast_cold and fast_hot (`benches/stop_states.sp` through `benches/clock/stops.toml`), then the stress bench over 16 mismatch samples at fast_cold and with 424 and 848 mVppd clocks; the figures are in each run's folder under `build/stops/` | about 35 core-minutes, 15 minutes with the samples on two cores |
| `make supply-ramp` | VCC ramped from 0 to 2.625 V with the clocks running (`benches/supply_ramp.sp` through `benches/clock/ramp.toml`) at fast_cold and fast_hot for each ramp time in `RAMP_TIMES` (60, 30, 10, 3 and 1 ns by default), every device's margin to its rating and the pin peak over the run, and a DC sweep of VCC through its operating points (`benches/supply_sweep.sp`), which bounds every slower ramp; `build/ramp/table.md` | 27 minutes on three cores for the ten ramps; the sweep takes seconds |

`make em` prints every DC path of the two drawn cells with its drawn width or cuts, its current and its margin against the kit's limits (Layout, below).

`make offsets` finds how much of the channel offsets each device group makes. It runs the 16 mismatch samples at tt on the schematic, then `python3 -m disquad.offsets` repeats the worst sample and sample 3 with no input, ten times each: all groups' mismatch on, one group on at a time, and none. The table goes to `build/offsets/table.txt`, and `doc/notes.md` explains it.

`make blocks` runs the block testbenches in `benches/blocks/` at typical with plain ngspice: the Gm stage with the bias mirror, the core with ideal quadrature drives at the stacked levels, the clock buffer loaded by the core, the output buffer with the sub-ADC load, and the bias mirror with its unit loads. They bring up one block at a time and judge nothing.

`make crossed` runs every block testbench, the demux bench and the stress bench at the crossed corners of `benches/crossed/crossed.toml` (supply, temperature and the kit's MOS, resistor, capacitor and HBT sections in the combinations that the locked corners leave out), with the locked corners beside them, and writes `build/crossed/table.txt`. It takes about 7 minutes on three cores and is never run in CI. The design notes give its results.

The project needs ngspice, KLayout, Magic, Netgen, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and the `signoff` command. `signoff` is the project's sign-off: it runs the benches at every corner and mismatch sample and holds each figure to the specification's limits in `signoff/disquad.limits.toml`, a locked copy that is never edited here. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Testbenches

The benches in `benches/` are plain ngspice decks that include `benches/fixture.inc`. It drives every input and clock pin from a 50 Ω source referenced to VICM or VCKCM, with the sources at their mean for the operating point and ramped in over 0.25 ns, and loads every output with the sub-ADC model (30 fF of pin wiring, then 100 Ω of rppd into a 50 fF cap_cmim). Records start at 0.5625 ns and hold 16 samples per channel. Every channel is read at the sub-ADC capacitor 48 ps after its window centre as seen at the clock pins, which is about +180° after the real window because the clock buffer delays it by 14.7 (fast_cold) to 22.7 ps (slow_hot), the centroid of the quad's current share in the model bench's lines run. The post scripts in `disquad/post.py` fit sines at the known tone to those samples. The demux bench also records both sub-ADC capacitors of every channel for one period past the last read. Its hold window is the shortest time from a read until either capacitor leaves its read value by 1 % of the 400 mVppd full scale. Its forward Vbc is taken over the record for the Gm pair, quad, reset followers and output followers, found by the nets on their bases, and a note names the group that reaches it.

| Bench | Input | Figures |
|---|---|---|
| demux | 1 GHz | `sndr_db`, `gain_db` per channel, `power_mw`, `spread_gain_db`, `spread_instant_ps`, `output_cm_v`, `vicm_v`, `vs_v`, `vrb_v`, `hold_window_ps`, `vbc_forward_v` |
| bandwidth | 1, 13.125, 21.125, 25.125, 29.125, 33.125, 37.125, 41.125, 45.125 GHz in one transient: each tone is recorded for 16 periods, 19 periods (1.1875 ns) after the one before, and the phase is carried over at every step | `bw_ghz` per channel, the first −3 dB crossing interpolated between tones (the top tone, with a note, if none crosses) |
| hd3 | 7.125 GHz | `hd3_dbc` per channel |
| mismatch | 15.125 GHz | `gain_mismatch_db`, `skew_ps`, `offset_spread_mv`, `line_spread_mv` |
| stress | 1 GHz, VCC 2.625 V, three transients: clocks at their mean for 0.1 ns, and clocks frozen from the operating point with I at its positive and Q at its negative peak for 0.1 ns, each then running to 1 ns; clocks running from the start, stopped at 0.5 ns with I and Q at their negative peaks (25 ps blend) and running again at 0.875 ns, to 1.2 ns | `stress_margin_v`, `output_peak_v`, `vbc_forward_v` (over every whole record, no row) |
| restart | the stress bench's frozen start alone, clocks ramped in from 0.1 ns, 1 ns, at fast_cold over 16 mismatch samples | `output_peak_v` (own row restart_peak), with the reset lines' peaks in a note |
| feedthrough | 20 GHz, read at the output pins | `feedthrough_db` |
| core (`signoff/core.toml`) | 1 GHz into the core alone, lines from 50 Ω sources | `core_gain_db` per channel at the hold nodes |
| output_buffer (`signoff/output_buffer.toml`) | a full-scale held step on two 250 fF hold nodes into the follower alone | `k_read`, the smaller share of a rising and a falling step at the sub-ADC capacitor 28 ps after the window centre |
| model | block runs, 7.125 GHz, and 15.125 GHz for mismatch seeds 1 to 4 | `gain_error_db` and `gain_1g_db` per channel and `sndr_db` per seed, all from the model |
| model_blocks | the model bench's block runs alone (`python3 -m disquad.model_bench blocks`) | `gain_1g_db` per channel (own row model_gain_1g) |

The nominal spread between channels in the demux bench (at most 0.008 dB and 0.03 ps at every corner in the final run) shows that the coupling capacitors and the self-heating have settled before the record starts and that the drawn channels are alike.

## Model

`disquad/model.py` is the model of errors and noise, written after equations (4) to (12) of the current-mode sampler paper (A 200–256-GS/s Current-Mode 4-Way Interleaved Sampling Front-End With Over 67-GHz Bandwidth Using a Slew-Rate Insensitive Clocking Scheme, Section III). Channel m holds Gm times the integral of the input weighted by its window w_m(t), its share of the Gm stage's current, plus its offset and a share μ of its previous held value. Its gain at a tone f is

    G_m(f) = k_read · Gm(f) · |W_m(f)| / C_H / |1 − μ exp(−j 2π f T)|

with T = 62.5 ps and W_m(f) the transform of w_m(t). For a rectangular window of width Δt, |W(f)| is Δt · sinc(π f Δt). Clock jitter adds the signal current at each window edge, with Gm(f) at the tone, times t_j over C_H, with t_j = 100 fs rms at each edge assumed because no jitter is simulated. kT/C on both hold nodes and the Gm stage's current noise from `.noise`, weighted by |W(f)|², are added as an estimate. After a least-squares gain and skew calibration, which moves each channel to its nominal instant by a Taylor step and leaves offsets alone, the four streams are recombined and their SNDR is fitted.

The model bench (`python3 -m disquad.model_bench`, a command bench in `signoff/disquad.toml`) takes every parameter from block runs that it makes itself at the corner that signoff gives it, through the run's own header and netlists, so the core and the output followers are the extracted ones. None of them is the whole circuit with a signal that the model is compared with:

| Parameter | Block run (deck) | How |
|---|---|---|
| Gm(f), its noise, the compression of a full-scale sine | `gm_stage` with the bias mirror (`benches/model/gm.sp`) | AC sweep from 0.1 to 100 GHz with the collectors held 0.85 V under VS, `.noise` of the differential collector current with noiseless source resistors, DC sweep for the compression; the same AC sweep gives the input return loss |
| w_m(t) and Δt | the core on the clock buffer's lines with the output followers as its load and ±20 mV DC at the pins (`benches/model/lines.sp`) | each channel's differential quad collector current over one period at +20 mV less that at −20 mV, over the period mean of the four, so the four shares add up to one; Δt is its integral |
| C_H, μ | the same run | ±12.5 fC into h0p and h0n after channel 0's window: the jump at the hold node gives C_H and the next period's residue gives μ |
| k_read | the output followers alone into the sub-ADC load (`benches/model/read.sp`) | two hold nodes of C_H driven by channel 0's measured collector currents, the signal share scaled to full scale, read at the benches' read instant |
| transistor gain | whole circuit at 7.125 GHz (`benches/hd3.sp`) | sine fits, as in the other benches; this run is compared, never fitted |
| channel gain, skew, offset | whole circuit at 15.125 GHz with the kit's mismatch sections, seeds 1 to 4 (`benches/mismatch.sp`) | sine fits per channel; these are measurements, not predictions |

The lines run finds the quad's HBTs in the netlist by their nets (a steering line on the base and a hold node on the collector) and saves each one's collector current, because the extracted core renumbers its devices. It prints `gain_error_db`, the model's gain at 7.125 GHz less each channel's transistor gain (magnitude), `gain_1g_db`, the model's own gain at 1 GHz for each channel, and one `sndr_db` per seed. The bench `model_blocks` makes the same block runs alone and prints `gain_1g_db` for the own row model_gain_1g (−6 to 0 dB), so that the degeneration fault, which is judged on that row, does not wait for the whole-circuit runs. Note lines give the parameters, the noise terms with the noise-only SNDR, and the input return loss. It writes the parameters to `parameters.json` in its run folder for the datasheet's curves. Any ngspice error, missing result or non-finite figure makes it exit with status 1.

The model is high against the transistors at every corner, by up to 0.30 dB at slow_hot at 7.125 GHz. The design notes traced the difference, before the clock drivers were clamped, to 2.5 to 3.3 % of the window's charge that the quad delivers but the hold node never shows, most likely absorbed by the reset followers as the window opens.

## Simulation time

The whole sign-off simulates about 250 ns: five corners of demux, hd3, feedthrough, the bandwidth bench's one 11.1 ns transient and the stress bench's three transients (3.2 ns), 16 mismatch samples at tt, the restart deck's 1 ns over 16 samples at fast_cold, the model bench's 9.4 ns at each corner (the 1.41 ns lines run, the short read run of the followers alone, the 1.6 ns tone and four 1.6 ns mismatch seeds, run one after another) with its block runs again in `model_blocks`, and the five planted circuit faults. Of those, the two clock faults rerun the stress bench at every corner, and the degeneration faults rerun demux and `model_blocks` at every corner. The two drawn cells' configurations add their DRC, LVS and extraction, the core bench at three corners and the layout fault, about a minute in all. `make demo` adds one demux run.

The final run, `.ci/run` in a fresh clone with an empty HOME at commit d0d6db7 on this 8-core machine, took 998 s, and its ngspice runs added up to about 98 core-minutes, from each run folder's deck to its log: 22.2 for the bandwidth bench, 18.2 for the model bench and 2.9 for `model_blocks`, 15.3 for the 16 mismatch samples, 3.8 for the restart row's 16 samples, 21.1 for the planted faults, 13.0 for demux, stress, hd3 and feedthrough, 0.5 for the demo and 0.7 for the drawn cells' own benches. A 2-core machine of this speed would need about 55 minutes. The speed per core varies from day to day. At commits a1a27c3 and 597d454 the same run took 2692 and 2522 s (about 276 and 250 core-minutes) for the same figures, and at that speed it is over both the 30-minute and the 180 core-minute budget, and a 2-core machine would need about 130 to 140 minutes.

signoff gives each fault the machine's cores divided by the number of faults, which is one core each with five faults on eight cores. The degeneration fault on the model's row therefore runs `model_blocks` (about 40 s a corner) rather than the whole model bench (about 4.5 minutes a corner), and the faults took 285 s in the final run.

## Layout

The core (`gm_stage`, `steer_quad` and `reset_hold`) is drawn by `layout/core.py` and one output follower by `layout/output_buffer.py`. Each is one KLayout script that places the kit's PCells (npn13G2, nmos, rppd, cmim, ptap1) and wires them with straight strips and vias, using the few drawing primitives in `layout/draw.py`. `make layout` writes `build/layout/core.gds` and `build/layout/output_buffer.gds`, and `make layout-png` redraws `doc/core_layout.png` and `doc/output_buffer_layout.png` from them. The GDS is never committed. `signoff/core.toml` and `signoff/output_buffer.toml` run the kit's DRC deck, LVS, capacitance extraction and one row on each cell alone, and `signoff/disquad.toml` gives both cells their layout key, so every row above simulates the extracted core and the extracted follower at all eight outputs.

The kit's rules M1.e and Mn.e ask for 0.22 µm beside a Metal1 line wider than 0.30 µm and 0.24 µm beside a Metal2 to Metal5 line wider than 0.39 µm, wherever another line runs alongside for more than 1.0 µm. The kit's deck measures that space from the wide lines with shielding, so it reports a narrow line too close to a wide one but passes two wide lines that face each other too close. We measure those spaces without shielding in `disquad/wide_space.py`, with the values that the kit's deck reads from its rule file, and `layout/core.py` spaces the XP and XN bridges and the crossed Gm collector risers from the same values. A unit test in `make test` holds both drawn cells to them (`python3 -m disquad.wide_space build/layout/core.gds core` lists any that fall short).

![Drawn core](doc/core_layout.png)

The core is one column per channel on each side of the Gm stage, in the order 0, 2, Gm, 1, 3, so each channel's neighbour is the channel half a period away. XP and XN are Metal2 buses along the horizontal centre line, through the sixteen quad emitters on each side. The Gm collectors meet on Metal3 bridges under the Gm stage, and Metal5 lines carry them out to the centre of each half's bus, the boundary between its two columns, so both columns are the same distance from the Gm stage. The feed lines run on over the outer column as well, so that both columns see them alike. In each column the P half sits above the axis and the N half is its mirror image below. A half holds the channel's four quad instances on XP (or XN) and two rows of four reset followers with their bases on a shared reset strap. The steering and reset lines run only inside their own column, between vss shields, and leave at the top edge, all eight with the same length and neighbours. The Gm pair is a cross-quad of its four Nx=2 instances, and its twenty sinks form a checkerboard.

The 32 hold capacitors form one common-centroid array over the follower rows, with a ring of dummies in the outer rows, at both ends and beside the Gm stage. Channel m uses the second plate column of its own column and the mirror of it across the Gm stage. Its P and N nodes take two units in each, crossed over the inner and outer rows and the two halves, so every node's four units have their centroid at the array's centre. Each node reaches its units through a TopMetal2 track over each of its two plate columns, with vss shields between the plate columns, and its two tracks meet on a Metal5 join that runs the whole width of the core beyond the vss rail, between Metal5 vss shields (P joins above the core, N joins below). Every node therefore carries the same wiring. The design notes compare the array with the per-node blocks that it replaced.

Every npn13G2 ring is contacted on three sides (quad and reset followers) or four (Gm devices) and tied to the vss shields, and a contacted p+ ring surrounds the Gm island. The kit's no-fill marker covers the whole core on every level. Magic reads that marker as an obstruction that hides the layers under it, so it is drawn in a wrapper cell, `core_nofill`, which places `core` and is the cell that the chip places. signoff extracts `core` itself.

| Net | Extracted wiring (fF) |
|---|---|
| each hold node | 73.3 to 74.5, with 6.2 to its channel's other node |
| XP, XN | 43.2 to 43.3, with 11.1 between them |
| each steering line | 17.0 to 17.1 |
| each reset line | 27.4 |

These are sums over the extracted netlist of the final run, and the four channels agree within 0.3 % on every net. The core measures 165.3 × 80.1 µm (13242 µm², printed by `signoff run signoff/core.toml` as `core.area_um2`). The sizes that may still change are named at the top of `layout/core.py` (R_DEG_LENGTH, MIM_SIDE, FOLLOWERS_PER_NODE, QUAD_INSTANCES) and must equal the values in `spice/gm_stage.sp`, `spice/steer_quad.sp` and `spice/reset_hold.sp`, or LVS fails.

`benches/core.sp` drives the extracted core alone. The bias mirror sets VICM, the sink bias and the lines' rest levels at each corner, the steering and reset lines come from 50 Ω sources with the clock buffer's swings at tt, the input is 400 mVppd at the pins from 50 Ω sources on VICM, and each hold node drives its output follower (`spice/output_buffer.sp`) into the sub-ADC load (`benches/subadc.inc`, shared with the whole-circuit fixture). Every hold node is read 28 ps after its window, ahead of the next reset. The final run gave these gains (limit −6 to 0 dB). They differ from the whole circuit's gain_1g because here the lines come from ideal sources and the read is at the hold nodes.

| Corner | core_gain_db, four channels |
|---|---|
| tt | −2.694 to −2.689 dB |
| slow_cold | −3.877 to −3.872 dB |
| fast_hot | −1.479 to −1.475 dB |

The planted layout fault (`tests/faults/hold_drop_wrong_column.patch`) takes the hold drop's plate column at index 0.5 of its column instead of 1.5, so each drop misses its own node's tracks, and LVS catches it.

### Output follower

![Drawn output follower](doc/output_buffer_layout.png)

One follower cell serves all eight outputs. Its eight followers sit in two rows of four, each row with a contacted p+ ring in the slot at either end, and its two sinks side by side in a third row, mirror images of each other, with their emitter resistors in the end slots. The 1 pF bypass covers the middle of the cell, and its bottom plate carries the collector current down to the rows. Every HBT ring is contacted on all four sides and tied to vss. The cell measures 38.2 × 30.6 µm (1169 µm²). Its own row, `k_read`, is the share of a full-scale held step that the sub-ADC capacitor reaches 28 ps after the window centre, with the follower driven from a 250 fF hold node and loaded by the sub-ADC model (`benches/output_buffer.sp`), at least 0.95. The final run gave 0.981 at tt, 0.968 at slow_cold and 0.990 at fast_hot. The model bench's own run of the followers gives 0.938 at slow_hot, a corner that this row does not run.

### Current density

Each script keeps one table of its cell's DC paths with their average currents at fast_cold, the corner with the most current, and draws every strap width and cut array on those paths from it. `make em` (and a unit test in `make test`) reads each GDS back with the klayout module and holds every strap and cut array against the kit's limits from the SG13G2 Process Specification (section on the maximum current density of metal lines, contacts and vias): Metal1 1 mA/µm, Metal2 to Metal5 2 mA/µm, contact 0.3 mA, Via1 to Via4 0.4 mA per cut, TopVia1 1.4 mA. Paths through the PCells' own contacts are not in the tables. The hold nodes, lines and joins carry no DC current.

| Cell | Path | Net | Current at fast_cold (mA) | Drawn | Margin at fast_cold | Margin at tt |
|---|---|---|---|---|---|---|
| core | vcc rail | vcc | 3.5 per half | Metal5 1.75 µm | 1.00 | 1.25 |
| core | vcc risers at the ends | vcc | 3.5 | Metal3 1.75 µm, 9 cuts each of Via3 and Via4 | 1.00 | 1.25 |
| core | vcc straps to the follower rows | vcc | 0.875 | Metal1 0.88 µm, 4 cuts each of Via1 and Via2 | 1.00 | 1.25 |
| core | Gm collectors to the XP and XN bridges | xp, xn | 1.75 | 5 cuts of Via1 and Via2, Metal2 0.88 µm | 1.00 | 1.25 |
| core | XP and XN bridges and feeds | xp, xn | 1.75 | Metal3 and Metal5 0.88 µm, 6 cuts of Via2 to Via4 | 1.00 | 1.25 |
| core | XP and XN buses | xp, xn | 0.875 | Metal2 1.2 µm | 2.74 | 3.43 |
| core | Gm emitters to the sink lines | ep, en | 1.75 | 6 cuts of Via2, Metal3 0.88 µm | 1.00 | 1.25 |
| core | sink lines | ep, en | 1.05 | Metal2 0.53 µm | 1.00 | 1.25 |
| core | sink source bars | vss | 1.75 | Metal1 1.75 µm | 1.00 | 1.25 |
| core | sink returns to the rail | vss | 1.75 | Metal4 0.88 µm, 6 cuts of Via1 to Via4 | 1.00 | 1.25 |
| core | vss rails and end verticals | vss | 3.5, 1.75 | Metal5 1.75 µm, Metal3 0.88 µm | 1.00 | 1.25 |
| core | quad collectors | h0p … h3n | 0.22 | 1 cut of Via1 and Via2 | 1.82 | 2.29 |
| output follower | vcc feed and collector resistor head | vcc, col | 2.31 | Metal5 1.45 µm, 9 cuts of Via1 to Via4 | 1.00 | 1.13 |
| output follower | collector rows and drops | col | 1.16, 0.58 | Metal2 0.73 µm, 2 cuts of Via2 to Via4 | 1.00 | 1.13 |
| output follower | emitter rows and output bus | out | 1.16, 2.31 | Metal2 0.73 µm, Metal3 1.45 µm | 1.00 | 1.13 |
| output follower | sinks and their emitter resistors | out, es1, es2, vss | 1.16 | Metal1 1.45 µm, 4 cuts of Via1 to Via4, Metal5 0.80 µm | 1.00 | 1.13 |
| output follower | vss rail | vss | 2.31 | Metal5 1.45 µm | 1.00 | 1.13 |

The margins are those that `make em` printed for the final run's layouts (fast_cold), with tt's from the same drawn widths and the currents at tt.
