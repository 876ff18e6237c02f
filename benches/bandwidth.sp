Disquad bandwidth testbench, nine tones at 400 mVppd
.param fin=1e9
.include $ROOT/benches/fixture.inc

.control
save v(inp) v(inn) v(adc0p) v(adc0n) v(adc1p) v(adc1n) v(adc2p) v(adc2n) v(adc3p) v(adc3n)

* None of the tones is a multiple of 8 GHz, where a channel sees DC or Nyquist. The top tones
* lie past the aggregate Nyquist rate on purpose, so the -3 dB point is bracketed at every corner.
let index = 0
foreach tone 1e9 13.125e9 21.125e9 25.125e9 29.125e9 33.125e9 37.125e9 41.125e9 45.125e9
  alterparam fin = $tone
  reset
  tran 0.25p 1.6n 0 0.5p
  set number = $&index
  wrdata record{$number}.txt v(inp)-v(inn) v(adc0p)-v(adc0n) v(adc1p)-v(adc1n) v(adc2p)-v(adc2n) v(adc3p)-v(adc3n)
  destroy
  let index = index + 1
end
.endc
.end
