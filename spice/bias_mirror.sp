* Disquad bias generator
.subckt bias_mirror vicm vckcm vbn vbt vcc vss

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

* vicm follower
* 1k over 24k puts the base 0.1 V under VCC for 0.1 mA
XRit vcc bicm vss rppd w=0.5u l=1.65u
XRib bicm vss vss rppd w=0.5u l=46u
XQicm vcc bicm vicm vss npn13G2 Nx=1
* 3.1k sink, 0.5 mA, so the follower sits near the VBE the Gm pair sees; a resistor
* rather than an HBT unit, whose Vce would reach 1.6 V at fast_hot
XRicm vicm vss vss rppd w=0.5u l=5.7u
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
