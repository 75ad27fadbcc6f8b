comparator_decision
*******************************************************************************
* comparator_decision.sp
* Strong-arm decision time, tail current and charge
* Run from a folder holding the kit's .spiceinit:
*   ngspice -b [-D netlist=/absolute/path.spice] path/to/tools/comparator_decision.sp
*******************************************************************************

.control
set num_threads = 1

*==============================================================================
* Corners and stimulus
*==============================================================================

set conditions = ( tt      ss_hot  ff_cold )
set corners    = ( mos_tt  mos_ss  mos_ff  )
set temps      = ( 27      125     -40     )
set supplies   = ( 1.20    1.08    1.32    )

* Each corner runs the two signed inputs, seven bisection steps of the
* reversal level and the two inputs just beyond that level.
set labels     = ( plus minus search search search search search search search reversal_plus reversal_minus )
set signs      = ( 1    -1    1      1      1      1      1      1      1      1             -1             )

let vcm        = 0.45
let dv         = 0.176m
let preset     = 10m
let ceiling    = 2.56m
let period     = 31.25n
let window     = 1n
let settle     = 15n
let lsb        = 0.8 / 1024
let attenuation              = 0.9
let decisions_per_conversion = 27
let cycles_per_conversion    = 32

* Keep file names in case-sensitive variables, because circbyline
* lowercases its line and the kit's file name is mixed case.
setcs libfile = cornerMOSlv.lib
if $?netlist
  setcs dutfile = $netlist
else
  setcs dutfile = $inputdir/../build/spice/adc_comparator.spice
end

* Device current key
set ids_key = [ids]

echo "stimulus_definition = d_osc clock of 32 MHz, CLK low at t = 0, first decision at VCM -/+ 10 mV opposite to the measured one, INP steps at 38 ns, second decision measured"
echo "edge_definition = second CLK rise through VDD / 2"
echo "t_decide_definition = CLK edge to the first of OUTP or OUTN rising through VDD / 2, 5 fF on each output, none if neither output toggles"
echo "decision_ok_definition = OUTP high and OUTN low at the CLK fall for dv = +0.176 mV, the reverse for dv = -0.176 mV"
echo "hysteresis_definition = smallest input beyond VCM that reverses the previous decision, bisected to 20 uV, half the hysteresis width, LSB at VIN through the attenuation 0.9"
echo "t_decide_reversal_definition = t_decide for an input of the reversal level plus 0.176 mV, signed"
echo "t1_definition = CLK edge to v(xdut.p1) falling through VDD - 0.4 V, a proxy for a fall of one latch NMOS threshold"
echo "tx_definition = CLK edge to the first of v(xdut.x1) or v(xdut.x2) falling through VDD - 0.1 V"
echo "i_tail_definition = mean PSP op-point ids of the tail halves xdut.xmt1 and xdut.xmt2 together over 1 ns from the CLK edge, mean of the two runs at +/-0.176 mV"
echo "charge_definition = VDD charge from the CLK edge to the next CLK edge in the reversal runs, outputs toggling, clock pin charge excluded"
echo "i_conversion_definition = i_vdd x 27 / 32, 27 decisions in a 1 us conversion"
echo "reset_definition = latest return of x1, x2, p1, p2 to VDD - 10 mV after the second CLK fall, both runs at +/-0.176 mV, tt only"

*==============================================================================
* Runs
*==============================================================================

let c = 1
while c le 3
  set condition = $conditions[$&c]
  let supply    = $supplies[$&c]
  let half      = supply / 2
  let lower     = 0
  let upper     = ceiling
  let reversed  = 0
  set times     = ( 0 )
  set toggles   = ( 0 )

  let r = 1
  while r le 11
    set label = $labels[$&r]
    let sign  = $signs[$&r]
    if r le 2
      let level = sign * dv
    else
      if r le 9
        let level = (lower + upper) / 2
      else
        let level = sign * (upper + dv)
      end
    end
    let first  = vcm - sign * preset
    let second = vcm + level

    * Circuit of one run
    * The input steps in the middle of the low clock phase, well away from
    * any bridge event.
    circbyline comparator_decision $condition $label
    circbyline .lib $libfile $corners[$&c]
    circbyline .include $dutfile
    circbyline VDD  vdd  0    $&supply
    circbyline VCTL ctl  0    0
    circbyline VINN inn  0    $&vcm
    circbyline VINP inp  0    pwl(0 $&first 38n $&first 39n $&second)
    circbyline AOSC ctl  clkd oscillator
    circbyline ABRG [clkd] [clk] bridge
    circbyline .model oscillator d_osc(cntl_array=[-1 1] freq_array=[32e6 32e6] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
    circbyline .model bridge dac_bridge(out_low=0 out_high=$&supply out_undef=$&half t_rise=100p t_fall=100p)
    circbyline XDUT inp  inn  clk  outp outn vdd  0 adc_comparator
    circbyline CP   outp 0    5f
    circbyline CN   outn 0    5f
    circbyline .end
    option temp=$temps[$&c]

    * A maximum step is set because the PWL corners otherwise leave a
    * later bridge event with a timestep too small.
    save all @n.xdut.xmt1.nsg13_lv_nmos$ids_key @n.xdut.xmt2.nsg13_lv_nmos$ids_key
    tran 10p 80n 0 20p

    * Edges
    meas tran edge      when v(clk)=$&half rise=2
    meas tran fall      when v(clk)=$&half fall=2
    meas tran next_edge when v(clk)=$&half rise=3

    * Decision
    * Failed measurements keep the preset value below.
    let rise_outp = 1
    let rise_outn = 1
    meas tran rise_outp  when v(outp)=$&half rise=1 td=$&edge
    meas tran rise_outn  when v(outn)=$&half rise=1 td=$&edge
    meas tran level_outp find v(outp) at=$&fall
    meas tran level_outn find v(outn) at=$&fall
    if rise_outp lt rise_outn
      let decide = rise_outp - edge
      let winner = 1
    else
      let decide = rise_outn - edge
      let winner = -1
    end
    let toggled = decide lt period / 2
    let correct = (sign * (level_outp - level_outn) gt half)
    let correct = correct and (not toggled or (winner eq sign))

    * Integration
    let threshold_p1 = supply - 0.4
    let threshold_x  = supply - 0.1
    let t1           = 1
    let fall_x1      = 1
    let fall_x2      = 1
    meas tran t1      when v(xdut.p1)=$&threshold_p1 fall=1 td=$&edge
    meas tran fall_x1 when v(xdut.x1)=$&threshold_x  fall=1 td=$&edge
    meas tran fall_x2 when v(xdut.x2)=$&threshold_x  fall=1 td=$&edge
    let t1 = t1 - edge
    if fall_x1 lt fall_x2
      let tx = fall_x1 - edge
    else
      let tx = fall_x2 - edge
    end

    * Tail current and charge
    let tail       = @n.xdut.xmt1.nsg13_lv_nmos$ids_key + @n.xdut.xmt2.nsg13_lv_nmos$ids_key
    let window_end = edge + window
    meas tran tail_charge   integ tail       from=$&edge to=$&window_end
    meas tran supply_charge integ vdd#branch from=$&edge to=$&next_edge
    let tail_current = tail_charge / window
    let charge       = -supply_charge

    * Results of one run
    set correct_$label = "$&correct"
    set t1_$label      = "$&t1"
    set tx_$label      = "$&tx"
    set tail_$label    = "$&tail_current"
    set charge_$label  = "$&charge"
    if (r le 2) or (r ge 10)
      set times   = ( $times $&decide )
      set toggles = ( $toggles $&toggled )
    end

    * Reset
    * A node that never leaves the band keeps a return time of zero.
    if (c eq 1) and (r le 2)
      let settle_end  = fall + settle
      let band        = supply - 0.01
      let worst_time  = 0
      let worst_error = 0
      foreach node xdut.x1 xdut.x2 xdut.p1 xdut.p2
        let back = fall
        meas tran back  when v($node)=$&band rise=1 td=$&fall
        meas tran level find v($node) at=$&settle_end
        if back - fall gt worst_time
          let worst_time = back - fall
        end
        if supply - level gt worst_error
          let worst_error = supply - level
        end
      end
      set reset_time_$label  = "$&worst_time"
      set reset_error_$label = "$&worst_error"
    end

    destroy all
    remcirc

    * Reversal search
    if (r ge 3) and (r le 9)
      if $correct_search
        let upper    = level
        let reversed = 1
      else
        let lower = level
      end
    end

    let r = r + 1
  end

  *============================================================================
  * Figures of one corner
  *============================================================================

  let decision   = $correct_plus and $correct_minus
  let t1_plus    = floor($t1_plus * 1e12 + 0.5) / 1000
  let t1_minus   = floor($t1_minus * 1e12 + 0.5) / 1000
  let tx_plus    = floor($tx_plus * 1e12 + 0.5) / 1000
  let tx_minus   = floor($tx_minus * 1e12 + 0.5) / 1000
  let tail       = ($tail_plus + $tail_minus) / 2
  let charge     = ($charge_reversal_plus + $charge_reversal_minus) / 2
  let current    = charge / period
  let conversion = current * decisions_per_conversion / cycles_per_conversion
  let energy     = charge * supply

  * Decision times
  * Only decisions that toggle an output have a time, and every one of
  * them must meet the half clock.
  set timed    = ( none plus minus reversal_plus reversal_minus )
  let budget   = 1
  let measured = 0
  let k = 2
  while k le 5
    set label = $timed[$&k]
    if $toggles[$&k]
      let decide    = $times[$&k]
      let decide_ns = floor(decide * 1e12 + 0.5) / 1000
      echo $condition{.}t_decide_$label{_}ns = $&decide_ns
      let measured = measured + 1
      if decide ge period / 2
        let budget = 0
      end
    else
      echo $condition{.}t_decide_$label{_}ns = none
    end
    let k = k + 1
  end
  let budget = budget and (measured gt 0)

  echo $condition{.}decision_ok = $&decision
  if reversed
    let hysteresis_mv  = floor(upper * 1e5 + 0.5) / 100
    let hysteresis_lsb = floor(upper / (lsb * attenuation) * 100 + 0.5) / 100
    echo $condition{.}hysteresis_mv = $&hysteresis_mv
    echo $condition{.}hysteresis_lsb = $&hysteresis_lsb
  else
    echo $condition{.}hysteresis_mv = above 2.56
  end
  echo $condition{.}half_clock_ok = $&budget

  let tail_ua       = floor(tail * 1e8 + 0.5) / 100
  let charge_fc     = floor(charge * 1e17 + 0.5) / 100
  let current_ua    = floor(current * 1e8 + 0.5) / 100
  let conversion_ua = floor(conversion * 1e8 + 0.5) / 100
  let energy_fj     = floor(energy * 1e17 + 0.5) / 100

  echo $condition{.}t1_plus_ns = $&t1_plus
  echo $condition{.}t1_minus_ns = $&t1_minus
  echo $condition{.}tx_plus_ns = $&tx_plus
  echo $condition{.}tx_minus_ns = $&tx_minus
  echo $condition{.}i_tail_ua = $&tail_ua
  echo $condition{.}charge_fc = $&charge_fc
  echo $condition{.}i_vdd_ua = $&current_ua
  echo $condition{.}i_conversion_ua = $&conversion_ua
  echo $condition{.}energy_fj = $&energy_fj

  if c eq 1
    let reset_time  = $reset_time_plus
    let reset_error = $reset_error_plus
    if $reset_time_minus gt reset_time
      let reset_time = $reset_time_minus
    end
    if $reset_error_minus gt reset_error
      let reset_error = $reset_error_minus
    end
    let reset_ok = (reset_time lt settle) and (reset_error le 0.01)
    let reset_ns = floor(reset_time * 1e12 + 0.5) / 1000
    let reset_mv = floor(reset_error * 1e5 + 0.5) / 100
    echo $condition{.}reset_ns = $&reset_ns
    echo $condition{.}reset_error_mv = $&reset_mv
    echo $condition{.}reset_ok = $&reset_ok
  end

  let c = c + 1
end
.endc

.end
