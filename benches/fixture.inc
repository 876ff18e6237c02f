* Disquad testbench fixture, the circuit with a sine input
.include $ROOT/benches/circuit.inc

* vpin is the differential peak at the input pins (400 mVppd)
.param vpin=0.2 tinput=0

* input through 50 ohm, EMF twice the pin swing
Binp einp vicm V = vpin*min(max((time-tinput)/tramp, 0), 1)*sin(2*pi*fin*time)
Binn einn vicm V = -vpin*min(max((time-tinput)/tramp, 0), 1)*sin(2*pi*fin*time)
Rsinp einp inp 50
Rsinn einn inn 50
