* Sagvane output load

* Load each output with a SAR ADC sampling capacitor
XCloadp outp 0 cap_cmim w=51.6u l=51.6u m=1
XCloadn outn 0 cap_cmim w=51.6u l=51.6u m=1
