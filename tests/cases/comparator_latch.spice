* ============================================================================
* comparator_latch.spice : behavioural latch with growth, kick and charge
* ============================================================================
* Written for tests/test_comparator_meta.py, test_comparator_kickback.py and
* test_comparator_current.py, which set the parameters offset, tau,
* kick_current, excursion_cap, toggle_cap and eval_current.
*
* While CLK is low, d follows v(INP, INN) - offset with a time constant of
* 0.2 ns. While CLK is high, d grows as exp(t / tau) until |d| reaches VDD,
* and x1, x2 = VDD / 2 -/+ d / 2. Once |d| passes VDD / 2, the state nodes qp
* and qn (50 fF each) move to the decision through 10 kOhm, the rising one
* charged from VDD, and they hold while CLK is low. OUTP and OUTN copy them.
* While CLK is high, kick_current flows into INP with the sign of d, and VDD
* supplies eval_current. INP couples through excursion_cap to a copy of CLK,
* which rises only while CLK is high, and through toggle_cap to qp.

.subckt adc_comparator INP INN CLK OUTP OUTN VDD VSS

* Evaluation flag and a copy of CLK
BON  on    VSS   v = v(CLK, VSS) > v(VDD, VSS) / 2 ? 1 : 0
BCLK copy  VSS   v = v(VDD, VSS) * min(max(2 * v(CLK, VSS) / v(VDD, VSS) - 1, 0), 1)

* Latch difference
CD   d     VSS   1p
RD   d     VSS   1T
BD   VSS   d     i = v(on) > 0.5 ? (abs(v(d, VSS)) < v(VDD, VSS) ? v(d, VSS) * 1p / tau : 0) : (v(INP, INN) - offset - v(d, VSS)) * 1p / 0.2n
BX1  x1    VSS   v = v(VDD, VSS) / 2 - v(d, VSS) / 2
BX2  x2    VSS   v = v(VDD, VSS) / 2 + v(d, VSS) / 2

* State nodes
CQP  qp    VSS   50f
CQN  qn    VSS   50f
RQP  qp    VSS   1T
RQN  qn    VSS   1T
BUP  VDD   qp    i = v(on) * (v(d, VSS) > v(VDD, VSS) / 2 ? 1 : 0) * v(VDD, qp) / 10k
BDP  qp    VSS   i = v(on) * (v(d, VSS) < -v(VDD, VSS) / 2 ? 1 : 0) * v(qp, VSS) / 10k
BUN  VDD   qn    i = v(on) * (v(d, VSS) < -v(VDD, VSS) / 2 ? 1 : 0) * v(VDD, qn) / 10k
BDN  qn    VSS   i = v(on) * (v(d, VSS) > v(VDD, VSS) / 2 ? 1 : 0) * v(qn, VSS) / 10k
BOP  OUTP  VSS   v = v(qp, VSS)
BOM  OUTN  VSS   v = v(qn, VSS)

* Supply, kick and couplings
BEV  VDD   VSS   i = v(on) * eval_current
BK   VSS   INP   i = v(on) * (v(d, VSS) > 0 ? 1 : -1) * kick_current
CE   INP   copy  {excursion_cap}
CT   INP   qp    {toggle_cap}

.ends adc_comparator
