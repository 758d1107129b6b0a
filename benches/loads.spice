* Sagvane output load

* SAR ADC sampling capacitors
XCloadp outp 0 cap_cmim w=51.6u l=51.6u m=1
XCloadn outn 0 cap_cmim w=51.6u l=51.6u m=1
