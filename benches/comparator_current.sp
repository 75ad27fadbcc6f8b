comparator_current
*******************************************************************************
* comparator_current.sp
* Supply charge of the comparator over a toggling decision pattern
*******************************************************************************

*==============================================================================
* Circuit
*==============================================================================

.include build/spice/adc_bias.param
.param amplitude = 1.40625m

* Supply and inputs
* INP is 2 LSB at VIN (1.406 mV at the pins) above or below VCM in the
* pattern + + - - from the second decision on, so that the outputs toggle on
* every other decision. It changes 5 ns after a CLK fall, away from any
* bridge event.
VDD   vdd   0     {vdd}
VINN  inn   0     {vcm}
VINP  inp   0     pulse({vcm - amplitude} {vcm + amplitude} 36.25n 1n 1n 61.5n 125n)

* Clock
.include benches/parts/clock.inc

* Comparator and loads
XDUT  inp   inn   clk   outp  outn  vdd  0  adc_comparator
COUTP outp  0     5f
COUTN outn  0     5f

.option reltol=1e-4

.control
set num_threads = 1

*==============================================================================
* Settings
*==============================================================================

let decisions                = 17
let decisions_per_conversion = 27
let conversion_time          = 1u
let max_step                 = 200p
let sample                   = 0.5n
let stop                     = 15.625n + decisions * 31.25n + 1n

echo "record settings $&decisions $&decisions_per_conversion $&conversion_time"

*==============================================================================
* Decisions
*==============================================================================

tran 10p $&stop 0 $&max_step

* Each decision's input at its CLK edge, its VDD charge from its edge to the
* next, and the outputs just before the next edge. The bridge drives the CLK
* pin, so its charge is not in the VDD charge.
let half       = v(vdd)[0] / 2
let difference = v(outp) - v(outn)
let input      = v(inp) - v(inn)
let n = 1
while n le decisions
  let next = n + 1
  let edge          = -1
  let next_edge     = -1
  meas tran edge      when v(clk)=$&half rise=$&n
  meas tran next_edge when v(clk)=$&half rise=$&next
  let read_time     = next_edge - sample
  let level         = 0
  let supply_charge = 0
  let decision      = 0
  meas tran level         find input at=$&edge
  meas tran supply_charge integ i(vdd) from=$&edge to=$&next_edge
  meas tran decision      find difference at=$&read_time
  echo "record decision $&n $&level $&supply_charge $&decision $&half"
  let n = n + 1
end

echo "bench complete"
.endc

.end
