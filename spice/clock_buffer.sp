* Disquad clock buffer
.subckt clock_buffer ckip ckin ckqp ckqn vckcm s0 s1 s2 s3 r0 r1 r2 r3 vbt vcc vss

* clock terminations, 50 ohm each to VCKCM
XRt_ckip ckip vckcm vss rppd w=4u l=0.5u
XRt_ckin ckin vckcm vss rppd w=4u l=0.5u
XRt_ckqp ckqp vckcm vss rppd w=4u l=0.5u
XRt_ckqn ckqn vckcm vss rppd w=4u l=0.5u

* I input stage
* Split tails keep the degeneration free of bias current. 30 ohm between the emitters
* turns the 300 mV pin swing into about 67 mV at the driver bases, and the loads sit
* on a shared drop so that the driver bases rest near VCC - 0.7 V.
XQiin_a1 ibuf_n ckip iin_ea vss npn13G2 Nx=1
XQiin_a2 ibuf_n ckip iin_ea vss npn13G2 Nx=1
XQiin_a3 ibuf_n ckip iin_ea vss npn13G2 Nx=1
XQiin_a4 ibuf_n ckip iin_ea vss npn13G2 Nx=1
XQiin_a5 ibuf_n ckip iin_ea vss npn13G2 Nx=1
XQiin_a6 ibuf_n ckip iin_ea vss npn13G2 Nx=1
XQiin_a7 ibuf_n ckip iin_ea vss npn13G2 Nx=1
XQiin_a8 ibuf_n ckip iin_ea vss npn13G2 Nx=1
XQiin_a9 ibuf_n ckip iin_ea vss npn13G2 Nx=1
XQiin_a10 ibuf_n ckip iin_ea vss npn13G2 Nx=1
XQiin_a11 ibuf_n ckip iin_ea vss npn13G2 Nx=1
XQiin_a12 ibuf_n ckip iin_ea vss npn13G2 Nx=1
XQiin_a13 ibuf_n ckip iin_ea vss npn13G2 Nx=1
XQiin_a14 ibuf_n ckip iin_ea vss npn13G2 Nx=1
XQiin_a15 ibuf_n ckip iin_ea vss npn13G2 Nx=1
XQiin_a16 ibuf_n ckip iin_ea vss npn13G2 Nx=1
XQiin_b1 ibuf_p ckin iin_eb vss npn13G2 Nx=1
XQiin_b2 ibuf_p ckin iin_eb vss npn13G2 Nx=1
XQiin_b3 ibuf_p ckin iin_eb vss npn13G2 Nx=1
XQiin_b4 ibuf_p ckin iin_eb vss npn13G2 Nx=1
XQiin_b5 ibuf_p ckin iin_eb vss npn13G2 Nx=1
XQiin_b6 ibuf_p ckin iin_eb vss npn13G2 Nx=1
XQiin_b7 ibuf_p ckin iin_eb vss npn13G2 Nx=1
XQiin_b8 ibuf_p ckin iin_eb vss npn13G2 Nx=1
XQiin_b9 ibuf_p ckin iin_eb vss npn13G2 Nx=1
XQiin_b10 ibuf_p ckin iin_eb vss npn13G2 Nx=1
XQiin_b11 ibuf_p ckin iin_eb vss npn13G2 Nx=1
XQiin_b12 ibuf_p ckin iin_eb vss npn13G2 Nx=1
XQiin_b13 ibuf_p ckin iin_eb vss npn13G2 Nx=1
XQiin_b14 ibuf_p ckin iin_eb vss npn13G2 Nx=1
XQiin_b15 ibuf_p ckin iin_eb vss npn13G2 Nx=1
XQiin_b16 ibuf_p ckin iin_eb vss npn13G2 Nx=1
XRiin_deg iin_ea iin_eb vss rppd w=6u l=0.42u
XQiin_ta iin_ea vbt iin_ua vss npn13G2 Nx=1 m=4
XRiin_ta iin_ua vss vss rppd w=1u l=0.5u m=4
XQiin_tb iin_eb vbt iin_ub vss npn13G2 Nx=1 m=4
XRiin_tb iin_ub vss vss rppd w=1u l=0.5u m=4
* loads, four 180 ohm units per side
XRibuf_p1 intop ibuf_p vss rppd w=1u l=0.42u
XRibuf_p2 intop ibuf_p vss rppd w=1u l=0.42u
XRibuf_p3 intop ibuf_p vss rppd w=1u l=0.42u
XRibuf_p4 intop ibuf_p vss rppd w=1u l=0.42u
XRibuf_n1 intop ibuf_n vss rppd w=1u l=0.42u
XRibuf_n2 intop ibuf_n vss rppd w=1u l=0.42u
XRibuf_n3 intop ibuf_n vss rppd w=1u l=0.42u
XRibuf_n4 intop ibuf_n vss rppd w=1u l=0.42u

* I steering driver
* 6 mA per side drives about 120 fF per line (quad bases, wiring, own collectors)
* to 0.32 V. The light 8 ohm degeneration keeps the crossings on the straight part.
XQist_a1 s0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a2 s0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a3 s0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a4 s0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a5 s0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a6 s0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a7 s0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a8 s0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a9 s0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a10 s0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a11 s0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a12 s0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a13 s0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a14 s0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a15 s0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_a16 s0 ibuf_n ist_ea vss npn13G2 Nx=1
XQist_b1 s2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b2 s2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b3 s2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b4 s2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b5 s2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b6 s2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b7 s2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b8 s2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b9 s2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b10 s2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b11 s2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b12 s2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b13 s2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b14 s2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b15 s2 ibuf_p ist_eb vss npn13G2 Nx=1
XQist_b16 s2 ibuf_p ist_eb vss npn13G2 Nx=1
XRist_deg ist_ea ist_eb vss rppd w=25u l=0.5u
XQist_ta ist_ea vbt ist_ua vss npn13G2 Nx=1 m=6
XRist_ta ist_ua vss vss rppd w=1u l=0.5u m=6
XQist_tb ist_eb vbt ist_ub vss npn13G2 Nx=1 m=6
XRist_tb ist_ub vss vss rppd w=1u l=0.5u m=6
* loads, four 380 ohm units per line
XRs0_1 steertop s0 vss rppd w=1u l=1.19u
XRs0_2 steertop s0 vss rppd w=1u l=1.19u
XRs0_3 steertop s0 vss rppd w=1u l=1.19u
XRs0_4 steertop s0 vss rppd w=1u l=1.19u
XRs2_1 steertop s2 vss rppd w=1u l=1.19u
XRs2_2 steertop s2 vss rppd w=1u l=1.19u
XRs2_3 steertop s2 vss rppd w=1u l=1.19u
XRs2_4 steertop s2 vss rppd w=1u l=1.19u

* I reset driver
* A common tail is used here because the split tail's emitters would follow the base
* troughs below the sink's Vbc limit at slow_cold. 11 mA into 122 ohm per side is the
* largest swing that keeps this pair's forward Vbc under 0.4 V at the collector trough.
XQirs_a1 irs_p ibuf_n irs_e vss npn13G2 Nx=1
XQirs_a2 irs_p ibuf_n irs_e vss npn13G2 Nx=1
XQirs_a3 irs_p ibuf_n irs_e vss npn13G2 Nx=1
XQirs_a4 irs_p ibuf_n irs_e vss npn13G2 Nx=1
XQirs_a5 irs_p ibuf_n irs_e vss npn13G2 Nx=1
XQirs_a6 irs_p ibuf_n irs_e vss npn13G2 Nx=1
XQirs_a7 irs_p ibuf_n irs_e vss npn13G2 Nx=1
XQirs_a8 irs_p ibuf_n irs_e vss npn13G2 Nx=1
XQirs_a9 irs_p ibuf_n irs_e vss npn13G2 Nx=1
XQirs_a10 irs_p ibuf_n irs_e vss npn13G2 Nx=1
XQirs_a11 irs_p ibuf_n irs_e vss npn13G2 Nx=1
XQirs_a12 irs_p ibuf_n irs_e vss npn13G2 Nx=1
XQirs_a13 irs_p ibuf_n irs_e vss npn13G2 Nx=1
XQirs_a14 irs_p ibuf_n irs_e vss npn13G2 Nx=1
XQirs_a15 irs_p ibuf_n irs_e vss npn13G2 Nx=1
XQirs_a16 irs_p ibuf_n irs_e vss npn13G2 Nx=1
XQirs_b1 irs_n ibuf_p irs_e vss npn13G2 Nx=1
XQirs_b2 irs_n ibuf_p irs_e vss npn13G2 Nx=1
XQirs_b3 irs_n ibuf_p irs_e vss npn13G2 Nx=1
XQirs_b4 irs_n ibuf_p irs_e vss npn13G2 Nx=1
XQirs_b5 irs_n ibuf_p irs_e vss npn13G2 Nx=1
XQirs_b6 irs_n ibuf_p irs_e vss npn13G2 Nx=1
XQirs_b7 irs_n ibuf_p irs_e vss npn13G2 Nx=1
XQirs_b8 irs_n ibuf_p irs_e vss npn13G2 Nx=1
XQirs_b9 irs_n ibuf_p irs_e vss npn13G2 Nx=1
XQirs_b10 irs_n ibuf_p irs_e vss npn13G2 Nx=1
XQirs_b11 irs_n ibuf_p irs_e vss npn13G2 Nx=1
XQirs_b12 irs_n ibuf_p irs_e vss npn13G2 Nx=1
XQirs_b13 irs_n ibuf_p irs_e vss npn13G2 Nx=1
XQirs_b14 irs_n ibuf_p irs_e vss npn13G2 Nx=1
XQirs_b15 irs_n ibuf_p irs_e vss npn13G2 Nx=1
XQirs_b16 irs_n ibuf_p irs_e vss npn13G2 Nx=1
XQirs_t irs_e vbt irs_u vss npn13G2 Nx=1 m=11
XRirs_t irs_u vss vss rppd w=1u l=0.5u m=11
* loads, four units of about 490 ohm per side
XRirs_p1 vcc irs_p vss rppd w=1u l=1.62u
XRirs_p2 vcc irs_p vss rppd w=1u l=1.62u
XRirs_p3 vcc irs_p vss rppd w=1u l=1.62u
XRirs_p4 vcc irs_p vss rppd w=1u l=1.62u
XRirs_n1 vcc irs_n vss rppd w=1u l=1.62u
XRirs_n2 vcc irs_n vss rppd w=1u l=1.62u
XRirs_n3 vcc irs_n vss rppd w=1u l=1.62u
XRirs_n4 vcc irs_n vss rppd w=1u l=1.62u
* coupling to the follower bases, which rest at VCC through 2 kohm
XCr1 irs_p r1 cap_cmim w=18.26u l=18.26u
XRr1_bias r1 vcc vss rppd w=0.5u l=3.6u
XCr3 irs_n r3 cap_cmim w=18.26u l=18.26u
XRr3_bias r3 vcc vss rppd w=0.5u l=3.6u

* Q input stage
* Split tails keep the degeneration free of bias current. 30 ohm between the emitters
* turns the 300 mV pin swing into about 67 mV at the driver bases, and the loads sit
* on a shared drop so that the driver bases rest near VCC - 0.7 V.
XQqin_a1 qbuf_n ckqp qin_ea vss npn13G2 Nx=1
XQqin_a2 qbuf_n ckqp qin_ea vss npn13G2 Nx=1
XQqin_a3 qbuf_n ckqp qin_ea vss npn13G2 Nx=1
XQqin_a4 qbuf_n ckqp qin_ea vss npn13G2 Nx=1
XQqin_a5 qbuf_n ckqp qin_ea vss npn13G2 Nx=1
XQqin_a6 qbuf_n ckqp qin_ea vss npn13G2 Nx=1
XQqin_a7 qbuf_n ckqp qin_ea vss npn13G2 Nx=1
XQqin_a8 qbuf_n ckqp qin_ea vss npn13G2 Nx=1
XQqin_a9 qbuf_n ckqp qin_ea vss npn13G2 Nx=1
XQqin_a10 qbuf_n ckqp qin_ea vss npn13G2 Nx=1
XQqin_a11 qbuf_n ckqp qin_ea vss npn13G2 Nx=1
XQqin_a12 qbuf_n ckqp qin_ea vss npn13G2 Nx=1
XQqin_a13 qbuf_n ckqp qin_ea vss npn13G2 Nx=1
XQqin_a14 qbuf_n ckqp qin_ea vss npn13G2 Nx=1
XQqin_a15 qbuf_n ckqp qin_ea vss npn13G2 Nx=1
XQqin_a16 qbuf_n ckqp qin_ea vss npn13G2 Nx=1
XQqin_b1 qbuf_p ckqn qin_eb vss npn13G2 Nx=1
XQqin_b2 qbuf_p ckqn qin_eb vss npn13G2 Nx=1
XQqin_b3 qbuf_p ckqn qin_eb vss npn13G2 Nx=1
XQqin_b4 qbuf_p ckqn qin_eb vss npn13G2 Nx=1
XQqin_b5 qbuf_p ckqn qin_eb vss npn13G2 Nx=1
XQqin_b6 qbuf_p ckqn qin_eb vss npn13G2 Nx=1
XQqin_b7 qbuf_p ckqn qin_eb vss npn13G2 Nx=1
XQqin_b8 qbuf_p ckqn qin_eb vss npn13G2 Nx=1
XQqin_b9 qbuf_p ckqn qin_eb vss npn13G2 Nx=1
XQqin_b10 qbuf_p ckqn qin_eb vss npn13G2 Nx=1
XQqin_b11 qbuf_p ckqn qin_eb vss npn13G2 Nx=1
XQqin_b12 qbuf_p ckqn qin_eb vss npn13G2 Nx=1
XQqin_b13 qbuf_p ckqn qin_eb vss npn13G2 Nx=1
XQqin_b14 qbuf_p ckqn qin_eb vss npn13G2 Nx=1
XQqin_b15 qbuf_p ckqn qin_eb vss npn13G2 Nx=1
XQqin_b16 qbuf_p ckqn qin_eb vss npn13G2 Nx=1
XRqin_deg qin_ea qin_eb vss rppd w=6u l=0.42u
XQqin_ta qin_ea vbt qin_ua vss npn13G2 Nx=1 m=4
XRqin_ta qin_ua vss vss rppd w=1u l=0.5u m=4
XQqin_tb qin_eb vbt qin_ub vss npn13G2 Nx=1 m=4
XRqin_tb qin_ub vss vss rppd w=1u l=0.5u m=4
* loads, four 180 ohm units per side
XRqbuf_p1 intop qbuf_p vss rppd w=1u l=0.42u
XRqbuf_p2 intop qbuf_p vss rppd w=1u l=0.42u
XRqbuf_p3 intop qbuf_p vss rppd w=1u l=0.42u
XRqbuf_p4 intop qbuf_p vss rppd w=1u l=0.42u
XRqbuf_n1 intop qbuf_n vss rppd w=1u l=0.42u
XRqbuf_n2 intop qbuf_n vss rppd w=1u l=0.42u
XRqbuf_n3 intop qbuf_n vss rppd w=1u l=0.42u
XRqbuf_n4 intop qbuf_n vss rppd w=1u l=0.42u

* Q steering driver
* 6 mA per side drives about 120 fF per line (quad bases, wiring, own collectors)
* to 0.32 V. The light 8 ohm degeneration keeps the crossings on the straight part.
XQqst_a1 s1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a2 s1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a3 s1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a4 s1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a5 s1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a6 s1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a7 s1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a8 s1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a9 s1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a10 s1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a11 s1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a12 s1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a13 s1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a14 s1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a15 s1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_a16 s1 qbuf_n qst_ea vss npn13G2 Nx=1
XQqst_b1 s3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b2 s3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b3 s3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b4 s3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b5 s3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b6 s3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b7 s3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b8 s3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b9 s3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b10 s3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b11 s3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b12 s3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b13 s3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b14 s3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b15 s3 qbuf_p qst_eb vss npn13G2 Nx=1
XQqst_b16 s3 qbuf_p qst_eb vss npn13G2 Nx=1
XRqst_deg qst_ea qst_eb vss rppd w=25u l=0.5u
XQqst_ta qst_ea vbt qst_ua vss npn13G2 Nx=1 m=6
XRqst_ta qst_ua vss vss rppd w=1u l=0.5u m=6
XQqst_tb qst_eb vbt qst_ub vss npn13G2 Nx=1 m=6
XRqst_tb qst_ub vss vss rppd w=1u l=0.5u m=6
* loads, four 380 ohm units per line
XRs1_1 steertop s1 vss rppd w=1u l=1.19u
XRs1_2 steertop s1 vss rppd w=1u l=1.19u
XRs1_3 steertop s1 vss rppd w=1u l=1.19u
XRs1_4 steertop s1 vss rppd w=1u l=1.19u
XRs3_1 steertop s3 vss rppd w=1u l=1.19u
XRs3_2 steertop s3 vss rppd w=1u l=1.19u
XRs3_3 steertop s3 vss rppd w=1u l=1.19u
XRs3_4 steertop s3 vss rppd w=1u l=1.19u

* Q reset driver
* A common tail is used here because the split tail's emitters would follow the base
* troughs below the sink's Vbc limit at slow_cold. 11 mA into 122 ohm per side is the
* largest swing that keeps this pair's forward Vbc under 0.4 V at the collector trough.
XQqrs_a1 qrs_p qbuf_n qrs_e vss npn13G2 Nx=1
XQqrs_a2 qrs_p qbuf_n qrs_e vss npn13G2 Nx=1
XQqrs_a3 qrs_p qbuf_n qrs_e vss npn13G2 Nx=1
XQqrs_a4 qrs_p qbuf_n qrs_e vss npn13G2 Nx=1
XQqrs_a5 qrs_p qbuf_n qrs_e vss npn13G2 Nx=1
XQqrs_a6 qrs_p qbuf_n qrs_e vss npn13G2 Nx=1
XQqrs_a7 qrs_p qbuf_n qrs_e vss npn13G2 Nx=1
XQqrs_a8 qrs_p qbuf_n qrs_e vss npn13G2 Nx=1
XQqrs_a9 qrs_p qbuf_n qrs_e vss npn13G2 Nx=1
XQqrs_a10 qrs_p qbuf_n qrs_e vss npn13G2 Nx=1
XQqrs_a11 qrs_p qbuf_n qrs_e vss npn13G2 Nx=1
XQqrs_a12 qrs_p qbuf_n qrs_e vss npn13G2 Nx=1
XQqrs_a13 qrs_p qbuf_n qrs_e vss npn13G2 Nx=1
XQqrs_a14 qrs_p qbuf_n qrs_e vss npn13G2 Nx=1
XQqrs_a15 qrs_p qbuf_n qrs_e vss npn13G2 Nx=1
XQqrs_a16 qrs_p qbuf_n qrs_e vss npn13G2 Nx=1
XQqrs_b1 qrs_n qbuf_p qrs_e vss npn13G2 Nx=1
XQqrs_b2 qrs_n qbuf_p qrs_e vss npn13G2 Nx=1
XQqrs_b3 qrs_n qbuf_p qrs_e vss npn13G2 Nx=1
XQqrs_b4 qrs_n qbuf_p qrs_e vss npn13G2 Nx=1
XQqrs_b5 qrs_n qbuf_p qrs_e vss npn13G2 Nx=1
XQqrs_b6 qrs_n qbuf_p qrs_e vss npn13G2 Nx=1
XQqrs_b7 qrs_n qbuf_p qrs_e vss npn13G2 Nx=1
XQqrs_b8 qrs_n qbuf_p qrs_e vss npn13G2 Nx=1
XQqrs_b9 qrs_n qbuf_p qrs_e vss npn13G2 Nx=1
XQqrs_b10 qrs_n qbuf_p qrs_e vss npn13G2 Nx=1
XQqrs_b11 qrs_n qbuf_p qrs_e vss npn13G2 Nx=1
XQqrs_b12 qrs_n qbuf_p qrs_e vss npn13G2 Nx=1
XQqrs_b13 qrs_n qbuf_p qrs_e vss npn13G2 Nx=1
XQqrs_b14 qrs_n qbuf_p qrs_e vss npn13G2 Nx=1
XQqrs_b15 qrs_n qbuf_p qrs_e vss npn13G2 Nx=1
XQqrs_b16 qrs_n qbuf_p qrs_e vss npn13G2 Nx=1
XQqrs_t qrs_e vbt qrs_u vss npn13G2 Nx=1 m=11
XRqrs_t qrs_u vss vss rppd w=1u l=0.5u m=11
* loads, four units of about 490 ohm per side
XRqrs_p1 vcc qrs_p vss rppd w=1u l=1.62u
XRqrs_p2 vcc qrs_p vss rppd w=1u l=1.62u
XRqrs_p3 vcc qrs_p vss rppd w=1u l=1.62u
XRqrs_p4 vcc qrs_p vss rppd w=1u l=1.62u
XRqrs_n1 vcc qrs_n vss rppd w=1u l=1.62u
XRqrs_n2 vcc qrs_n vss rppd w=1u l=1.62u
XRqrs_n3 vcc qrs_n vss rppd w=1u l=1.62u
XRqrs_n4 vcc qrs_n vss rppd w=1u l=1.62u
* coupling to the follower bases, which rest at VCC through 2 kohm
XCr2 qrs_p r2 cap_cmim w=18.26u l=18.26u
XRr2_bias r2 vcc vss rppd w=0.5u l=3.6u
XCr0 qrs_n r0 cap_cmim w=18.26u l=18.26u
XRr0_bias r0 vcc vss rppd w=0.5u l=3.6u

* shared level resistors
* One resistor sets the common mode of all four steering lines, about VCC - 0.6 V.
XRsteer_top vcc steertop vss rppd w=60u l=0.54u
* One resistor drops both input stages to the driver bias, about VCC - 0.7 V.
XRin_top vcc intop vss rppd w=7u l=0.74u
.ends clock_buffer
