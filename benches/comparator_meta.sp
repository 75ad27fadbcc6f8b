comparator_meta
*******************************************************************************
* comparator_meta.sp
* Regeneration time constant and metastability of the comparator
*******************************************************************************

*==============================================================================
* Circuit
*==============================================================================

.include build/spice/adc_bias.param
.csparam pin_lsb = {pin_lsb}
.param preset = 0
.param level  = 0

* Supply and inputs
* INP holds preset for the first decision and steps to level in the reset
* phase before the second, which is the measured one.
VDD   vdd   0     {vdd}
VINN  inn   0     {vcm}
VINP  inp   0     pwl(0 {vcm + preset} 38n {vcm + preset} 39n {vcm + level})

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

* Stand-ins for the slice
* pin_lsb is the 10-bit LSB at VIN through the least attenuation of the Cp
* budget, from the bias file.

let overdrive   = pin_lsb / 4
let preset_size = 10m
let bracket     = 2m
let resolution  = 1u
let max_step    = 200p

* The run ends just before the second CLK fall at 62.5 ns, so that the
* measured decision is the last regeneration of the waveform.
let stop        = 62n

* Levels of |v(x1) - v(x2)|, 1 mV to 512 mV in octaves
let gap_levels  = vector(10)
let m = 0
while m lt 10
  let gap_levels[m] = 1m * 2^m
  let m = m + 1
end

echo "record settings $&overdrive $&pin_lsb $&preset_size $&bracket $&resolution"

*==============================================================================
* Trip point after a decision of the other sense
*==============================================================================

* For each sense the first decision is at the preset of the other sense,
* and the bisection finds the level above which the second decision is
* positive.
let k = 0
while k lt 2
  let sense = 1 - 2 * k
  let start = -sense * preset_size
.include benches/parts/bisect_open.inc
    alterparam preset = $&start
    alterparam level = $&trial
    reset
    tran 10p $&stop 0 $&max_step

    * Decision
    let difference = v(outp) - v(outn)
    let decision   = 0
    meas tran decision find difference at=$&stop
    set decision_value = "$&decision"
    destroy all
    let positive = $decision_value gt 0
    echo "record step $&sense $&trial $decision_value"
.include benches/parts/bisect_close.inc
  echo "record trip $&sense $&trip $&below $&above $&bracketed"

  *============================================================================
  * Decision at 0.25 LSB beyond the trip point
  *============================================================================

  if bracketed
    let trial = trip + sense * overdrive
    alterparam preset = $&start
    alterparam level = $&trial
    reset
    tran 10p $&stop 0 $&max_step

    * Edge, resolution and first output edge
    * The decision is resolved when the winning output is high and the
    * other low, because a toggling decision drives both outputs high
    * until the latch resolves.
    let supply = v(vdd)[0]
    let half   = supply / 2
    let signed = sense * (v(outp) - v(outn))
    let gap    = abs(v(xdut.x1) - v(xdut.x2))
    let edge     = -1
    let resolved = -1
    let first    = -1
    meas tran edge     when v(clk)=$&half rise=2
    meas tran resolved when signed=$&half rise=1 td=$&edge
    if sense gt 0
      meas tran first when v(outp)=$&half rise=1 td=$&edge
    else
      meas tran first when v(outn)=$&half rise=1 td=$&edge
    end
    echo "record meta $&sense $&trial $&overdrive $&supply $&edge $&resolved $&first"

    * Growth of the latch difference
    * The last rise through each level belongs to the measured decision,
    * because the run ends before the next reset.
    let m = 0
    while m lt 10
      let gap_level = gap_levels[m]
      let crossing  = -1
      meas tran crossing when gap=$&gap_level rise=last
      echo "record growth $&sense $&gap_level $&crossing"
      let m = m + 1
    end

    * Waveform for the hand check
    set wr_singlescale
    set wr_vecnames
    option numdgt=12
    if sense gt 0
      wrdata meta_plus.txt v(clk) v(xdut.x1) v(xdut.x2) v(outp) v(outn)
    else
      wrdata meta_minus.txt v(clk) v(xdut.x1) v(xdut.x2) v(outp) v(outn)
    end
    destroy all
  end

  let k = k + 1
end

echo "bench complete"
.endc

.end
