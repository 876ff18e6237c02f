# Disquad

Disquad is a 1-to-4 current-mode analog demultiplexer macro on IHP SG13G2 for an optical-link receiver. It takes a 64 GS/s differential input and hands four held 16 GS/s streams to the receiver's CMOS sub-ADCs, from one 2.5 V supply. A degenerated HBT pair turns the input into a current, and a four-way HBT quad steers that current into one channel's hold capacitors at a time. Each channel integrates for one 15.625 ps window, holds for its sub-ADC and is then recharged by emitter followers. The steering and reset lines come from two sinusoidal 16 GHz clocks in quadrature, so no 25 % duty-cycle clocks are needed.

```
 INP,INN --50R to VICM--> gm_stage --XP,XN--> steer_quad --H0P..H3N--> output_buffer x8 --> OUT0P..OUT3N --> sub-ADC
                                                 ^ S0..S3              ^ reset_hold (followers, hold capacitors)
 CKIP,CKIN,CKQP,CKQN --50R to VCKCM--> clock_buffer --S0..S3 (DC)        ^ R0..R3 (AC-coupled, DC at VCC)
                                                 `--R0..R3 --------------'
 bias_mirror --> VBN, VBT, VICM, VCKCM             core = gm_stage + steer_quad + reset_hold
```

Channel m takes the current while its steering line S_m is the highest of the four (S0 = I+, S1 = Q+, S2 = I−, S3 = Q−, and Q lags I by 90°). Its reset line R_m has the phase of S_(m−1), so the hold node is recharged a quarter period before its window opens and stays untouched through the hold. The design is described in `doc/`: the review of the plan is in `doc/design_review.rst` and the failures met on the way are in `doc/notes.md`.

## Results

Every figure below is from `signoff run signoff/disquad.toml` on the schematic with the estimated wire loads that `spice/core.sp` held before the core was drawn, at the corners tt (2.5 V, 27 °C), slow_cold (ss, 2.375 V, −20 °C, wcs passives and HBTs) and fast_hot (ff, 2.625 V, 85 °C, bcs). Mismatch rows are 16 fixed-seed samples at tt. The specification's binding rows must also hold extracted. So far only the core alone has been simulated extracted (see Layout).

| Row | Limit | Worst (corner) | Status |
|---|---|---|---|
| Recombined SNDR at 1 GHz, tt | ≥ 30 dB | 50.6 dB | met, schematic |
| Recombined SNDR at 1 GHz | ≥ 30 dB | 47.4 dB (slow_cold) | met, schematic |
| Gain at 1 GHz, each channel | −6 to 0 dB | −4.92 dB (slow_cold), −2.18 dB (fast_hot) | met, schematic |
| 3-dB bandwidth, each channel | ≥ 20 GHz | above 29.1 GHz at every corner (top tone) | met, schematic |
| HD3 at 7.125 GHz | ≤ −30 dBc | −40.7 dBc (slow_cold) | met, schematic |
| Channel gain mismatch at 15.125 GHz | ≤ 0.3 dB | 0.94 dB | missed, schematic |
| Sampling-instant error at 15.125 GHz | ≤ 1.5 ps | 0.45 ps | met, schematic |
| Supply power, tt | ≤ 240 mW | 237.2 mW | met, schematic |
| Rated-voltage margin at VCC = 2.625 V | ≥ 0 V | 0.131 V (slow_cold) | met, schematic |
| Hold-phase feedthrough at 20 GHz (stretch) | ≤ −30 dB | −38.5 dB (slow_cold) | met, schematic |
| Model against transistors at 7.125 GHz | ≤ 0.5 dB | | model not built |
| Model SNDR after calibration (stretch) | ≥ 28 dB | | model not built |
| Output pin peak at 2.625 V (own row) | ≤ 1.32 V | 1.50 V (fast_hot) | missed, schematic |
| Channel offset spread (own row) | ≤ 5 mV | 18.9 mV | missed, schematic |

Every row still missed, and every part not yet built, is listed with its reason in `signoff/pending`, which `make test` prints.

## Getting started

Two commands set everything up on a fresh machine and run it:

| Command | What it does |
|---|---|
| `make demo` | installs the Python packages, simulates the 1 GHz case at tt and writes `build/demo/demux_tt.png` (the four held outputs with the input) |
| `make test` | installs the Python packages, runs the unit tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make offsets` finds how much of the channel offsets each device group makes. It runs the 16 mismatch samples at tt, then `python3 -m disquad.offsets` repeats the worst sample and sample 3 with no input, ten times each: all groups' mismatch on, one group on at a time, and none. The table goes to `build/offsets/table.txt`, and `doc/notes.md` explains it.

`make blocks` runs the block testbenches in `benches/blocks/` at typical with plain ngspice: the Gm stage with the bias mirror, the core with ideal quadrature drives, the clock buffer loaded by the core, the output buffer with the sub-ADC load, and the bias mirror with its unit loads. Each block worked there before the whole circuit was joined. `doc/demux_tt.png` is a copy of the demo plot, made by `make demo` and `python3 -m disquad.plots`.

The project needs ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and the `signoff` command. `signoff` is the project's sign-off: it runs the benches at every corner and mismatch sample and holds each figure to the specification's limits in `signoff/disquad.limits.toml`, a locked copy that is never edited here. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Testbenches

The benches in `benches/` are plain ngspice decks that include `benches/fixture.inc`. It drives every input and clock pin from a 50 Ω source referenced to VICM or VCKCM, with the sources at their mean for the operating point and ramped in over 0.25 ns, and loads every output with the sub-ADC model (30 fF of pin wiring, then 100 Ω of rppd into a 50 fF cap_cmim). Records start at 0.5625 ns and hold 16 samples per channel. Every channel is read at the sub-ADC capacitor 48 ps after its window centre as seen at the clock pins, which is about +180° after the real window because the clock buffer delays it by 16 to 18 ps. The post scripts in `disquad/post.py` fit sines at the known tone to those samples.

| Bench | Input | Figures |
|---|---|---|
| demux | 1 GHz | `sndr_db`, `gain_db` per channel, `power_mw`, `spread_gain_db`, `spread_instant_ps` |
| bandwidth | 1, 13.125, 21.125, 25.125, 29.125 GHz | `bw_ghz` per channel (the top tone when it is still above −3 dB) |
| hd3 | 7.125 GHz | `hd3_dbc` per channel |
| mismatch | 15.125 GHz | `gain_mismatch_db`, `skew_ps`, `offset_spread_mv` |
| stress | 1 GHz, clocks stopped for 0.4 ns, VCC 2.625 V | `stress_margin_v`, `output_peak_v` |
| feedthrough | 20 GHz, read at the output pins | `feedthrough_db` |

The nominal spread between channels in the demux bench (below 0.001 dB and 0.001 ps at every corner) shows that the reset coupling capacitors and the self-heating have settled before the record starts.

## Simulation time

On the schematic, ngspice on one thread takes about 0.22 minutes per simulated nanosecond for the whole circuit (demux, 1.6 ns in 21 s, and bandwidth, 8 ns in 107 s, both at slow_cold). The plan assumed 1 minute per nanosecond. The whole sign-off simulates about 70 ns per netlist view (three corners of demux, bandwidth, hd3, stress and feedthrough, and 16 mismatch samples), which is about 16 core-minutes. On this 8-core machine, in a fresh clone with an empty HOME, `.ci/run` took 183 s in all (the spec check 152 s and the planted fault 24 s). With an extracted core at twice the cost, the budget comes to about 35 core-minutes, so a 2-core machine would need about 20 minutes. The longest single run is one bandwidth corner, about 2 minutes on the schematic, against the bench's 40-minute limit.

## Layout

The core (`gm_stage`, `steer_quad` and `reset_hold`) is drawn by `layout/core.py`, one KLayout script that places the kit's PCells (npn13G2, nmos, rppd, cmim, ptap1) and wires them with straight strips and vias of its own. `make layout` writes `build/layout/core.gds`, and `make layout-png` redraws `doc/core_layout.png` from it. The GDS is never committed. `signoff/core.toml` runs the kit's DRC deck, LVS, capacitance extraction and one row on the extracted core alone.

![Drawn core](doc/core_layout.png)

Each quad and reset follower instance sits in a slot column, with the P half of the core above the XP/XN axis and the N half its mirror image below. The four steering tracks run over the axis. Reading outwards, each half then has a quad row with XP (or XN) running through its emitters, the hold tracks, a follower row and the four reset tracks. The Gm pair sits in the centre column between two sets of eight slots, with its collectors bridged onto XP and XN and its twenty sinks in a checkerboard above and below, which puts both sinks' centroids on the same point. The schematic draws each Gm device as one Nx=4 instance, so the pair itself is mirrored about the axis rather than common-centroid. Every channel has two slots on each side of the Gm pair, placed in mirror image about the core's centre line, so each quad device and each follower group has its centroid on that line. Each channel's hold capacitors lie over its own slots, one column of two units per half and side, and a ring of dummies surrounds each half of the array. A hold node is then one Metal4 track with short drops to its collectors, emitters and top plates.

| Lines | Drawn as | Neighbours |
|---|---|---|
| s0 to s3 | Metal4 tracks over the axis, their order reversed once at the centre, 138 to 141 µm | vss on both sides |
| r0 to r3 | Metal4 tracks along both halves, joined at the left end with nested returns so that all four are 311 µm long | vss on both sides |
| h0p to h3n | Metal4 tracks, 131 µm each | vss on both sides, Metal5 above |
| XP, XN | Metal2 and Metal3 strips, 1.2 µm wide and 128 µm long, through the quad emitters | quad bases and collectors |

The ports are labelled on metal in the top cell, not on the cell's edge.

| Ports | Label layer | Where |
|---|---|---|
| inp, inn | Metal3 | straps from the Gm bases to the terminations, centre column |
| vicm | Metal5 | strap joining the two terminations across the axis |
| vbn | Metal1 | gate straps of the sink rows |
| s0 to s3, r0 to r3, h0p to h3n | Metal4 | their tracks, at the left end |
| vcc | Metal1 | follower collector strips |
| vss | Metal5 | rails along both long edges |

Extraction gives these wiring capacitances. The four hold nodes agree within 2.5 %, P and N sides exactly, and the largest coupling between two hold nodes is 1.8 fF. XP and XN couple to each steering line alike within 0.11 fF.

| Net | Wiring (fF) |
|---|---|
| each hold node | 47 to 49 |
| XP, XN | 45 |
| each steering line | 51 to 54 |
| each reset line | 99 to 102 |

The core measures 160.7 × 58.2 µm (9350 µm²). `benches/core.sp` drives the extracted core alone. The steering and reset lines come from 50 Ω sources at their clock-buffer levels, the input is 400 mVppd at the pins from 50 Ω sources on VICM, and each hold node drives a four-instance output follower with the sub-ADC load. Every hold node is read 28 ps after its window, ahead of the next reset.

| Corner | core_gain_db (4 channels) | Schematic, for comparison |
|---|---|---|
| tt | −4.40 to −4.46 dB | −3.17 dB |
| slow_cold | −5.43 to −5.50 dB | −4.35 dB |
| fast_hot | −3.25 to −3.31 dB | −1.83 dB |

The wiring costs 1.1 to 1.5 dB of gain, and the whole circuit still simulates the core's schematic. A trial of the whole circuit with the extracted core is in `doc/notes.md`. The sizes that may still change are named at the top of `layout/core.py` (R_DEG_LENGTH, MIM_SIDE, FOLLOWERS_PER_NODE, QUAD_INSTANCES). They must equal the values in `spice/gm_stage.sp`, `spice/steer_quad.sp` and `spice/reset_hold.sp`, or LVS fails. The instance counts must be even, since each half of the core takes half of them.
