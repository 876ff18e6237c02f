* bias_mirror testbench: outputs, unit currents and load steps
.include kit_tt.inc
.include ../../spice/bias_mirror.sp

Vcc vcc 0 {vdd}
Xbias vicm vs vrb vckcm vbn vbt vcc 0 bias_mirror

* one HBT unit sink measured, 69 more as load
.subckt unit_sink c b vss
XQ c b e vss npn13G2 Nx=1
XR e vss vss rppd w=1u l=0.5u
.ends unit_sink
Vcol col 0 1.0
Vunit colu 0 1.0
Xunit colu vbt 0 unit_sink
Xload col vbt 0 unit_sink m=69

* one NMOS unit measured at Vds = 0.5 V, 19 more gates
Vdn dn 0 0.5
Vdl dl 0 0.5
XMunit dn vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
XMload dl vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=19

* base currents of the Gm pair and the clock input pairs
Iicm vicm 0 20u
Ickcm vckcm 0 50u

* load steps at 2 ns: 0.2 mA on vbt, 0.1 mA on vicm and vckcm
Istbt vbt 0 PULSE(0 0.2m 2n 20p 20p 10n 20n)
Isticm vicm 0 PULSE(0 0.1m 2n 20p 20p 10n 20n)
Istck vckcm 0 PULSE(0 0.1m 2n 20p 20p 10n 20n)

.control
op
echo "vbt = $&v(vbt)"
echo "vbn = $&v(vbn)"
echo "vicm = $&v(vicm)"
echo "vs = $&v(vs)"
echo "vrb = $&v(vrb)"
echo "vckcm = $&v(vckcm)"
let iunit_hbt = -i(Vunit)
let iunit_nmos = -i(Vdn)
let ibias = -i(Vcc)
echo "iunit_hbt = $&iunit_hbt"
echo "iunit_nmos = $&iunit_nmos"
echo "ibias = $&ibias"
let vce_icm = v(vcc) - v(vicm)
let vce_ckcm = v(vcc) - v(xbias.eck)
echo "vce_icm = $&vce_icm"
echo "vce_ckcm = $&vce_ckcm"
let drop_ckcm = v(vcc) - v(vckcm)
echo "vcc_minus_vckcm = $&drop_ckcm"

tran 2p 4n
meas tran vbt_pre find v(vbt) at=1.9n
meas tran vbt_post find v(vbt) at=3.9n
meas tran vbt_dip min v(vbt) from=2n to=3.9n
meas tran vicm_pre find v(vicm) at=1.9n
meas tran vicm_post find v(vicm) at=3.9n
meas tran vckcm_pre find v(vckcm) at=1.9n
meas tran vckcm_post find v(vckcm) at=3.9n
.endc
.end
