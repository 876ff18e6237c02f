* Disquad clock buffer
.subckt clock_buffer ckip ckin ckqp ckqn vckcm s0 s1 s2 s3 r0 r1 r2 r3 vs vrb vbt vcc vss

* clock terminations, 50 ohm each to VCKCM
XRt_ckip ckip vckcm vss rppd w=4u l=0.5u
XRt_ckin ckin vckcm vss rppd w=4u l=0.5u
XRt_ckqp ckqp vckcm vss rppd w=4u l=0.5u
XRt_ckqn ckqn vckcm vss rppd w=4u l=0.5u

* I input stage
* The split emitters are joined by a capacitor and no resistor, so a clock that stops in
* one state still leaves each side with its own tail's current and the drivers behind
* stay balanced. 30 ohm there switched the reset drivers fully to one side, and the reset
* coupling capacitors then kept that charge for nanoseconds after the clock started.
* The 0.28 pF (36 ohm at 16 GHz) is kept small because only the 3 mA tails can discharge
* the stopped level it holds once the clock runs again. The 70 ohm base resistors give
* back the 5 ps of delay that the capacitor takes out of the stage. The loads sit on a
* shared drop so that the driver bases rest near VCC - 0.8 V.
* With no resistor to share them, the two tails' mismatch reaches the drivers in full as an
* offset, which moves the line crossings. Six 0.5 mA units on larger rppd per side keep it
* near what the 30 ohm left, where three 1 mA units doubled the worst gain mismatch.
XQiin_a1 ibuf_n iin_ba iin_ea vss npn13G2 Nx=1
XQiin_a2 ibuf_n iin_ba iin_ea vss npn13G2 Nx=1
XQiin_a3 ibuf_n iin_ba iin_ea vss npn13G2 Nx=1
XQiin_a4 ibuf_n iin_ba iin_ea vss npn13G2 Nx=1
XQiin_a5 ibuf_n iin_ba iin_ea vss npn13G2 Nx=1
XQiin_a6 ibuf_n iin_ba iin_ea vss npn13G2 Nx=1
XQiin_a7 ibuf_n iin_ba iin_ea vss npn13G2 Nx=1
XQiin_a8 ibuf_n iin_ba iin_ea vss npn13G2 Nx=1
XQiin_a9 ibuf_n iin_ba iin_ea vss npn13G2 Nx=1
XQiin_a10 ibuf_n iin_ba iin_ea vss npn13G2 Nx=1
XQiin_a11 ibuf_n iin_ba iin_ea vss npn13G2 Nx=1
XQiin_a12 ibuf_n iin_ba iin_ea vss npn13G2 Nx=1
XQiin_a13 ibuf_n iin_ba iin_ea vss npn13G2 Nx=1
XQiin_a14 ibuf_n iin_ba iin_ea vss npn13G2 Nx=1
XQiin_a15 ibuf_n iin_ba iin_ea vss npn13G2 Nx=1
XQiin_a16 ibuf_n iin_ba iin_ea vss npn13G2 Nx=1
XQiin_b1 ibuf_p iin_bb iin_eb vss npn13G2 Nx=1
XQiin_b2 ibuf_p iin_bb iin_eb vss npn13G2 Nx=1
XQiin_b3 ibuf_p iin_bb iin_eb vss npn13G2 Nx=1
XQiin_b4 ibuf_p iin_bb iin_eb vss npn13G2 Nx=1
XQiin_b5 ibuf_p iin_bb iin_eb vss npn13G2 Nx=1
XQiin_b6 ibuf_p iin_bb iin_eb vss npn13G2 Nx=1
XQiin_b7 ibuf_p iin_bb iin_eb vss npn13G2 Nx=1
XQiin_b8 ibuf_p iin_bb iin_eb vss npn13G2 Nx=1
XQiin_b9 ibuf_p iin_bb iin_eb vss npn13G2 Nx=1
XQiin_b10 ibuf_p iin_bb iin_eb vss npn13G2 Nx=1
XQiin_b11 ibuf_p iin_bb iin_eb vss npn13G2 Nx=1
XQiin_b12 ibuf_p iin_bb iin_eb vss npn13G2 Nx=1
XQiin_b13 ibuf_p iin_bb iin_eb vss npn13G2 Nx=1
XQiin_b14 ibuf_p iin_bb iin_eb vss npn13G2 Nx=1
XQiin_b15 ibuf_p iin_bb iin_eb vss npn13G2 Nx=1
XQiin_b16 ibuf_p iin_bb iin_eb vss npn13G2 Nx=1
XRiin_ba ckip iin_ba vss rppd w=4u l=0.82u
XRiin_bb ckin iin_bb vss rppd w=4u l=0.82u
XCiin_deg iin_ea iin_eb cap_cmim w=13.66u l=13.66u
XQiin_ta1 iin_ea vbt iin_ua1 vss npn13G2 Nx=1
XRiin_ta1 iin_ua1 vss vss rppd w=2u l=3.45u
XQiin_ta2 iin_ea vbt iin_ua2 vss npn13G2 Nx=1
XRiin_ta2 iin_ua2 vss vss rppd w=2u l=3.45u
XQiin_ta3 iin_ea vbt iin_ua3 vss npn13G2 Nx=1
XRiin_ta3 iin_ua3 vss vss rppd w=2u l=3.45u
XQiin_ta4 iin_ea vbt iin_ua4 vss npn13G2 Nx=1
XRiin_ta4 iin_ua4 vss vss rppd w=2u l=3.45u
XQiin_ta5 iin_ea vbt iin_ua5 vss npn13G2 Nx=1
XRiin_ta5 iin_ua5 vss vss rppd w=2u l=3.45u
XQiin_ta6 iin_ea vbt iin_ua6 vss npn13G2 Nx=1
XRiin_ta6 iin_ua6 vss vss rppd w=2u l=3.45u
XQiin_tb1 iin_eb vbt iin_ub1 vss npn13G2 Nx=1
XRiin_tb1 iin_ub1 vss vss rppd w=2u l=3.45u
XQiin_tb2 iin_eb vbt iin_ub2 vss npn13G2 Nx=1
XRiin_tb2 iin_ub2 vss vss rppd w=2u l=3.45u
XQiin_tb3 iin_eb vbt iin_ub3 vss npn13G2 Nx=1
XRiin_tb3 iin_ub3 vss vss rppd w=2u l=3.45u
XQiin_tb4 iin_eb vbt iin_ub4 vss npn13G2 Nx=1
XRiin_tb4 iin_ub4 vss vss rppd w=2u l=3.45u
XQiin_tb5 iin_eb vbt iin_ub5 vss npn13G2 Nx=1
XRiin_tb5 iin_ub5 vss vss rppd w=2u l=3.45u
XQiin_tb6 iin_eb vbt iin_ub6 vss npn13G2 Nx=1
XRiin_tb6 iin_ub6 vss vss rppd w=2u l=3.45u
* loads, four 240 ohm units per side
XRibuf_p1 intop ibuf_p vss rppd w=1u l=0.66u
XRibuf_p2 intop ibuf_p vss rppd w=1u l=0.66u
XRibuf_p3 intop ibuf_p vss rppd w=1u l=0.66u
XRibuf_p4 intop ibuf_p vss rppd w=1u l=0.66u
XRibuf_n1 intop ibuf_n vss rppd w=1u l=0.66u
XRibuf_n2 intop ibuf_n vss rppd w=1u l=0.66u
XRibuf_n3 intop ibuf_n vss rppd w=1u l=0.66u
XRibuf_n4 intop ibuf_n vss rppd w=1u l=0.66u

* I steering driver
* 6 mA per side drives the line through its coupling capacitor to about 0.38 V at tt.
* The emitters are joined by 2 pF and no resistor, so each side's mean current is its own
* tail's whether the clock runs or not. A resistor there turned the input stage's offset
* into a DC step at start-up that the 2 ns line coupling could not forget within the record.
XQist_a1 ds0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a2 ds0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a3 ds0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a4 ds0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a5 ds0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a6 ds0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a7 ds0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a8 ds0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a9 ds0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a10 ds0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a11 ds0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a12 ds0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a13 ds0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a14 ds0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a15 ds0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a16 ds0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_b1 ds2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b2 ds2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b3 ds2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b4 ds2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b5 ds2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b6 ds2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b7 ds2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b8 ds2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b9 ds2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b10 ds2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b11 ds2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b12 ds2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b13 ds2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b14 ds2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b15 ds2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b16 ds2 ibuf_p ist_eb vss npn13G2 Nx=1
XCist_deg ist_ea ist_eb cap_cmim w=36.5u l=36.5u
XQist_ta1 ist_ea vbt ist_ua1 vss npn13G2 Nx=1
XRist_ta1 ist_ua1 vss vss rppd w=1u l=0.5u
XQist_ta2 ist_ea vbt ist_ua2 vss npn13G2 Nx=1
XRist_ta2 ist_ua2 vss vss rppd w=1u l=0.5u
XQist_ta3 ist_ea vbt ist_ua3 vss npn13G2 Nx=1
XRist_ta3 ist_ua3 vss vss rppd w=1u l=0.5u
XQist_ta4 ist_ea vbt ist_ua4 vss npn13G2 Nx=1
XRist_ta4 ist_ua4 vss vss rppd w=1u l=0.5u
XQist_ta5 ist_ea vbt ist_ua5 vss npn13G2 Nx=1
XRist_ta5 ist_ua5 vss vss rppd w=1u l=0.5u
XQist_ta6 ist_ea vbt ist_ua6 vss npn13G2 Nx=1
XRist_ta6 ist_ua6 vss vss rppd w=1u l=0.5u
XQist_tb1 ist_eb vbt ist_ub1 vss npn13G2 Nx=1
XRist_tb1 ist_ub1 vss vss rppd w=1u l=0.5u
XQist_tb2 ist_eb vbt ist_ub2 vss npn13G2 Nx=1
XRist_tb2 ist_ub2 vss vss rppd w=1u l=0.5u
XQist_tb3 ist_eb vbt ist_ub3 vss npn13G2 Nx=1
XRist_tb3 ist_ub3 vss vss rppd w=1u l=0.5u
XQist_tb4 ist_eb vbt ist_ub4 vss npn13G2 Nx=1
XRist_tb4 ist_ub4 vss vss rppd w=1u l=0.5u
XQist_tb5 ist_eb vbt ist_ub5 vss npn13G2 Nx=1
XRist_tb5 ist_ub5 vss vss rppd w=1u l=0.5u
XQist_tb6 ist_eb vbt ist_ub6 vss npn13G2 Nx=1
XRist_tb6 ist_ub6 vss vss rppd w=1u l=0.5u
* loads, four 430 ohm units per line
XRs0_1 vcc ds0 vss rppd w=1u l=1.41u
XRs0_2 vcc ds0 vss rppd w=1u l=1.41u
XRs0_3 vcc ds0 vss rppd w=1u l=1.41u
XRs0_4 vcc ds0 vss rppd w=1u l=1.41u
XRs2_1 vcc ds2 vss rppd w=1u l=1.41u
XRs2_2 vcc ds2 vss rppd w=1u l=1.41u
XRs2_3 vcc ds2 vss rppd w=1u l=1.41u
XRs2_4 vcc ds2 vss rppd w=1u l=1.41u
* collector clamp
* A stopped clock leaves this pair switched for up to 0.2 ns, and its off collector then rises
* to VCC, about 0.18 V past its running peak at fast_cold, carrying the lines with it. Two
* diode-connected HBTs each way between the collectors hold their difference near one VBE,
* about the running peak (0.89 V at fast_cold, 9 % under the unclamped swing), and follow it
* over temperature as the running swing does. The clamp is differential, so the collectors' mean
* and with it the line means do not move. One diode's reverse Veb is the other's forward drop,
* and with one diode each way it reached 0.97 V at slow_cold, against a BVEBO of 1.0 V.
XQist_c0a ds0 ds0 ds2 vss npn13G2 Nx=1
XQist_c0b ds0 ds0 ds2 vss npn13G2 Nx=1
XQist_c2a ds2 ds2 ds0 vss npn13G2 Nx=1
XQist_c2b ds2 ds2 ds0 vss npn13G2 Nx=1

* I reset driver
* A common tail is used here because the split tail's emitters would follow the base
* troughs below the sink's Vbc limit at slow_cold. 11 mA into 122 ohm per side is the
* largest swing that keeps this pair's forward Vbc under 0.4 V at the collector trough.
XQirs_a1 irs_p ibuf_n irs_ea vss npn13G2 Nx=1
XQirs_a2 irs_p ibuf_n irs_ea vss npn13G2 Nx=1
XQirs_a3 irs_p ibuf_n irs_ea vss npn13G2 Nx=1
XQirs_a4 irs_p ibuf_n irs_ea vss npn13G2 Nx=1
XQirs_a5 irs_p ibuf_n irs_ea vss npn13G2 Nx=1
XQirs_a6 irs_p ibuf_n irs_ea vss npn13G2 Nx=1
XQirs_a7 irs_p ibuf_n irs_ea vss npn13G2 Nx=1
XQirs_a8 irs_p ibuf_n irs_ea vss npn13G2 Nx=1
XQirs_a9 irs_p ibuf_n irs_ea vss npn13G2 Nx=1
XQirs_a10 irs_p ibuf_n irs_ea vss npn13G2 Nx=1
XQirs_a11 irs_p ibuf_n irs_ea vss npn13G2 Nx=1
XQirs_a12 irs_p ibuf_n irs_ea vss npn13G2 Nx=1
XQirs_a13 irs_p ibuf_n irs_ea vss npn13G2 Nx=1
XQirs_a14 irs_p ibuf_n irs_ea vss npn13G2 Nx=1
XQirs_a15 irs_p ibuf_n irs_ea vss npn13G2 Nx=1
XQirs_a16 irs_p ibuf_n irs_ea vss npn13G2 Nx=1
XQirs_b1 irs_n ibuf_p irs_eb vss npn13G2 Nx=1
XQirs_b2 irs_n ibuf_p irs_eb vss npn13G2 Nx=1
XQirs_b3 irs_n ibuf_p irs_eb vss npn13G2 Nx=1
XQirs_b4 irs_n ibuf_p irs_eb vss npn13G2 Nx=1
XQirs_b5 irs_n ibuf_p irs_eb vss npn13G2 Nx=1
XQirs_b6 irs_n ibuf_p irs_eb vss npn13G2 Nx=1
XQirs_b7 irs_n ibuf_p irs_eb vss npn13G2 Nx=1
XQirs_b8 irs_n ibuf_p irs_eb vss npn13G2 Nx=1
XQirs_b9 irs_n ibuf_p irs_eb vss npn13G2 Nx=1
XQirs_b10 irs_n ibuf_p irs_eb vss npn13G2 Nx=1
XQirs_b11 irs_n ibuf_p irs_eb vss npn13G2 Nx=1
XQirs_b12 irs_n ibuf_p irs_eb vss npn13G2 Nx=1
XQirs_b13 irs_n ibuf_p irs_eb vss npn13G2 Nx=1
XQirs_b14 irs_n ibuf_p irs_eb vss npn13G2 Nx=1
XQirs_b15 irs_n ibuf_p irs_eb vss npn13G2 Nx=1
XQirs_b16 irs_n ibuf_p irs_eb vss npn13G2 Nx=1
* About 10 ohm in each emitter leg above the common tail gives the pair a static gain of
* about 8 instead of about 23, so that a mismatch draw of the input stage, the loads and the
* pair itself cannot switch it when the clock is frozen. The 2 pF between the leg emitters (5 ohm at
* 16 GHz) bypasses the legs while the clock runs, so the pair still switches fully and the
* reset swing is kept at the cold corners.
XRirs_la1 irs_ea irs_e vss rppd w=10u l=0.5u
XRirs_la2 irs_ea irs_e vss rppd w=10u l=0.5u
XRirs_lb1 irs_eb irs_e vss rppd w=10u l=0.5u
XRirs_lb2 irs_eb irs_e vss rppd w=10u l=0.5u
XCirs_deg irs_ea irs_eb cap_cmim w=36.5u l=36.5u
XQirs_t1 irs_e vbt irs_u1 vss npn13G2 Nx=1
XRirs_t1 irs_u1 vss vss rppd w=1u l=0.5u
XQirs_t2 irs_e vbt irs_u2 vss npn13G2 Nx=1
XRirs_t2 irs_u2 vss vss rppd w=1u l=0.5u
XQirs_t3 irs_e vbt irs_u3 vss npn13G2 Nx=1
XRirs_t3 irs_u3 vss vss rppd w=1u l=0.5u
XQirs_t4 irs_e vbt irs_u4 vss npn13G2 Nx=1
XRirs_t4 irs_u4 vss vss rppd w=1u l=0.5u
XQirs_t5 irs_e vbt irs_u5 vss npn13G2 Nx=1
XRirs_t5 irs_u5 vss vss rppd w=1u l=0.5u
XQirs_t6 irs_e vbt irs_u6 vss npn13G2 Nx=1
XRirs_t6 irs_u6 vss vss rppd w=1u l=0.5u
XQirs_t7 irs_e vbt irs_u7 vss npn13G2 Nx=1
XRirs_t7 irs_u7 vss vss rppd w=1u l=0.5u
XQirs_t8 irs_e vbt irs_u8 vss npn13G2 Nx=1
XRirs_t8 irs_u8 vss vss rppd w=1u l=0.5u
XQirs_t9 irs_e vbt irs_u9 vss npn13G2 Nx=1
XRirs_t9 irs_u9 vss vss rppd w=1u l=0.5u
XQirs_t10 irs_e vbt irs_u10 vss npn13G2 Nx=1
XRirs_t10 irs_u10 vss vss rppd w=1u l=0.5u
XQirs_t11 irs_e vbt irs_u11 vss npn13G2 Nx=1
XRirs_t11 irs_u11 vss vss rppd w=1u l=0.5u
* loads, four units of about 490 ohm per side
XRirs_p1 vcc irs_p vss rppd w=1u l=1.62u
XRirs_p2 vcc irs_p vss rppd w=1u l=1.62u
XRirs_p3 vcc irs_p vss rppd w=1u l=1.62u
XRirs_p4 vcc irs_p vss rppd w=1u l=1.62u
XRirs_n1 vcc irs_n vss rppd w=1u l=1.62u
XRirs_n2 vcc irs_n vss rppd w=1u l=1.62u
XRirs_n3 vcc irs_n vss rppd w=1u l=1.62u
XRirs_n4 vcc irs_n vss rppd w=1u l=1.62u
* collector clamp
* A stopped clock leaves this pair switched until the input stage rebalances (about 0.15 ns),
* and its off collector then rises to VCC, 0.26 V past its running peak at fast_cold, which took
* the reset lines 0.16 V over their running peak and the pins to 1.41 V. Two diode-connected
* HBTs each way between the collectors hold their difference near one VBE, about the running
* peak (0.81 V at fast_cold, 6 % under the unclamped swing), and follow it over temperature as
* the running swing does. Two in parallel keep the forward drop, which is the other side's
* reverse Veb, at 0.94 V or less in the stress bench.
XQirs_cp1 irs_p irs_p irs_n vss npn13G2 Nx=1
XQirs_cp2 irs_p irs_p irs_n vss npn13G2 Nx=1
XQirs_cn1 irs_n irs_n irs_p vss npn13G2 Nx=1
XQirs_cn2 irs_n irs_n irs_p vss npn13G2 Nx=1
* coupling to the follower bases, which rest on VRB through 2k
XCr1 irs_p r1 cap_cmim w=25.8u l=25.8u
XRr1_bias r1 vrb vss rppd w=0.5u l=3.6u
XCr3 irs_n r3 cap_cmim w=25.8u l=25.8u
XRr3_bias r3 vrb vss rppd w=0.5u l=3.6u

* Q input stage, as the I stage
XQqin_a1 qbuf_n qin_ba qin_ea vss npn13G2 Nx=1
XQqin_a2 qbuf_n qin_ba qin_ea vss npn13G2 Nx=1
XQqin_a3 qbuf_n qin_ba qin_ea vss npn13G2 Nx=1
XQqin_a4 qbuf_n qin_ba qin_ea vss npn13G2 Nx=1
XQqin_a5 qbuf_n qin_ba qin_ea vss npn13G2 Nx=1
XQqin_a6 qbuf_n qin_ba qin_ea vss npn13G2 Nx=1
XQqin_a7 qbuf_n qin_ba qin_ea vss npn13G2 Nx=1
XQqin_a8 qbuf_n qin_ba qin_ea vss npn13G2 Nx=1
XQqin_a9 qbuf_n qin_ba qin_ea vss npn13G2 Nx=1
XQqin_a10 qbuf_n qin_ba qin_ea vss npn13G2 Nx=1
XQqin_a11 qbuf_n qin_ba qin_ea vss npn13G2 Nx=1
XQqin_a12 qbuf_n qin_ba qin_ea vss npn13G2 Nx=1
XQqin_a13 qbuf_n qin_ba qin_ea vss npn13G2 Nx=1
XQqin_a14 qbuf_n qin_ba qin_ea vss npn13G2 Nx=1
XQqin_a15 qbuf_n qin_ba qin_ea vss npn13G2 Nx=1
XQqin_a16 qbuf_n qin_ba qin_ea vss npn13G2 Nx=1
XQqin_b1 qbuf_p qin_bb qin_eb vss npn13G2 Nx=1
XQqin_b2 qbuf_p qin_bb qin_eb vss npn13G2 Nx=1
XQqin_b3 qbuf_p qin_bb qin_eb vss npn13G2 Nx=1
XQqin_b4 qbuf_p qin_bb qin_eb vss npn13G2 Nx=1
XQqin_b5 qbuf_p qin_bb qin_eb vss npn13G2 Nx=1
XQqin_b6 qbuf_p qin_bb qin_eb vss npn13G2 Nx=1
XQqin_b7 qbuf_p qin_bb qin_eb vss npn13G2 Nx=1
XQqin_b8 qbuf_p qin_bb qin_eb vss npn13G2 Nx=1
XQqin_b9 qbuf_p qin_bb qin_eb vss npn13G2 Nx=1
XQqin_b10 qbuf_p qin_bb qin_eb vss npn13G2 Nx=1
XQqin_b11 qbuf_p qin_bb qin_eb vss npn13G2 Nx=1
XQqin_b12 qbuf_p qin_bb qin_eb vss npn13G2 Nx=1
XQqin_b13 qbuf_p qin_bb qin_eb vss npn13G2 Nx=1
XQqin_b14 qbuf_p qin_bb qin_eb vss npn13G2 Nx=1
XQqin_b15 qbuf_p qin_bb qin_eb vss npn13G2 Nx=1
XQqin_b16 qbuf_p qin_bb qin_eb vss npn13G2 Nx=1
XRqin_ba ckqp qin_ba vss rppd w=4u l=0.82u
XRqin_bb ckqn qin_bb vss rppd w=4u l=0.82u
XCqin_deg qin_ea qin_eb cap_cmim w=13.66u l=13.66u
XQqin_ta1 qin_ea vbt qin_ua1 vss npn13G2 Nx=1
XRqin_ta1 qin_ua1 vss vss rppd w=2u l=3.45u
XQqin_ta2 qin_ea vbt qin_ua2 vss npn13G2 Nx=1
XRqin_ta2 qin_ua2 vss vss rppd w=2u l=3.45u
XQqin_ta3 qin_ea vbt qin_ua3 vss npn13G2 Nx=1
XRqin_ta3 qin_ua3 vss vss rppd w=2u l=3.45u
XQqin_ta4 qin_ea vbt qin_ua4 vss npn13G2 Nx=1
XRqin_ta4 qin_ua4 vss vss rppd w=2u l=3.45u
XQqin_ta5 qin_ea vbt qin_ua5 vss npn13G2 Nx=1
XRqin_ta5 qin_ua5 vss vss rppd w=2u l=3.45u
XQqin_ta6 qin_ea vbt qin_ua6 vss npn13G2 Nx=1
XRqin_ta6 qin_ua6 vss vss rppd w=2u l=3.45u
XQqin_tb1 qin_eb vbt qin_ub1 vss npn13G2 Nx=1
XRqin_tb1 qin_ub1 vss vss rppd w=2u l=3.45u
XQqin_tb2 qin_eb vbt qin_ub2 vss npn13G2 Nx=1
XRqin_tb2 qin_ub2 vss vss rppd w=2u l=3.45u
XQqin_tb3 qin_eb vbt qin_ub3 vss npn13G2 Nx=1
XRqin_tb3 qin_ub3 vss vss rppd w=2u l=3.45u
XQqin_tb4 qin_eb vbt qin_ub4 vss npn13G2 Nx=1
XRqin_tb4 qin_ub4 vss vss rppd w=2u l=3.45u
XQqin_tb5 qin_eb vbt qin_ub5 vss npn13G2 Nx=1
XRqin_tb5 qin_ub5 vss vss rppd w=2u l=3.45u
XQqin_tb6 qin_eb vbt qin_ub6 vss npn13G2 Nx=1
XRqin_tb6 qin_ub6 vss vss rppd w=2u l=3.45u
* loads, four 240 ohm units per side
XRqbuf_p1 intop qbuf_p vss rppd w=1u l=0.66u
XRqbuf_p2 intop qbuf_p vss rppd w=1u l=0.66u
XRqbuf_p3 intop qbuf_p vss rppd w=1u l=0.66u
XRqbuf_p4 intop qbuf_p vss rppd w=1u l=0.66u
XRqbuf_n1 intop qbuf_n vss rppd w=1u l=0.66u
XRqbuf_n2 intop qbuf_n vss rppd w=1u l=0.66u
XRqbuf_n3 intop qbuf_n vss rppd w=1u l=0.66u
XRqbuf_n4 intop qbuf_n vss rppd w=1u l=0.66u

* Q steering driver
* 6 mA per side drives the line through its coupling capacitor to about 0.38 V at tt.
* The emitters are joined by 2 pF and no resistor, so each side's mean current is its own
* tail's whether the clock runs or not. A resistor there turned the input stage's offset
* into a DC step at start-up that the 2 ns line coupling could not forget within the record.
XQqst_a1 ds1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a2 ds1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a3 ds1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a4 ds1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a5 ds1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a6 ds1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a7 ds1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a8 ds1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a9 ds1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a10 ds1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a11 ds1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a12 ds1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a13 ds1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a14 ds1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a15 ds1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a16 ds1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_b1 ds3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b2 ds3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b3 ds3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b4 ds3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b5 ds3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b6 ds3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b7 ds3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b8 ds3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b9 ds3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b10 ds3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b11 ds3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b12 ds3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b13 ds3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b14 ds3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b15 ds3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b16 ds3 qbuf_p qst_eb vss npn13G2 Nx=1
XCqst_deg qst_ea qst_eb cap_cmim w=36.5u l=36.5u
XQqst_ta1 qst_ea vbt qst_ua1 vss npn13G2 Nx=1
XRqst_ta1 qst_ua1 vss vss rppd w=1u l=0.5u
XQqst_ta2 qst_ea vbt qst_ua2 vss npn13G2 Nx=1
XRqst_ta2 qst_ua2 vss vss rppd w=1u l=0.5u
XQqst_ta3 qst_ea vbt qst_ua3 vss npn13G2 Nx=1
XRqst_ta3 qst_ua3 vss vss rppd w=1u l=0.5u
XQqst_ta4 qst_ea vbt qst_ua4 vss npn13G2 Nx=1
XRqst_ta4 qst_ua4 vss vss rppd w=1u l=0.5u
XQqst_ta5 qst_ea vbt qst_ua5 vss npn13G2 Nx=1
XRqst_ta5 qst_ua5 vss vss rppd w=1u l=0.5u
XQqst_ta6 qst_ea vbt qst_ua6 vss npn13G2 Nx=1
XRqst_ta6 qst_ua6 vss vss rppd w=1u l=0.5u
XQqst_tb1 qst_eb vbt qst_ub1 vss npn13G2 Nx=1
XRqst_tb1 qst_ub1 vss vss rppd w=1u l=0.5u
XQqst_tb2 qst_eb vbt qst_ub2 vss npn13G2 Nx=1
XRqst_tb2 qst_ub2 vss vss rppd w=1u l=0.5u
XQqst_tb3 qst_eb vbt qst_ub3 vss npn13G2 Nx=1
XRqst_tb3 qst_ub3 vss vss rppd w=1u l=0.5u
XQqst_tb4 qst_eb vbt qst_ub4 vss npn13G2 Nx=1
XRqst_tb4 qst_ub4 vss vss rppd w=1u l=0.5u
XQqst_tb5 qst_eb vbt qst_ub5 vss npn13G2 Nx=1
XRqst_tb5 qst_ub5 vss vss rppd w=1u l=0.5u
XQqst_tb6 qst_eb vbt qst_ub6 vss npn13G2 Nx=1
XRqst_tb6 qst_ub6 vss vss rppd w=1u l=0.5u
* loads, four 430 ohm units per line
XRs1_1 vcc ds1 vss rppd w=1u l=1.41u
XRs1_2 vcc ds1 vss rppd w=1u l=1.41u
XRs1_3 vcc ds1 vss rppd w=1u l=1.41u
XRs1_4 vcc ds1 vss rppd w=1u l=1.41u
XRs3_1 vcc ds3 vss rppd w=1u l=1.41u
XRs3_2 vcc ds3 vss rppd w=1u l=1.41u
XRs3_3 vcc ds3 vss rppd w=1u l=1.41u
XRs3_4 vcc ds3 vss rppd w=1u l=1.41u
* collector clamp, as the I steering driver's
XQqst_c1a ds1 ds1 ds3 vss npn13G2 Nx=1
XQqst_c1b ds1 ds1 ds3 vss npn13G2 Nx=1
XQqst_c3a ds3 ds3 ds1 vss npn13G2 Nx=1
XQqst_c3b ds3 ds3 ds1 vss npn13G2 Nx=1

* Q reset driver
* A common tail is used here because the split tail's emitters would follow the base
* troughs below the sink's Vbc limit at slow_cold. 11 mA into 122 ohm per side is the
* largest swing that keeps this pair's forward Vbc under 0.4 V at the collector trough.
XQqrs_a1 qrs_p qbuf_n qrs_ea vss npn13G2 Nx=1
XQqrs_a2 qrs_p qbuf_n qrs_ea vss npn13G2 Nx=1
XQqrs_a3 qrs_p qbuf_n qrs_ea vss npn13G2 Nx=1
XQqrs_a4 qrs_p qbuf_n qrs_ea vss npn13G2 Nx=1
XQqrs_a5 qrs_p qbuf_n qrs_ea vss npn13G2 Nx=1
XQqrs_a6 qrs_p qbuf_n qrs_ea vss npn13G2 Nx=1
XQqrs_a7 qrs_p qbuf_n qrs_ea vss npn13G2 Nx=1
XQqrs_a8 qrs_p qbuf_n qrs_ea vss npn13G2 Nx=1
XQqrs_a9 qrs_p qbuf_n qrs_ea vss npn13G2 Nx=1
XQqrs_a10 qrs_p qbuf_n qrs_ea vss npn13G2 Nx=1
XQqrs_a11 qrs_p qbuf_n qrs_ea vss npn13G2 Nx=1
XQqrs_a12 qrs_p qbuf_n qrs_ea vss npn13G2 Nx=1
XQqrs_a13 qrs_p qbuf_n qrs_ea vss npn13G2 Nx=1
XQqrs_a14 qrs_p qbuf_n qrs_ea vss npn13G2 Nx=1
XQqrs_a15 qrs_p qbuf_n qrs_ea vss npn13G2 Nx=1
XQqrs_a16 qrs_p qbuf_n qrs_ea vss npn13G2 Nx=1
XQqrs_b1 qrs_n qbuf_p qrs_eb vss npn13G2 Nx=1
XQqrs_b2 qrs_n qbuf_p qrs_eb vss npn13G2 Nx=1
XQqrs_b3 qrs_n qbuf_p qrs_eb vss npn13G2 Nx=1
XQqrs_b4 qrs_n qbuf_p qrs_eb vss npn13G2 Nx=1
XQqrs_b5 qrs_n qbuf_p qrs_eb vss npn13G2 Nx=1
XQqrs_b6 qrs_n qbuf_p qrs_eb vss npn13G2 Nx=1
XQqrs_b7 qrs_n qbuf_p qrs_eb vss npn13G2 Nx=1
XQqrs_b8 qrs_n qbuf_p qrs_eb vss npn13G2 Nx=1
XQqrs_b9 qrs_n qbuf_p qrs_eb vss npn13G2 Nx=1
XQqrs_b10 qrs_n qbuf_p qrs_eb vss npn13G2 Nx=1
XQqrs_b11 qrs_n qbuf_p qrs_eb vss npn13G2 Nx=1
XQqrs_b12 qrs_n qbuf_p qrs_eb vss npn13G2 Nx=1
XQqrs_b13 qrs_n qbuf_p qrs_eb vss npn13G2 Nx=1
XQqrs_b14 qrs_n qbuf_p qrs_eb vss npn13G2 Nx=1
XQqrs_b15 qrs_n qbuf_p qrs_eb vss npn13G2 Nx=1
XQqrs_b16 qrs_n qbuf_p qrs_eb vss npn13G2 Nx=1
* emitter legs and their bypass, as the I reset driver's
XRqrs_la1 qrs_ea qrs_e vss rppd w=10u l=0.5u
XRqrs_la2 qrs_ea qrs_e vss rppd w=10u l=0.5u
XRqrs_lb1 qrs_eb qrs_e vss rppd w=10u l=0.5u
XRqrs_lb2 qrs_eb qrs_e vss rppd w=10u l=0.5u
XCqrs_deg qrs_ea qrs_eb cap_cmim w=36.5u l=36.5u
XQqrs_t1 qrs_e vbt qrs_u1 vss npn13G2 Nx=1
XRqrs_t1 qrs_u1 vss vss rppd w=1u l=0.5u
XQqrs_t2 qrs_e vbt qrs_u2 vss npn13G2 Nx=1
XRqrs_t2 qrs_u2 vss vss rppd w=1u l=0.5u
XQqrs_t3 qrs_e vbt qrs_u3 vss npn13G2 Nx=1
XRqrs_t3 qrs_u3 vss vss rppd w=1u l=0.5u
XQqrs_t4 qrs_e vbt qrs_u4 vss npn13G2 Nx=1
XRqrs_t4 qrs_u4 vss vss rppd w=1u l=0.5u
XQqrs_t5 qrs_e vbt qrs_u5 vss npn13G2 Nx=1
XRqrs_t5 qrs_u5 vss vss rppd w=1u l=0.5u
XQqrs_t6 qrs_e vbt qrs_u6 vss npn13G2 Nx=1
XRqrs_t6 qrs_u6 vss vss rppd w=1u l=0.5u
XQqrs_t7 qrs_e vbt qrs_u7 vss npn13G2 Nx=1
XRqrs_t7 qrs_u7 vss vss rppd w=1u l=0.5u
XQqrs_t8 qrs_e vbt qrs_u8 vss npn13G2 Nx=1
XRqrs_t8 qrs_u8 vss vss rppd w=1u l=0.5u
XQqrs_t9 qrs_e vbt qrs_u9 vss npn13G2 Nx=1
XRqrs_t9 qrs_u9 vss vss rppd w=1u l=0.5u
XQqrs_t10 qrs_e vbt qrs_u10 vss npn13G2 Nx=1
XRqrs_t10 qrs_u10 vss vss rppd w=1u l=0.5u
XQqrs_t11 qrs_e vbt qrs_u11 vss npn13G2 Nx=1
XRqrs_t11 qrs_u11 vss vss rppd w=1u l=0.5u
* loads, four units of about 490 ohm per side
XRqrs_p1 vcc qrs_p vss rppd w=1u l=1.62u
XRqrs_p2 vcc qrs_p vss rppd w=1u l=1.62u
XRqrs_p3 vcc qrs_p vss rppd w=1u l=1.62u
XRqrs_p4 vcc qrs_p vss rppd w=1u l=1.62u
XRqrs_n1 vcc qrs_n vss rppd w=1u l=1.62u
XRqrs_n2 vcc qrs_n vss rppd w=1u l=1.62u
XRqrs_n3 vcc qrs_n vss rppd w=1u l=1.62u
XRqrs_n4 vcc qrs_n vss rppd w=1u l=1.62u
* collector clamp, as the I reset driver's
XQqrs_cp1 qrs_p qrs_p qrs_n vss npn13G2 Nx=1
XQqrs_cp2 qrs_p qrs_p qrs_n vss npn13G2 Nx=1
XQqrs_cn1 qrs_n qrs_n qrs_p vss npn13G2 Nx=1
XQqrs_cn2 qrs_n qrs_n qrs_p vss npn13G2 Nx=1
* coupling to the follower bases, which rest on VRB through 2k
XCr2 qrs_p r2 cap_cmim w=25.8u l=25.8u
XRr2_bias r2 vrb vss rppd w=0.5u l=3.6u
XCr0 qrs_n r0 cap_cmim w=25.8u l=25.8u
XRr0_bias r0 vrb vss rppd w=0.5u l=3.6u

* steering line coupling
* Each driver reaches its quad bases through 1 pF, nine times the bases and wiring, and the
* four base nets rest on VS through equal 2k units. Every line then has the same mean, whatever
* the drivers' tails, loads and offsets do, and only amplitude and phase can move a crossing.
XCs0 s0 ds0 cap_cmim w=25.8u l=25.8u
XCs1 s1 ds1 cap_cmim w=25.8u l=25.8u
XCs2 s2 ds2 cap_cmim w=25.8u l=25.8u
XCs3 s3 ds3 cap_cmim w=25.8u l=25.8u
XRs0_bias s0 vs vss rppd w=0.5u l=3.6u
XRs1_bias s1 vs vss rppd w=0.5u l=3.6u
XRs2_bias s2 vs vss rppd w=0.5u l=3.6u
XRs3_bias s3 vs vss rppd w=0.5u l=3.6u

* shared level resistor
* One 50 ohm resistor carries both input stages (12 mA), so their loads hang from VCC - 0.6 V.
XRin_top vcc intop vss rppd w=7u l=1.09u
.ends clock_buffer
