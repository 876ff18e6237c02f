Disquad model, the core on the clock buffer's lines: window currents, compression, hold capacitance and memory
.include $ROOT/benches/circuit.inc

* DC levels at the pins: +vdc until tflip and -vdc after it, then +vfull from tfull and -vfull
* from tfull2. The difference of one period at each small level is each channel's share of
* the signal current, free of offsets, and the held values at the full-scale levels give the
* compression. Each change falls where no window that is measured is open.
.param vdc=0.02 vfull=0.2 tflip=687.5p tfull=1050p tfull2=1215p tedge=2p
.func ramp(t, t1) {min(max((t-t1)/tedge, 0), 1)}
.func level(t) {vdc - 2*vdc*ramp(t, tflip) + (vfull+vdc)*ramp(t, tfull) - 2*vfull*ramp(t, tfull2)}
Binp einp vicm V = level(time)
Binn einn vicm V = -level(time)
Rsinp einp inp 50
Rsinn einn inn 50

* 12.5 fC into h0p and out of h0n in period 6, after channel 0's window has closed and before
* its read, when the held values have settled at -vdc. Each pulse ramps over 0.5 ps at both
* ends, so its area is its height times tinject - 0.5 ps.
.param qinject=12.5f tinject=5p tstart=967.5p
Iinjectp 0 xdut.h0p pwl(0 0 {tstart} 0 {tstart+0.5p} {qinject/(tinject-0.5p)} {tstart+tinject-0.5p} {qinject/(tinject-0.5p)} {tstart+tinject} 0)
Iinjectn xdut.h0n 0 pwl(0 0 {tstart} 0 {tstart+0.5p} {qinject/(tinject-0.5p)} {tstart+tinject-0.5p} {qinject/(tinject-0.5p)} {tstart+tinject} 0)

* collectors.spice saves the quad's collector currents. The model bench writes it from the
* netlist, because the extracted core renumbers its devices.
.include collectors.spice

.control
save v(inp) v(inn)
save v(xdut.h0p) v(xdut.h0n) v(xdut.h1p) v(xdut.h1n) v(xdut.h2p) v(xdut.h2n) v(xdut.h3p) v(xdut.h3n)
tran 0.25p 1.41n 0 0.5p
set filetype=binary
write lines.raw
.endc
.end
