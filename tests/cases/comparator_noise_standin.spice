* ============================================================================
* comparator_noise_standin.spice : integrating comparator with set t1 and noise
* ============================================================================
* Written for tests/test_comparator_noise.py and test_comparator_trnoise.py.
* While clki (CLK itself) is high, p1 and p2 each lose standin_current plus or
* minus standin_gm times half the input less standin_offset, through the node
* tail. While it is low they are reset to VDD through 1 kOhm. x1 and x2 sit at
* VDD. The difference p2 - p1 is tracked until the common mode has fallen by
* standin_swing and then held, and OUTP is high while clki is high and the
* held difference is positive. The only noise is that of standin_noise in
* series with INP, so the input-referred density is 4 k T standin_noise.

.param standin_current = 50u
.param standin_gm      = 250u
.param standin_offset  = 0
.param standin_cap     = 100f
.param standin_swing   = 0.6
.param standin_noise   = 10k

.subckt adc_comparator INP INN CLK OUTP OUTN VDD VSS
EBUF  clki  VSS   CLK   VSS   1
BGATE gate  VSS   v = max(0, min(1, v(clki, VSS) / v(VDD, VSS)))
RIN   INP   sense {standin_noise}

* Input pair and tail
BI1   p1    tail  i = v(gate) * (standin_current + standin_gm * (v(sense, INN) - standin_offset) / 2)
BI2   p2    tail  i = v(gate) * (standin_current - standin_gm * (v(sense, INN) - standin_offset) / 2)
RT    tail  VSS   100   noisy=0
RO1   p1    tail  10Meg noisy=0
RO2   p2    tail  10Meg noisy=0

* Reset and integration capacitors
BR1   VDD   p1    i = (1 - v(gate)) * v(VDD, p1) / 1k
BR2   VDD   p2    i = (1 - v(gate)) * v(VDD, p2) / 1k
C1    p1    VSS   {standin_cap}
C2    p2    VSS   {standin_cap}
RX1   x1    VDD   10k   noisy=0
RX2   x2    VDD   10k   noisy=0

* Tracked and held difference
BRUN  run   VSS   v = max(0, min(1, ((v(p1, VSS) + v(p2, VSS)) / 2 - v(VDD, VSS) + standin_swing) / 10m))
BSH   VSS   held  i = 1m * v(run) * (v(p2, p1) - v(held, VSS))
CSH   held  VSS   1f
RSH   held  VSS   1G    noisy=0

* Decision
BOP   OUTP  VSS   v = v(VDD, VSS) * v(gate) * (0.5 + 0.5 * tanh(v(held, VSS) * 1e5))
BON   OUTN  VSS   v = v(VDD, VSS) * v(gate) * (0.5 - 0.5 * tanh(v(held, VSS) * 1e5))
.ends adc_comparator
