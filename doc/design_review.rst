Design review
=============

The plan was read by reviewers who had no part in it, with only the requirements and the plan in
hand, and each fault below was shown by hand calculation with a failing case. The fixes went into
the plan before design work started. A second reading of the plan later added cases 11 and 12.
"Status" says where each case stands in the first-cut circuit and which run shows it.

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
     - built; the worst gain mismatch is still 0.94 dB, from the clock drivers' tails (open, see the design notes)
   * - 2
     - The sub-ADC capacitor had not settled at a mid-hold read, costing 0.4 dB at tt and 0.8 dB
       at slow_cold, and a Gm·Δt/C model without the read-out loss fails model_gain.
     - serious
     - Read late in the hold (about +160°) at one fixed delay from the clock pins, at least 5 ps
       before the next reset. The model takes k_read from a block simulation.
     - gain_1g at every corner, model_gain
     - read at 48 ps from the clock pins in every bench; the model is not built yet
   * - 3
     - The output follower's Vce is two VBE less the reset lift whatever VCC is, 1.75 to 1.88 V
       with the clocks stopped, over 1.6 V.
     - serious
     - About 150 Ω of rppd in each output follower's collector. The stress bench starts with the
       clocks stopped.
     - stress row
     - built
   * - 4
     - Quadrature sine sources cannot both start at their mean, so the reset coupling capacitors
       start 0.4 V off and recover over about 1.2 ns, while records started at 0.3 ns.
     - serious
     - Every source sits at its mean for the operating point and ramps in over 0.25 ns. The demux
       bench prints the nominal spread between channels (under 0.05 dB and 0.1 ps).
     - demux bench spread figures, every corner
     - built; under 0.001 dB and 0.001 ps at every corner
   * - 5
     - A reset follower that does not finish recharging leaves about 4 % of the last sample,
       which ripples the gain by ±0.36 dB and costs 0.45 dB at 20 GHz.
     - serious
     - Followers for 5 mA peaks (four Nx=1 instances per node), a memory term in the model.
     - bandwidth row, the model's block run
     - followers built, bandwidth above 29 GHz at every corner; the model is not built yet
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
     - 0.22 minutes per simulated ns on the schematic, recorded in the README with CI's time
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
     - followers built; the spread is still up to 18.9 mV, mostly from the core and clock path (open, own row offset_spread); the model is not built yet
   * - 12
     - The output pins follow VCC − 2 VBE plus the reset lift. At fast_hot with VCC at 2.625 V the
       pin peaks near 1.5 V, over the 1.32 V a 1.2 V CMOS sampling switch can take, and its held
       common mode moves by about 0.5 V over the corners.
     - serious
     - None yet. A fixed level shift was tried and failed (see the design notes). The stress bench
       prints the pin peak (output_peak_v), and the datasheet must state the held common mode.
     - stress bench (output_peak_v), own row output_peak
     - open, listed in signoff/pending
