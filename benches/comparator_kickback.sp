comparator_kickback
*******************************************************************************
* comparator_kickback.sp
* Kickback of the comparator onto a floating top plate
*******************************************************************************

*==============================================================================
* Circuit
*==============================================================================

.include build/spice/adc_bias.param
.csparam pin_lsb = {pin_lsb}
.param preset = 0
.param level  = 0

* Supply and reference input
VDD   vdd    0      {vdd}
VINN  inn    0      {vcm}

* Top plate
* A stand-in for the 64 units of 9 um2, the smallest of the study's range,
* whose bottom plates sit on a low-impedance reference. The design point's
* plate is larger, so its kicks are smaller. An ideal conductance holds
* the plate at preset for the first decision, steps to level in the reset
* phase before the second, and opens 7 ns before the second CLK edge, so that
* the plate is charged while the cell runs and floats from then on.
VBOT  bottom 0      {vrefn}
CTOP  inp    bottom 0.9p
VHOLD hold   0      pwl(0 {vcm + preset} 33n {vcm + preset} 34n {vcm + level})
VGATE gate   0      pwl(0 1 39n 1 40n 0)
BHOLD inp    hold   i = v(inp, hold) * 10m * v(gate)

* Clock
.include benches/parts/clock.inc

* Comparator and loads
XDUT  inp    inn    clk   outp  outn  vdd  0  adc_comparator
COUTP outp   0      5f
COUTN outn   0      5f

.option reltol=1e-4

.control
set num_threads = 1

*==============================================================================
* Settings
*==============================================================================

* Stand-ins for the slice
* pin_lsb is the 10-bit LSB at VIN through the least attenuation of the Cp
* budget, from the bias file.

let input       = 2 * pin_lsb
let preset_size = 10m
let bracket     = 40m
let resolution  = 20u
let decisions   = 20
let max_step    = 200p
let sample      = 0.5n

* The search run ends just before the second CLK fall, the kick runs just
* after the CLK edge that follows the last floating decision.
let search_stop = 62n
let kick_stop   = 15.625n + (decisions + 1) * 31.25n + 1n

echo "record settings $&input $&pin_lsb $&preset_size $&bracket $&resolution $&decisions"

*==============================================================================
* Trip point of the floating plate
*==============================================================================

* The first decision is held at the negative preset, and the bisection
* finds the level above which the first floating decision is positive.
let start = -preset_size
.include benches/parts/bisect_open.inc
  alterparam preset = $&start
  alterparam level = $&trial
  reset
  tran 10p $&search_stop 0 $&max_step

  * Decision
  let supply     = v(vdd)[0]
  let difference = v(outp) - v(outn)
  let decision   = 0
  meas tran decision find difference at=$&search_stop
  set decision_value = "$&decision"
  set supply_value   = "$&supply"
  destroy all
  let positive = $decision_value gt 0
  echo "record step $&trial $decision_value"
.include benches/parts/bisect_close.inc
echo "record supply $supply_value"
echo "record trip $&trip $&below $&above $&bracketed"

*==============================================================================
* Floating decisions of both senses
*==============================================================================

* Each run holds its first decision at the preset of the other sense, so
* that the first floating decision toggles the outputs and the others do not.
let k = 0
while bracketed and (k lt 2)
  let sense = 1 - 2 * k
  let start = -sense * preset_size
  let trial = trip + sense * input
  alterparam preset = $&start
  alterparam level = $&trial
  reset
  tran 10p $&kick_stop 0 $&max_step

  * Each decision's plate voltage just before its CLK edge and just before
  * the next, the peak excursion between them, and the outputs just before
  * the next edge. The plate is read against the level it was charged to,
  * because echo prints six digits.
  let half       = v(vdd)[0] / 2
  let difference = v(outp) - v(outn)
  let plate      = v(inp) - v(inn) - trial
  echo "record run $&sense $&trial"
  let n = 2
  while n le decisions + 1
    let next = n + 1
    let edge      = -1
    let next_edge = -1
    meas tran edge      when v(clk)=$&half rise=$&n
    meas tran next_edge when v(clk)=$&half rise=$&next
    let before_time = edge - sample
    let after_time  = next_edge - sample
    let before   = 0
    let after    = 0
    let top      = 0
    let bottom   = 0
    let decision = 0
    meas tran before   find plate at=$&before_time
    meas tran after    find plate at=$&after_time
    meas tran top      max  plate from=$&edge to=$&after_time
    meas tran bottom   min  plate from=$&edge to=$&after_time
    meas tran decision find difference at=$&after_time
    echo "record kick $&sense $&n $&before $&after $&top $&bottom $&decision"
    let n = n + 1
  end
  destroy all

  let k = k + 1
end

echo "bench complete"
.endc

.end
