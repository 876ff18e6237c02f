* Disquad Gm stage with the bias mirror
.include kit_tt.inc
.include ../../spice/gm_stage.sp
.include ../../spice/bias_mirror.sp

Vcc vcc 0 {vdd}
Xbias vicm vs vrb vckcm vbn vbt vcc 0 bias_mirror
Xgm inp inn vicm xp xn vbn 0 gm_stage

* the quad emitters sit near 1.35 V at typical, so the collectors are held there
Vxp xp 0 1.35
Vxn xn 0 1.35

* differential input through 50 ohm; an EMF of vdiff on each side gives vdiff differential at the pins
Vdiff diff 0 0
Binp einp vicm V = v(diff)
Binn einn vicm V = -v(diff)
Rsinp einp inp 50
Rsinn einn inn 50

.control
save v(inp) v(inn) v(vicm) v(vbn) v(xgm.ep) v(xgm.en) i(Vxp) i(Vxn)
dc Vdiff -0.3 0.3 0.005

* differential output current, positive when INP rises
let out_ma = 1000*(i(Vxp) - i(Vxn))
let pins = v(inp) - v(inn)
let sink_ma = -500*(i(Vxp) + i(Vxn))
meas dc sink_ma_each find sink_ma at=0
meas dc vicm_v find v(vicm) at=0
meas dc vbn_v find v(vbn) at=0
meas dc out_up find out_ma at=0.01
meas dc out_down find out_ma at=-0.01
meas dc pins_up find pins at=0.01
meas dc pins_down find pins at=-0.01
let gm_ms = (out_up - out_down)/(pins_up - pins_down)
print gm_ms

* full scale, 400 mVppd at the pins: the sink under the falling side and the Gm pair's Vbc
meas dc peak_ma find out_ma at=0.2
meas dc pins_peak find pins at=0.2
meas dc sink_vds_trough find v(xgm.en) at=0.2
meas dc gm_vbc_max find v(inp) at=0.2
let gm_vbc_max = gm_vbc_max - 1.35
print gm_vbc_max

* compression of the full-scale current against the small-signal Gm
let compression_pct = 100*(1 - peak_ma/(gm_ms*pins_peak))
print compression_pct
.endc
.end
