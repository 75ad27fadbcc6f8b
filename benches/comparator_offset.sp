comparator_offset
*******************************************************************************
* comparator_offset.sp
* Comparator offset by a search register, one transient
*******************************************************************************

*==============================================================================
* Settings
*==============================================================================

* Stand-ins of the slice: pin_lsb is the 10-bit LSB at VIN through the least
* attenuation of the Cp budget, from the bias file.
.include build/spice/adc_bias.param
.param bracket   = {25 * pin_lsb}
.param period    = 31.25n
.param searches  = 6
.param max_step  = 200p

.csparam period    = {period}
.csparam decisions = {searches + 3}
.csparam max_step  = {max_step}

.option reltol = 1e-4

*==============================================================================
* Circuit
*==============================================================================

* Supply and inputs
* INP is VCM plus the register x, so VINP - VINN is v(x).
VDD   vdd   0     {vdd}
VINN  inn   0     {vcm}
EINP  inp   inn   x     0     1

* Clock
.include benches/parts/clock.inc

* Comparator and loads
XDUT  inp   inn   clk   outp  outn  vdd  0  adc_comparator
COUTP outp  0     5f
COUTN outn  0     5f

*==============================================================================
* Search register
*==============================================================================

* Step after decision n
* +bracket, -2 bracket and +bracket after decisions 1 to 3, so that decisions
* 2 and 3 are taken at the bracket ends and decision 4 at 0, then
* bracket / 2^(n - 3) against the sign of decision n.
BSTEP step  0     v = (floor(time / {period}) == 1) * {bracket}
+                   - (floor(time / {period}) == 2) * {2 * bracket}
+                   + (floor(time / {period}) == 3) * {bracket}
+                   - (floor(time / {period}) >= 4) * {bracket} / pow(2, floor(time / {period}) - 3)
+                     * sgn(v(outp) - v(outn))

* Windows of each reset phase, A from 1.5 ns to 5.5 ns after the CLK fall
* and B from 6.5 ns to 10.5 ns
VWA   wa    0     pulse(0 1 {period + 1.5n} 0.5n 0.5n 3.5n {period})
VWB   wb    0     pulse(0 1 {period + 6.5n} 0.5n 0.5n 3.5n {period})

* Master m and register x
* In window A the master relaxes to x plus the step, and in window B x relaxes
* to the master, each with a 100 ps time constant held for 3.5 ns. Outside
* its window each node holds its charge. The steps are exact because they are
* set and not integrated: a node leaves its window at its target within
* exp(-35) of the step, and the 1 TOhm leak that the operating point needs
* moves a held 17.6 mV by 5 nV in the run.
BM    0     m     i = 10m * v(wa) * (v(x) + v(step) - v(m))
CM    m     0     1p
RM    m     0     1T
BX    0     x     i = 10m * v(wb) * (v(m) - v(x))
CX    x     0     1p
RX    x     0     1T

.control
set num_threads = 1

*==============================================================================
* Transient
*==============================================================================

let stop = decisions * period + 0.75n
tran 10p $&stop 0 $&max_step

* The run must reach its end, or no record is written.
let reached = time[length(time) - 1]
if reached lt stop - 1p
  echo "transient ended at $&reached of $&stop"
  quit 1
end

*==============================================================================
* Decisions
*==============================================================================

* Each decision is read 0.5 ns before its CLK fall, and x also at the CLK
* rise that starts it, to show that x held through the evaluation.
let half       = v(vdd)[0] / 2
let input      = v(inp) - v(inn)
let difference = v(outp) - v(outn)
let k = 1
while k le decisions
  meas tran rise_edge when v(clk)=$&half rise=$&k > /dev/null
  meas tran fall_edge when v(clk)=$&half fall=$&k > /dev/null
  let read_edge = rise_edge - 0.1n
  let read_end  = fall_edge - 0.5n
  meas tran input_edge find input at=$&read_edge > /dev/null
  meas tran input_end  find input at=$&read_end > /dev/null
  meas tran decided    find difference at=$&read_end > /dev/null
  let high = decided gt 0
  echo "record edge $&k $&input_edge"
  echo "record decision $&k $&input_end $&high"
  let k = k + 1
end

echo "bench complete"
.endc

.end
