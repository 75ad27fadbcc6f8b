comparator_decision
*******************************************************************************
* comparator_decision.sp
* Strong-arm decision time, tail current and charge
* Run: ngspice -b comparator_decision.sp, from a folder holding the kit's
* .spiceinit (add -D netlist=/absolute/path.spice for another netlist)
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

set polarities = ( pos  neg )
set signs      = ( 1    -1  )

let vcm     = 0.45
let dv      = 0.176m
let period  = 31.25n
let window  = 1n
let settle  = 15n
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

* Op-point keys
set ids_key = [ids]

echo "stimulus_definition = d_osc clock of 32 MHz, CLK low at t = 0, INP at VCM - dv for the first decision and VCM + dv for the second and third, dv signed by the run"
echo "edge_definition = second CLK rise through VDD / 2, the first decision only sets the SR latch opposite to the measured one"
echo "t_decide_definition = CLK edge to the first of OUTP or OUTN rising through VDD / 2, 5 fF on each output"
echo "t1_definition = CLK edge to v(xdut.p1) falling through VDD - 0.4 V, a proxy for a fall of one latch NMOS threshold"
echo "tx_definition = CLK edge to the first of v(xdut.x1) or v(xdut.x2) falling through VDD - 0.1 V"
echo "i_tail_definition = mean PSP op-point ids of xdut.xmt over 1 ns from the CLK edge, mean of both runs"
echo "charge_definition = VDD charge from the CLK edge to the next CLK edge, outputs toggling, mean of both runs, clock pin charge excluded"
echo "i_conversion_definition = i_vdd x 27 / 32, 27 decisions in a 1 us conversion"
echo "reset_definition = latest return of x1, x2, p1, p2 to VDD - 10 mV after the second CLK fall, both runs, tt only"

*==============================================================================
* Runs
*==============================================================================

let c = 1
while c le 3
  set condition = $conditions[$&c]
  let supply    = $supplies[$&c]
  let half      = supply / 2

  let r = 1
  while r le 2
    set polarity = $polarities[$&r]
    let sign     = $signs[$&r]
    let first    = vcm - sign * dv
    let second   = vcm + sign * dv

    * Circuit of one run
    * The input steps in the middle of the low clock phase, well away from
    * any bridge event.
    circbyline comparator_decision $condition $polarity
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
    save all @n.xdut.xmt.nsg13_lv_nmos$ids_key
    tran 10p 80n 0 20p

    * Edges
    meas tran edge      when v(clk)=half rise=2
    meas tran fall      when v(clk)=half fall=2
    meas tran next_edge when v(clk)=half rise=3

    * Decision
    * Failed measurements keep the preset value below.
    let rise_p = 1
    let rise_n = 1
    meas tran rise_p when v(outp)=half rise=1 td=edge
    meas tran rise_n when v(outn)=half rise=1 td=edge
    meas tran level_p find v(outp) at=fall
    meas tran level_n find v(outn) at=fall
    if rise_p lt rise_n
      let decide = rise_p - edge
      let winner = 1
    else
      let decide = rise_n - edge
      let winner = -1
    end
    let correct = (winner eq sign) and (sign * (level_p - level_n) gt half) and (decide lt period / 2)

    * Integration
    let t1 = 1
    let drop_1 = 1
    let drop_2 = 1
    meas tran t1     when v(xdut.p1)=supply-0.4 fall=1 td=edge
    meas tran drop_1 when v(xdut.x1)=supply-0.1 fall=1 td=edge
    meas tran drop_2 when v(xdut.x2)=supply-0.1 fall=1 td=edge
    let t1 = t1 - edge
    let tx = min(drop_1, drop_2) - edge

    * Tail current and charge
    let tail   = @n.xdut.xmt.nsg13_lv_nmos$ids_key
    let window_end = edge + window
    meas tran tail_charge integ tail from=edge to=window_end
    meas tran supply_charge integ vdd#branch from=edge to=next_edge
    let tail_current = tail_charge / window
    let charge = -supply_charge

    set decide_$polarity  = "$&decide"
    set correct_$polarity = "$&correct"
    set t1_$polarity      = "$&t1"
    set tx_$polarity      = "$&tx"
    set tail_$polarity    = "$&tail_current"
    set charge_$polarity  = "$&charge"

    * Reset
    * A node that never leaves the band keeps a return time of zero.
    if c eq 1
      let settle_end = fall + settle
      let worst_time  = 0
      let worst_error = 0
      foreach node xdut.x1 xdut.x2 xdut.p1 xdut.p2
        let back = fall
        meas tran back  when v($node)=supply-0.01 rise=1 td=fall
        meas tran level find v($node) at=settle_end
        let worst_time  = max(worst_time, back - fall)
        let worst_error = max(worst_error, supply - level)
      end
      set reset_time_$polarity  = "$&worst_time"
      set reset_error_$polarity = "$&worst_error"
    end

    destroy all
    remcirc
    let r = r + 1
  end

  *============================================================================
  * Figures of one corner
  *============================================================================

  let decide_pos = floor($decide_pos * 1e12 + 0.5) / 1000
  let decide_neg = floor($decide_neg * 1e12 + 0.5) / 1000
  let decision   = $correct_pos and $correct_neg
  let t1_pos     = floor($t1_pos * 1e12 + 0.5) / 1000
  let t1_neg     = floor($t1_neg * 1e12 + 0.5) / 1000
  let tx_pos     = floor($tx_pos * 1e12 + 0.5) / 1000
  let tx_neg     = floor($tx_neg * 1e12 + 0.5) / 1000
  let tail       = ($tail_pos + $tail_neg) / 2
  let charge     = ($charge_pos + $charge_neg) / 2
  let current    = charge / period
  let conversion = current * decisions_per_conversion / cycles_per_conversion
  let energy     = charge * supply
  let budget     = max($decide_pos, $decide_neg) lt period / 2

  let tail_ua       = floor(tail * 1e8 + 0.5) / 100
  let charge_fc     = floor(charge * 1e17 + 0.5) / 100
  let current_ua    = floor(current * 1e8 + 0.5) / 100
  let conversion_ua = floor(conversion * 1e8 + 0.5) / 100
  let energy_fj     = floor(energy * 1e17 + 0.5) / 100

  echo $condition{.}t_decide_pos_ns = $&decide_pos
  echo $condition{.}t_decide_neg_ns = $&decide_neg
  echo $condition{.}decision_ok = $&decision
  echo $condition{.}half_clock_ok = $&budget
  echo $condition{.}t1_pos_ns = $&t1_pos
  echo $condition{.}t1_neg_ns = $&t1_neg
  echo $condition{.}tx_pos_ns = $&tx_pos
  echo $condition{.}tx_neg_ns = $&tx_neg
  echo $condition{.}i_tail_ua = $&tail_ua
  echo $condition{.}charge_fc = $&charge_fc
  echo $condition{.}i_vdd_ua = $&current_ua
  echo $condition{.}i_conversion_ua = $&conversion_ua
  echo $condition{.}energy_fj = $&energy_fj

  if c eq 1
    let reset_time  = max($reset_time_pos, $reset_time_neg)
    let reset_error = max($reset_error_pos, $reset_error_neg)
    let reset_ok    = (reset_time lt settle) and (reset_error le 0.01)
    let reset_ns    = floor(reset_time * 1e12 + 0.5) / 1000
    let reset_mv    = floor(reset_error * 1e5 + 0.5) / 100
    echo $condition{.}reset_ns = $&reset_ns
    echo $condition{.}reset_error_mv = $&reset_mv
    echo $condition{.}reset_ok = $&reset_ok
  end

  let c = c + 1
end
.endc

.end
