Design review
=============

The plan was read by reviewers who had no part in it, with only the requirements and the plan in
hand, and each fault below was shown by hand calculation with a failing case. The fixes went into
the plan before design work started. A second reading of the plan later added cases 11 and 12.
Cases 13 to 19 came from simulating the first cut at five corners and in the mismatch samples,
and cases 20 to 24 from a review of the revised plan. Cases 25 to 29 came from a review of the
signed-off design. "Status" says where each case stands and which run shows it. "Extracted run"
is `signoff run signoff/disquad.toml` with the extracted core at commit 9df2851, and "final run"
is the same command in a clean clone at commit 8060761, which added the model bench and gave the
same circuit figures. "Restart run" is `.ci/run` in a clean clone at commit 61a1102, after the
clock input stages were changed for stopped clocks. Cases 30 to 34 and 38 came from a review of
the drawn core, and "layout run" is `.ci/run` in a clean clone at commit 25c12b1, after the core
was redrawn for them and the output follower was drawn. Cases 35 to 37 came from the same
review, on the model, and "integration run" is `.ci/run` in a clean clone at commit
7565f61, after the model took its parameters from block runs. Cases 39, 40, 45, 47 and 49 came
from a review of the clock work and of the revised clock plan, and "stop run" is `.ci/run` in a
clean clone at commit 58bac22, after the clock drivers were clamped for clocks that stop while
they run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 14 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - One clock input pair has 3.7 mV of offset (σ = 10 % of area per npn13G2 instance), which
       moves a window crossing and gives 0.55 to 0.78 dB of worst gain mismatch in 16 samples.
       Separate level-setting resistors on the steering lines differ by 9 mV.
     - serious
     - 16 separate instances per side in every clock pair, four per quad device, multi-unit
       loads, one shared common-mode resistor for the four steering lines, 600 mVppd clocks.
     - gain_mismatch and skew rows, 16 samples
     - built; the first cut still gave 0.94 dB, which case 13 closes
   * - 2
     - The sub-ADC capacitor had not settled at a mid-hold read, costing 0.4 dB at tt and 0.8 dB
       at slow_cold, and a Gm·Δt/C model without the read-out loss fails model_gain.
     - serious
     - Read late in the hold (about +160°) at one fixed delay from the clock pins, at least 5 ps
       before the next reset. The model takes k_read from a block simulation.
     - gain_1g at every corner, model_gain
     - read at 48 ps from the clock pins in every bench; the model takes k_read from the settled
       levels of its DC step run, and model_gain is met at every corner (final run)
   * - 3
     - The output follower's Vce is two VBE less the reset lift whatever VCC is, 1.75 to 1.88 V
       with the clocks stopped, over 1.6 V.
     - serious
     - About 150 Ω of rppd in each output follower's collector. The stress bench starts with the
       clocks stopped.
     - stress row
     - built; now 350 Ω at 2 mA with a 1 pF bypass (cases 22 and 39)
   * - 4
     - Quadrature sine sources cannot both start at their mean, so the reset coupling capacitors
       start 0.4 V off and recover over about 1.2 ns, while records started at 0.3 ns.
     - serious
     - Every source sits at its mean for the operating point and ramps in over 0.25 ns. The demux
       bench prints the nominal spread between channels (under 0.05 dB and 0.1 ps).
     - demux bench spread figures, every corner
     - built; under 0.005 dB and 0.008 ps at every corner with the extracted core (extracted run)
   * - 5
     - A reset follower that does not finish recharging leaves about 4 % of the last sample,
       which ripples the gain by ±0.36 dB and costs 0.45 dB at 20 GHz.
     - serious
     - Followers for 5 mA peaks (four Nx=1 instances per node), a memory term in the model.
     - bandwidth row, the model's block run
     - built with eight followers per node; the model takes the memory from a differential charge
       near full scale, 5.1 % at slow_hot (final run)
   * - 6
     - With the HBT's own emitter resistance, the bias following rppd and the read-out loss, the
       first sizing gave −5.5 to −6.0 dB at slow_cold.
     - serious
     - R_deg of about 140 Ω and a hold node near 260 fF.
     - gain_1g at every corner
     - built
   * - 7
     - NMOS sinks under the VICM and VCKCM followers and in the CML tails see up to 2.03 V.
     - serious
     - sg13_lv MOS only where every terminal stays under 1.32 V. HBT or resistor sinks elsewhere.
     - stress row
     - built
   * - 8
     - The simulation budget counted only the longest path. One extracted bandwidth run came to
       28 minutes against the 30-minute run limit.
     - serious
     - 1.6 ns records, five tones, 40 minutes for the bandwidth bench, and the rate measured on
       the first circuit.
     - CI time in the README
     - 0.22 minutes per simulated ns on the schematic and 0.33 extracted, recorded in the README
       with CI's time
   * - 9
     - With Q leading instead of lagging, every channel resets inside its own window.
     - minor
     - The port table states that Q lags I.
     - planted fault with Q swapped, caught by demux_tt
     - built
   * - 10
     - At slow_cold the Gm sinks had only 0.25 V at the trough of the input.
     - minor
     - VICM at VCC − VBE − 0.1 V.
     - demux and gain_1g at slow_cold
     - built
   * - 11
     - One reset follower and one output follower per hold node, each a single instance, give
       about 4.3 mV of channel offset spread, which puts recombined SNDR at 15.125 GHz near
       24 to 26 dB. Calibration of gain and skew does not remove it, and no row saw it.
     - serious
     - Four separate instances in every reset and output follower. The mismatch bench prints the
       channel offset spread, which the model's SNDR must take.
     - mismatch bench (offset_spread_mv), model_sndr
     - eight instances in every reset and output follower; the spread is 14.0 mV worst of 16 (extracted run),
       open as case 15; the model takes each seed's measured offsets, and its SNDR is 26.2 to
       32.6 dB (final run)
   * - 12
     - The output pins follow VCC − 2 VBE plus the reset lift. At fast_hot with VCC at 2.625 V the
       pin peaks near 1.5 V, over the 1.32 V a 1.2 V CMOS sampling switch can take, and its held
       common mode moves by about 0.5 V over the corners.
     - serious
     - A fixed level shift was tried and failed (see the design notes). The levels are now stacked
       from ground (case 14), and the demux bench prints the held common mode (output_cm_v).
     - stress bench (output_peak_v), own row output_peak
     - closed by case 14
   * - 13
     - Mismatch sample 10 at tt: the four DC-coupled steering lines sat 1.824 to 1.886 V, so the
       windows differ in width and the worst gain mismatch of 16 samples is 0.94 dB.
     - serious
     - Steering lines AC-coupled onto one shared VS through equal rppd, tails and loads of
       separate units.
     - gain_mismatch and skew rows, 16 samples; ``line_spread_mv`` in the mismatch bench
     - built; 0.24 dB, 0.09 ps and 1.0 mV of line spread worst of 16 (extracted run)
   * - 14
     - The output pins follow VCC and peak at 1.49 V at fast_hot with VCC at 2.625 V.
     - serious
     - VICM, VS and VRB stacked from ground in VBE steps, output follower collector rppd sized
       for the clocks-stopped case.
     - own row output_peak at five corners at 2.625 V, clocks stopped then running
     - met; 1.21 V worst at fast_cold (extracted run)
   * - 15
     - With no input, mismatch sample 7 held up to 13.2 mV at the pins, and the worst spread of
       16 samples was 18.9 mV against 5 mV.
     - serious
     - Each group's share found with ``mm_ok=0`` (``make offsets``), the largest reduced, the
       spread given to the model.
     - own row offset_spread, 16 samples; model_sndr
     - open after three recorded attempts (design notes); 13.98 mV worst of 16 (extracted run); with
       the offsets of its seeds left in, the model's SNDR misses 28 dB at slow_hot (26.2 dB, final
       run)
   * - 16
     - At ss, 2.375 V and 85 °C the schematic gave 23.8 GHz, with a gain dip near 24 GHz from a
       one-sample memory of a few percent.
     - serious
     - slow_hot added to the corners; the memory lowered and carried by the model.
     - every row at five corners
     - built; the memory measured 12 % and then 7 % at slow_hot (design notes); the bandwidth row
       is met at 34.9 GHz there (extracted run); the model carries 5.1 % for a full-scale sine and
       meets model_gain there (final run)
   * - 17
     - At ff, 2.625 V and −20 °C the Q reset driver pair had 0.014 V of stress margin.
     - serious
     - fast_cold added to the corners.
     - stress row at five corners
     - met; 0.064 V at fast_cold, now on the Q steering driver (extracted run)
   * - 18
     - The top bandwidth tone was still above −3 dB at three corners.
     - minor
     - Tones up to about 37 GHz so that the −3 dB point is bracketed.
     - bandwidth row
     - built; the extracted core passes 37 GHz at four corners, so the bench runs nine tones to
       45.125 GHz and brackets every corner (extracted run)
   * - 19
     - Supply power was 237.2 mW at tt against 240 mW.
     - minor
     - Clock drivers' currents follow the swing alone once the lines are AC-coupled.
     - power row at tt
     - met; 206.8 mW at tt (extracted run)
   * - 20
     - Linear drivers for AC-coupled lines would cost about 10 mA more per side, taking tt power
       to about 275 mW.
     - serious
     - Drivers may limit at the first cut's current, with a limiter's offset carried in the budget.
     - power row; gain_mismatch, 16 samples
     - built; the drivers limit, and their emitters are joined by a capacitor only so that the line
       means do not step at start-up (design notes)
   * - 21
     - At fast_cold the window falls 0.30 V and the quad's base ends 0.44 V above its collector.
     - serious
     - VRB near 2.45 V at −20 °C, meeting VCC at slow_cold.
     - demux, hd3 and stress rows at fast_cold
     - built; VRB is 2.49 V at fast_cold and 2.32 V at slow_cold; the quad's largest forward Vbc is
       0.43 V at fast_cold and 0.41 V at slow_cold (inner-net probe, design notes), and those rows
       are met (extracted run)
   * - 22
     - With the clocks stopped at fast_hot and 2.625 V, the output follower's Vce reaches 1.68 V.
     - serious
     - Collector rppd sized at fast_hot and bypassed by a cap_cmim.
     - stress row at five corners, clocks stopped first
     - met; 0.249 V of margin at fast_hot (extracted run)
   * - 23
     - A VBE multiplier fed through rppd is starved at slow_cold, and one multiplier from VRB to
       ground sees 2.0 to 2.45 V of Vce.
     - serious
     - Multipliers stacked on the level below, the top fed through about 350 Ω.
     - stress row; demux and gain_1g at slow_cold
     - built with a 200 Ω feed, so VRB sits 51 mV under VCC at slow_cold; the lower multiplier's
       Vce is VICM, at most 1.37 V (fast_cold), and the rows are met (extracted run)
   * - 24
     - Benches share no results, so the model cannot take gain, offset and skew from the mismatch
       bench.
     - serious
     - The model bench runs four fixed seeds of its own.
     - model_sndr; CI time in the README
     - built; seeds 1 to 4 of the whole circuit at 15.125 GHz at each corner, the same draws as
       mismatch samples 1 to 4 at tt; model_sndr is printed at every corner (final run)
   * - 25
     - A clock source that stops rests at a peak. With both clocks held at +0.3 V for 0.4 ns and
       then running at fast_cold and 2.625 V, the reset coupling capacitors store about 1.38 V,
       a reset line peaks at 3.47 V, two pins reach 1.77 V and an output follower sees 1.71 V of
       Vce. The stress bench stopped the clocks only at their mean.
     - serious
     - Every clock pair comes back balanced with a static input, and the stress bench holds the
       clocks frozen in one state as well as at their mean before running them.
     - stress and output_peak rows at five corners, frozen start; the restart fault
     - met; the input stages' emitters are joined by 0.28 pF and no resistor, and the stress bench
       runs a second transient with I at its positive and Q at its negative peak, the worst of
       the four stopped states (design notes). Worst margin 0.063 V and pin peak 1.287 V, both at
       fast_cold (restart run). The planted fault puts the 30 Ω back and misses stress there
   * - 26
     - The offset spread is a design-level miss. The quad's VBE spread against the crossing slope
       gives 2.1 mV σ per channel and a worst of 16 near 11 to 14 mV, and the three recorded
       attempts changed only the followers.
     - serious (own row)
     - Three attempts on the quad: more instances at lower current, a smaller or a clamped
       steering swing.
     - offset_spread, 16 samples; model_sndr
     - missed; the best attempt gave 7.48 mV, but none was kept, because the first two left 0.21 dB
       or less of gain margin at slow_hot and the third came within 0.005 dB of the gain mismatch
       limit. The quad's junction
       capacitance draws couple the neighbours' line swings into XP and do not average down with
       more instances (design notes). 11.8 mV worst of 16 as built (restart run), in the pending
       list
   * - 27
     - Forward base-collector bias is never judged; the quad reaches 0.41 to 0.43 V at the cold
       corners.
     - minor
     - The demux bench prints the largest forward Vbc of the signal-path HBTs and its group, held
       at 0.5 V at every corner; the stress bench prints it over its whole record.
     - own row vbc_forward at five corners
     - met; 0.467 V in the quad at fast_cold and 0.333 to 0.423 V elsewhere (restart run). The
       steering drivers' 0.48 V came from a testbench that read their collectors behind the
       coupling capacitors; at the collectors it is 0.295 V at tt
   * - 28
     - The reset memory μ is 5.05 % at slow_hot against the 1 % that case 5 set, and the table
       did not say so.
     - minor
     - The table states the measured memory per corner.
     - model bench parameters, every corner
     - stated; μ is 0.47 % at tt, 1.12 % at slow_cold, 0.32 % at fast_hot, 5.04 % at slow_hot and
       −0.16 % at fast_cold for a full-scale sine (model bench, restart run). The bandwidth row is
       still met at slow_hot (34.6 GHz), where the gain ripples with a 16 GHz period
   * - 29
     - The read-to-reset margin is documented only at tt. At fast_cold the side that drooped most
       starts resetting about 5 ps after the read.
     - serious
     - The demux bench prints the valid hold window after the read at the sub-ADC capacitors, at
       least 5 ps at every corner (own row).
     - own row hold_window at five corners
     - missed; 1.92 ps at fast_cold, 2.63 ps at fast_hot, 4.62 ps at tt, 7.97 ps at slow_cold and
       11.86 ps at slow_hot (restart run). Each corner holds its capacitors within 4 mV for 9.2 to
       11.9 ps after its own best read, but those reads lie 9 ps apart, because the clock
       buffer's delay and the sub-ADC's settling move with the corner. Three attempts are in the
       design notes, and the row is in the pending list
   * - 30
     - DC paths in the drawn core run at 3.5 to 7 times the kit's current-density limits: the vcc
       feed through single via3 and via4 cuts, the sink source bars on 0.25 µm Metal1, the Gm
       collectors and emitters and the XP bridge ends through single cuts.
     - serious
     - Each drawn cell keeps a table of its DC paths with their currents at fast_cold, the corner
       with the most current, and draws its straps and cut arrays from it. A test reads every path
       back from the GDS.
     - `make em` and the unit tests, on the core and the output follower
     - met at fast_cold's currents in both drawn cells, with a margin of 1.25 or more at tt's
       (layout run)
   * - 31
     - Each half's XP and XN bus is fed at its inner end, so the outer column's quads sit about
       2 Ω further from the Gm stage than the inner column's.
     - medium
     - Each half's bus is fed at the boundary between its two columns through a Metal5 line that
       runs on over the outer column, so both columns see it alike.
     - demux nominal spread, every corner
     - built; the capacitance-only extraction shows no change (0.0074 against 0.0068 dB at tt,
       0.0077 against 0.0080 dB at slow_hot, inner-end and centre feed on one commit, design
       notes). Magic's resistance extraction leaves parts of vss unconnected in these cells, so the
       resistance itself is not simulated
   * - 32
     - No HBT in the core has a substrate contact; the nearest tap is about 10 µm away.
     - medium
     - Contacts and Metal1 on the rings, tied to the vss shields, and a contacted p+ ring round
       the Gm island.
     - DRC and LVS of the core
     - built; every ring contacted on three sides (quad, followers) or four (Gm devices), DRC and
       LVS clean (layout run)
   * - 33
     - Metal densities are far below the kit's minimum and nothing keeps chip fill out of the
       core, so fill would land beside the hold nodes, XP and the lines unextracted.
     - medium
     - The kit's no-fill marker over the whole core. Magic reads the marker as an obstruction
       that hides the drawn layers, so it sits in a wrapper cell `core_nofill` that the chip
       places and the extraction never reads.
     - the core's extraction
     - built; the marker on the core inside the signed-off cell dropped each hold node from 74 fF
       to 3.6 fF of extracted capacitance (design notes)
   * - 34
     - The planted layout fault is a branch added for one channel, not a slip.
     - minor
     - The fault takes the hold drop's plate column at index 0.5 instead of 1.5.
     - the fault entry of `signoff/core.toml`
     - caught by LVS (layout run)
   * - 35
     - The model's window width is fitted on the circuit that it is compared with, so Gm and C_H
       cancel in its gain and the agreement tests the sinc term alone.
     - serious
     - Every parameter from a block run at the bench's corner: Gm(f) and its noise from the Gm
       stage alone, each channel's window share from the quad's collector currents in the core
       on the clock buffer's lines with a DC input, C_H and μ from a charge on a hold node in the
       same run, k_read from the output followers alone driven by the measured window current.
     - model_gain at every corner; a unit test on one corner's block figures
     - built; model_gain 0.02 to 0.49 dB over the corners (integration run); a doubled Gm or a
       halved C_H misses by about 6 dB in the unit test
   * - 36
     - The jitter term scales the edge current with the low-frequency Gm, and no bench prints
       the noise-only SNDR.
     - medium
     - The edge current takes Gm(f) at the tone, and the window's transform replaces the sinc
       in the jitter and noise terms. The model bench prints the noise-only SNDR.
     - the model bench's note lines
     - built; noise-only SNDR printed at every corner (integration run)
   * - 37
     - No planted fault moves a figure of the model.
     - medium
     - The model prints its own gain at 1 GHz (own row, −6 to 0 dB at every corner), and the
       degeneration fault has a second entry on that row.
     - the fault entry half_degeneration_model
     - built; caught (integration run)
   * - 38
     - The common-centroid hold-capacitor array that the specification names is not built.
     - medium
     - Every node's four units have the array's centroid, each channel's P and N nodes share it,
       with a ring of dummies. Tracks on TopMetal2 between vss shields and full-width Metal5 joins
       give every node the same wiring. MIM units 4.5 µm.
     - DRC, LVS and every row on the extracted core; gain_mismatch, 16 samples
     - built; about 55 fF more wiring per node and 6.2 fF between P and N, channels within
       0.23 fF; the comparison with the per-node blocks is in the design notes
   * - 39
     - A clock that stops while it runs leaves every driver switched until its input stage
       rebalances, and each driver's static swing is larger than the swing that its load passes
       at 16 GHz. At fast_cold the reset lines passed their running peak by 0.16 V, the pins
       reached 1.418 V and a steering driver 1.661 V of Vce. The stress bench never saw it.
     - serious
     - Two diode-connected HBTs each way between every driver's collectors hold the swing near
       its running peak. The stress bench runs the clocks, stops them and runs them again. With
       I and Q stopped at their negative peaks one channel holds its window for about 40 ps with
       its reset line low, so the output follower's collector resistor went from 300 to 350 Ω.
     - stress and output_peak at five corners with three starts; the fault unclamped_drivers
     - built; 0.062 V and 1.264 V at worst (stop run); the four stopped states at both fast
       corners, 16 samples and both clock amplitude ends at fast_cold by `make stop-states`
       (design notes); the fault takes the pins to 1.36 V
   * - 40
     - The reset pairs have a common tail and no degeneration, so a mismatch draw switches them
       when the clocks are frozen. Over 16 samples at fast_cold the frozen start took the pins to
       1.255 to 1.321 V.
     - serious
     - About 10 Ω in each emitter leg above the common tail, a 1 ns deck of the frozen start
       alone, and an own row on its pin peak over 16 samples at fast_cold.
     - restart_peak, 16 samples at fast_cold
     - built; 1.200 to 1.223 V (stop run), against 1.247 to 1.312 V from the same deck on the
       circuit before the change
   * - 45
     - A supply that ramps from 0 to 2.625 V in 10 ns at fast_cold overstresses an output
       follower, and no figure says how slow a ramp is safe.
     - minor
     - The datasheet states the supply ramp condition from a run at each ramp.
     - `make supply-ramp`, recorded in the datasheet
     - built; at fast_hot ramps of 10 ns and slower stay within every rating; at fast_cold none
       does, because the output followers sit cut off with 1.602 V of Vce while VCC passes
       about 1.65 V, 2 mV over the limit even in the operating points and 1.631 V at a 60 ns ramp
       (`make supply-ramp` on 508758f and 58bac22); the datasheet states both
   * - 47
     - 10 Ω per reset-pair leg alone cuts the share of time that the pair is fully switched, the
       reset swing and the hold nodes' start, and takes the quad's forward Vbc to 0.50 to 0.52 V
       at fast_cold.
     - serious
     - 2 pF between the two leg emitters bypasses the legs at 16 GHz (5 Ω), as on the steering
       drivers.
     - vbc_forward, gain_1g and demux at the cold corners; restart_peak
     - built; vbc_forward 0.442 V at fast_cold and 0.429 V at slow_cold, gain_1g −4.67 dB at
       slow_cold (stop run); the reset line's amplitude at tt fell from 0.315 to 0.289 V, 3 % from
       the legs and 6 % from the clamps (clock buffer testbench)
   * - 49
     - The stop, the restart row and the read clock would take the sign-off from 162 to 195 to
       250 core-minutes.
     - serious
     - A 1 ns frozen-only deck for the restart row, a stop of 0.375 ns, the bandwidth tones in one
       stepped transient, and the model's block runs as their own bench for the degeneration
       fault, which signoff runs on one core once there are five faults.
     - the core-minutes and wall time in the README
     - built; 109 core-minutes and 1111 s on 8 cores (stop run)
   * - 50
     - A 10 ns supply ramp takes the output followers over 1.6 V at tt, slow_cold and
       slow_hot, which the ramp table left out.
     - minor
     - The datasheet states each corner's result.
     - datasheet, Supply
     - stated, not fixed (runs at 9e61323)
