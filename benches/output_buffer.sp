Disquad output follower alone, share of a held step at the sub-ADC capacitor
.include $ROOT/spice/bias_mirror.sp
.include $ROOT/benches/subadc.inc

* hold_v (held common mode at the hold node) comes from the corner. The step is full scale,
* 400 mV differential, the P node rising and the N node falling.
.param chold=250f step=0.2 twin=15.625p tcentre=300p
.param topen={tcentre-twin/2} tclose={tcentre+twin/2} iwin={step*chold/twin}

VCC vcc 0 {vdd}
Xbias vicm vs vrb vckcm vbn vbt vcc 0 bias_mirror

* hold nodes
* Each node is held at its level through 100 ohm until just before the window, then charged
* by the window current and left floating through the read, as the core's hold nodes are.
Vlevelp levelp 0 {hold_v-step/2}
Vleveln leveln 0 {hold_v+step/2}
Vreset reset 0 PWL(0 1 {topen-3p} 1 {topen-2p} 0)
Bresetp levelp hp I = V(reset)*(V(levelp)-V(hp))/100
Bresetn leveln hn I = V(reset)*(V(leveln)-V(hn))/100
Chp hp 0 {chold}
Chn hn 0 {chold}
Iwinp 0 hp PWL(0 0 {topen} 0 {topen+0.5p} {iwin} {tclose-0.5p} {iwin} {tclose} 0)
Iwinn hn 0 PWL(0 0 {topen} 0 {topen+0.5p} {iwin} {tclose-0.5p} {iwin} {tclose} 0)

Xp hp op vbt vcc 0 output_buffer
Xn hn on vbt vcc 0 output_buffer
Xap op ap 0 subadc
Xan on an 0 subadc

.control
save v(hp) v(hn) v(ap) v(an)
tran 0.1p 345p 0 0.25p
wrdata record.txt v(hp) v(hn) v(ap) v(an)
.endc
.end
