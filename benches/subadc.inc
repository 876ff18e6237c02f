* Sub-ADC load: 30 fF of pin wiring, then the 100 ohm switch into the 50 fF sampling capacitor
.subckt subadc pin adc vss
XCpin pin vss cap_cmim w=4.4u l=4.4u
XRsw pin adc vss rppd w=2u l=0.5u
XCs adc vss cap_cmim w=5.72u l=5.72u
.ends subadc
