Disquad model, output followers alone into the sub-ADC load: share of a held step at the read
.include $ROOT/benches/subadc.inc

* window.spice comes from the model bench. It holds channel 0's quad collector currents from
* the lines run, with the signal share scaled to a full-scale input (Iwinp, Iwinn), the hold
* nodes' reset level (vreset), C_H (chold) and the time at which the window current starts
* (topen), on a time base that puts the window centre at the clock pins at 300 ps.
.include window.spice

VCC vcc 0 {vdd}
Xbias vicm vs vrb vckcm vbn vbt vcc 0 bias_mirror

* hold nodes held at the reset level through 100 ohm until the window opens, then left to the
* window currents and the followers
Vlevel level 0 {vreset}
Vreset reset 0 PWL(0 1 {topen-1p} 1 {topen} 0)
Bresetp level hp I = V(reset)*(V(level)-V(hp))/100
Bresetn level hn I = V(reset)*(V(level)-V(hn))/100
Chp hp 0 {chold}
Chn hn 0 {chold}

Xp hp op vbt vcc 0 output_buffer
Xn hn on vbt vcc 0 output_buffer
Xap op ap 0 subadc
Xan on an 0 subadc

.control
save v(hp) v(hn) v(ap) v(an)
tran 0.1p 360p 0 0.25p
wrdata read.txt v(hp) v(hn) v(ap) v(an)
.endc
.end
