Disquad supply-ramp testbench, VCC from 0 to vdd with the clocks running from the start
.param fin=1e9
.include $ROOT/benches/fixture.inc

* The input runs at full scale, which stresses more. At rest the core kept about 50 mV more Vce
* margin and the pins peaked up to 5 mV lower, and the clock buffer and output followers were
* within 1 mV (1 ns ramp at fast_cold and fast_hot).

* VCC ramps linearly from 0 to vdd over tsupply and then holds for tsettle. The worst device
* stress came before the ramp's end, or within 0.12 ns of it for a 1 ns ramp, and the reset lines
* then settled with about 2.4 ns. The pins were highest between 0.13 ns before and 13.3 ns after
* the ramp's end, so 15 ns more covers them.
.param tsupply=10n tsettle=15n
Vramp ramp 0 pwl(0 0 {tsupply} {vdd} {tsupply + tsettle} {vdd})

.control
set filetype=binary

* circuit.inc holds VCC at {vdd}, so the control block copies Vramp's shape into VCC and zeroes
* its DC value, which starts the operating point with the supply at 0.
let shape = @Vramp[pwl]
alter @VCC[pwl] = shape
alter @VCC[dc] = 0
let tend = shape[length(shape) - 2]

* Only the nets on the terminals of the kit's HBTs and MOS are kept, which the rating check
* reads, and every computed point of them. A device on a net left out fails the check.
save v(inn) v(inp) v(out0n) v(out0p) v(out1n) v(out1p) v(out2n) v(out2p) v(out3n) v(out3p) v(vcc)
+ v(vicm)
+ v(xdut.h0n) v(xdut.h0p) v(xdut.h1n) v(xdut.h1p) v(xdut.h2n) v(xdut.h2p) v(xdut.h3n) v(xdut.h3p)
+ v(xdut.r0) v(xdut.r1) v(xdut.r2) v(xdut.r3) v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3)
+ v(xdut.vbn) v(xdut.vbt) v(xdut.vrb)
+ v(xdut.xbias.blo) v(xdut.xbias.bup) v(xdut.xbias.eck) v(xdut.xbias.tap)
+ v(xdut.xclock.ds0) v(xdut.xclock.ds1) v(xdut.xclock.ds2) v(xdut.xclock.ds3)
+ v(xdut.xclock.ibuf_n) v(xdut.xclock.ibuf_p) v(xdut.xclock.iin_ba) v(xdut.xclock.iin_bb)
+ v(xdut.xclock.iin_ea) v(xdut.xclock.iin_eb) v(xdut.xclock.iin_ua1) v(xdut.xclock.iin_ua2)
+ v(xdut.xclock.iin_ua3) v(xdut.xclock.iin_ua4) v(xdut.xclock.iin_ua5) v(xdut.xclock.iin_ua6)
+ v(xdut.xclock.iin_ub1) v(xdut.xclock.iin_ub2) v(xdut.xclock.iin_ub3) v(xdut.xclock.iin_ub4)
+ v(xdut.xclock.iin_ub5) v(xdut.xclock.iin_ub6) v(xdut.xclock.irs_e) v(xdut.xclock.irs_ea)
+ v(xdut.xclock.irs_eb) v(xdut.xclock.irs_n) v(xdut.xclock.irs_p) v(xdut.xclock.irs_u1)
+ v(xdut.xclock.irs_u10) v(xdut.xclock.irs_u11) v(xdut.xclock.irs_u2) v(xdut.xclock.irs_u3)
+ v(xdut.xclock.irs_u4) v(xdut.xclock.irs_u5) v(xdut.xclock.irs_u6) v(xdut.xclock.irs_u7)
+ v(xdut.xclock.irs_u8) v(xdut.xclock.irs_u9) v(xdut.xclock.ist_ea) v(xdut.xclock.ist_eb)
+ v(xdut.xclock.ist_ua1) v(xdut.xclock.ist_ua2) v(xdut.xclock.ist_ua3) v(xdut.xclock.ist_ua4)
+ v(xdut.xclock.ist_ua5) v(xdut.xclock.ist_ua6) v(xdut.xclock.ist_ub1) v(xdut.xclock.ist_ub2)
+ v(xdut.xclock.ist_ub3) v(xdut.xclock.ist_ub4) v(xdut.xclock.ist_ub5) v(xdut.xclock.ist_ub6)
+ v(xdut.xclock.qbuf_n) v(xdut.xclock.qbuf_p) v(xdut.xclock.qin_ba) v(xdut.xclock.qin_bb)
+ v(xdut.xclock.qin_ea) v(xdut.xclock.qin_eb) v(xdut.xclock.qin_ua1) v(xdut.xclock.qin_ua2)
+ v(xdut.xclock.qin_ua3) v(xdut.xclock.qin_ua4) v(xdut.xclock.qin_ua5) v(xdut.xclock.qin_ua6)
+ v(xdut.xclock.qin_ub1) v(xdut.xclock.qin_ub2) v(xdut.xclock.qin_ub3) v(xdut.xclock.qin_ub4)
+ v(xdut.xclock.qin_ub5) v(xdut.xclock.qin_ub6) v(xdut.xclock.qrs_e) v(xdut.xclock.qrs_ea)
+ v(xdut.xclock.qrs_eb) v(xdut.xclock.qrs_n) v(xdut.xclock.qrs_p) v(xdut.xclock.qrs_u1)
+ v(xdut.xclock.qrs_u10) v(xdut.xclock.qrs_u11) v(xdut.xclock.qrs_u2) v(xdut.xclock.qrs_u3)
+ v(xdut.xclock.qrs_u4) v(xdut.xclock.qrs_u5) v(xdut.xclock.qrs_u6) v(xdut.xclock.qrs_u7)
+ v(xdut.xclock.qrs_u8) v(xdut.xclock.qrs_u9) v(xdut.xclock.qst_ea) v(xdut.xclock.qst_eb)
+ v(xdut.xclock.qst_ua1) v(xdut.xclock.qst_ua2) v(xdut.xclock.qst_ua3) v(xdut.xclock.qst_ua4)
+ v(xdut.xclock.qst_ua5) v(xdut.xclock.qst_ua6) v(xdut.xclock.qst_ub1) v(xdut.xclock.qst_ub2)
+ v(xdut.xclock.qst_ub3) v(xdut.xclock.qst_ub4) v(xdut.xclock.qst_ub5) v(xdut.xclock.qst_ub6)
+ v(xdut.xcore.xgm_en) v(xdut.xcore.xgm_ep) v(xdut.xcore.xn) v(xdut.xcore.xp)
+ v(xdut.xout0n.col) v(xdut.xout0n.emitter) v(xdut.xout0n.emitter_)
+ v(xdut.xout0p.col) v(xdut.xout0p.emitter) v(xdut.xout0p.emitter_)
+ v(xdut.xout1n.col) v(xdut.xout1n.emitter) v(xdut.xout1n.emitter_)
+ v(xdut.xout1p.col) v(xdut.xout1p.emitter) v(xdut.xout1p.emitter_)
+ v(xdut.xout2n.col) v(xdut.xout2n.emitter) v(xdut.xout2n.emitter_)
+ v(xdut.xout2p.col) v(xdut.xout2p.emitter) v(xdut.xout2p.emitter_)
+ v(xdut.xout3n.col) v(xdut.xout3n.emitter) v(xdut.xout3n.emitter_)
+ v(xdut.xout3p.col) v(xdut.xout3p.emitter) v(xdut.xout3p.emitter_)

tran 0.5p $&tend 0 1p
write ramp.raw
.endc
.end
