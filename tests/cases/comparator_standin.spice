* ============================================================================
* comparator_standin.spice : ideal clocked comparator with a set offset
* ============================================================================
* Written for tests/test_comparator_trip.py. OUTP is high while CLK is high and
* INP - INN exceeds the parameter offset, OUTN while CLK is high and it does
* not; both are low while CLK is low. It draws nothing from VDD. Each output
* leaves through 100 kOhm, so with the bench's 5 fF it crosses VDD / 2 at
* ln 2 x 0.5 ns = 0.347 ns after the CLK edge.

.subckt adc_comparator INP INN CLK OUTP OUTN VDD VSS
BP  p    VSS  v = v(VDD, VSS) * (v(CLK, VSS) > v(VDD, VSS) / 2 ? 1 : 0) * (v(INP, INN) > offset ? 1 : 0)
BN  n    VSS  v = v(VDD, VSS) * (v(CLK, VSS) > v(VDD, VSS) / 2 ? 1 : 0) * (v(INP, INN) > offset ? 0 : 1)
RP  p    OUTP 100k
RN  n    OUTN 100k
.ends adc_comparator
