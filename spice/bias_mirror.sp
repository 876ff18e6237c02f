* Disquad bias generator
.subckt bias_mirror vicm vs vrb vckcm vbn vbt vcc vss

* vbt shunt regulator
* A VBE multiplier holds vbt at about 1.25 VBE, so a unit sink (npn13G2 Nx=1 over
* 200 ohm) sees about 0.2 V on its degeneration and its 1 mA follows the rppd corner.
* 700 ohm feed: 2 mA covers the divider, the vbn reference, 70 unit base currents
* and leaves about 1.3 mA in the shunt, which keeps vbt within 10 mV for 0.2 mA of load.
XRfeed vcc vbt vss rppd w=2u l=5.2u
* two instances halve the VBE draw that every unit sink would share
XQsh1 vbt tap vss vss npn13G2 Nx=1
XQsh2 vbt tap vss vss npn13G2 Nx=1
* 2.0k over 8.2k sets the multiplier, trimmed for 1.0 mA units at typical
XRtop vbt tap vss rppd w=0.5u l=3.6u
XRbot tap vss vss rppd w=0.5u l=15.5u
* 2 pF against tail coupling at 16 and 32 GHz
XCbt vbt vss cap_cmim w=36.5u l=36.5u

* vbn reference
* The diode is one Gm sink unit fed through 1.8k from vbt, so its 0.28 mA follows the
* rppd corner, and vbt rising at cold makes up for the higher Vgs there.
XRn vbt vbn vss rppd w=0.5u l=3.2u
XMref vbn vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2
* 1 pF holds vbn against drain coupling through twenty gates
XCbn vbn vss cap_cmim w=25.8u l=25.8u

* stacked levels
* VICM, VS and VRB are multiples of one VBE measured from ground, so the hold nodes, the
* steering lines and the input common mode move with the devices below them and not with VCC.
* The upper multiplier sits on VICM, so neither shunt sees more than about 1.4 V.
* 200 ohm feed: about 0.6 mA at tt, and at slow_cold, where the stack asks for more than VCC,
* little more than the dividers' current flows, so VRB meets VCC about 50 mV down.
XRfeed_rb vcc vrb vss rppd w=2u l=1.3u

* upper multiplier, VRB = VICM + 1.32 VBE with VS tapped at VICM + 0.5 VBE
XQup1 vrb bup vicm vss npn13G2 Nx=1
XQup2 vrb bup vicm vss npn13G2 Nx=1
XRup_top vrb bup vss rppd w=0.5u l=1.74u
XRup_mid bup vs vss rppd w=0.5u l=2.87u
XRup_bot vs vicm vss rppd w=0.5u l=2.87u

* lower multiplier, VICM = 1.6 VBE
XQlo1 vicm blo vss vss npn13G2 Nx=1
XQlo2 vicm blo vss vss npn13G2 Nx=1
XRlo_top vicm blo vss rppd w=0.5u l=5.63u
XRlo_bot blo vss vss rppd w=0.5u l=9.57u

* decoupling against the lines' 16 GHz return currents
XCrb vrb vss cap_cmim w=36.5u l=36.5u
XCs vs vss cap_cmim w=36.5u l=36.5u
XCicm vicm vss cap_cmim w=25.8u l=25.8u

* vckcm follower and tap
* A follower cannot sit only 0.6 V under VCC, so vckcm is tapped 0.7 of the way from
* VCC to the emitter of a follower with its base on VCC. 1.4k and 0.6k give a 420 ohm
* source, which moves about 20 mV for the clock pairs' base currents.
XQckcm vcc vcc eck vss npn13G2 Nx=1
XRcka vcc vckcm vss rppd w=0.5u l=2.45u
XRckb vckcm eck vss rppd w=0.5u l=0.9u
* 2.25k sink takes the 0.43 mA of the tap and 0.3 mA of follower bias
XRcks eck vss vss rppd w=0.5u l=4.1u
XCckcm vckcm vss cap_cmim w=25.8u l=25.8u
.ends bias_mirror
