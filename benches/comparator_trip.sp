comparator_trip
*******************************************************************************
* comparator_trip.sp
* Trip point, decision time and charge of the comparator
*******************************************************************************

*==============================================================================
* Circuit
*==============================================================================

.include build/spice/adc_bias.param
.param overdrive = 0
.param preset    = 0

* Supply and inputs
* INP holds preset for the first decision and steps to overdrive in the
* reset phase before the second. The bisection runs set both equal.
VDD   vdd   0     {vdd}
VINN  inn   0     {vcm}
VINP  inp   0     pwl(0 {vcm + preset} 38n {vcm + preset} 39n {vcm + overdrive})

* Clock
.include benches/parts/clock.inc

* Comparator and loads
XDUT  inp   inn   clk   outp  outn  vdd  0  adc_comparator
COUTP outp  0     5f
COUTN outn  0     5f

.control
set num_threads = 1

*==============================================================================
* Search settings
*==============================================================================

let bracket                  = 20m
let resolution               = 10u
let beyond                   = 0.1m
let decisions_per_conversion = 27
let conversion_time          = 1u

echo "record settings $&bracket $&resolution $&beyond $&decisions_per_conversion $&conversion_time"

* Bisection state
* The low edge is the lowest input whose second and third decisions are
* not both low, the high edge the highest input whose are not both high.
* Between the edges the decisions alternate, since the previous decision
* moves the trip point. trip_mv is the middle of the edges, memory_mv half
* their distance.
let low_below  = -bracket
let low_above  = bracket
let high_below = -bracket
let high_above = bracket
let bracketed  = 1
let ordered    = 1
let steps      = 0

*==============================================================================
* Bisection on repeated decisions
*==============================================================================

* Runs 1 and 2 are the ends of the bracket, the others bisect the wider
* of the two edges' intervals.
let r = 1
let searching = 1
while searching
  if r eq 1
    let level = bracket
  else
    if r eq 2
      let level = -bracket
    else
      if (low_above - low_below) gt (high_above - high_below)
        let level = (low_below + low_above) / 2
      else
        let level = (high_below + high_above) / 2
      end
    end
  end

  * Three decisions at a static input
  * Keep the maximum step at 20 ps, because the extracted trip point moves
  * with the step (0.06 mV at a 100 ps maximum).
  alterparam overdrive = $&level
  alterparam preset = $&level
  reset
  tran 10p 94n 0 20p

  * Decisions
  * Discard the first decision, which has no previous state.
  let half       = v(vdd)[0] / 2
  let difference = v(outp) - v(outn)
  meas tran fall_second when v(clk)=$&half fall=2
  meas tran fall_third  when v(clk)=$&half fall=3
  let read_second = fall_second - 0.5n
  let read_third  = fall_third - 0.5n
  meas tran second find difference at=$&read_second
  meas tran third  find difference at=$&read_third
  set second_value = "$&second"
  set third_value  = "$&third"
  set half_value   = "$&half"
  destroy all
  echo "record step $&level $second_value $third_value $half_value"
  let all_high = ($second_value gt 0) and ($third_value gt 0)
  let all_low  = ($second_value lt 0) and ($third_value lt 0)

  * Bracket ends
  if (r eq 1) and not all_high
    let bracketed = 0
  end
  if (r eq 2) and not all_low
    let bracketed = 0
  end

  * Edge intervals
  * A run narrows each interval that its input lies in.
  if r ge 3
    if all_low and (level gt low_below)
      let low_below = level
    end
    if not all_low and (level lt low_above)
      let low_above = level
    end
    if all_high and (level lt high_above)
      let high_above = level
    end
    if not all_high and (level gt high_below)
      let high_below = level
    end
    let steps = steps + 1
  end
  if (low_below ge low_above) or (high_below ge high_above)
    let ordered = 0
  end

  let r = r + 1
  let wide = (low_above - low_below gt resolution) or (high_above - high_below gt resolution)
  let searching = bracketed and ordered and ((r le 2) or wide)
end

let low_edge  = (low_below + low_above) / 2
let high_edge = (high_below + high_above) / 2
let trip      = (low_edge + high_edge) / 2
let memory    = (high_edge - low_edge) / 2

*==============================================================================
* Decisions just beyond the trip point
*==============================================================================

* Each run first decides the other way at the bracket's distance, so that
* the output toggles in the measured second decision.
let k = 0
while bracketed and ordered and (k lt 2)
  let sign  = 1 - 2 * k
  let level = trip + sign * beyond
  let start = trip - sign * bracket
  alterparam overdrive = $&level
  alterparam preset = $&start
  reset
  tran 10p 79n 0 20p

  * Edges
  let half = v(vdd)[0] / 2
  meas tran edge      when v(clk)=$&half rise=2
  meas tran next_edge when v(clk)=$&half rise=3

  * Decision time and charge
  * The bridge drives the CLK pin, so its charge is not in the VDD charge.
  let output_edge   = -1
  let supply_charge = 1
  if sign gt 0
    meas tran output_edge when v(outp)=$&half rise=1 td=$&edge
  else
    meas tran output_edge when v(outn)=$&half rise=1 td=$&edge
  end
  meas tran supply_charge integ i(vdd) from=$&edge to=$&next_edge
  echo "record decide $&sign $&level $&edge $&output_edge $&supply_charge"
  destroy all

  let k = k + 1
end

echo "bench complete"

.endc

.end
