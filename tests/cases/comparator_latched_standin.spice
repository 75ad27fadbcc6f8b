* ============================================================================
* comparator_latched_standin.spice : clocked comparator that holds its decision
* ============================================================================
* Written for tests/test_comparator_offset.py. While CLK is high the node q
* relaxes in 100 ps to VDD where INP - INN exceeds the parameter offset and to
* VSS where it does not, and while CLK is low q holds, as the SR latch of the
* cell holds its decision through the reset phase. OUTP follows q and OUTN its
* complement, each through 100 kOhm. It draws nothing from VDD.

.subckt adc_comparator INP INN CLK OUTP OUTN VDD VSS
BQ  VSS  q    i = 1m * (v(CLK, VSS) > v(VDD, VSS) / 2 ? 1 : 0) * ((v(INP, INN) > offset ? v(VDD, VSS) : 0) - v(q, VSS))
CQ  q    VSS  100f
RQ  q    VSS  1T
BP  p    VSS  v = v(q, VSS)
BN  n    VSS  v = v(VDD, VSS) - v(q, VSS)
RP  p    OUTP 100k
RN  n    OUTN 100k
.ends adc_comparator
