comparator_trnoise
*******************************************************************************
* comparator_trnoise.sp
* Decisions of the comparator with transient device noise
*******************************************************************************

*==============================================================================
* Circuit
*==============================================================================

.include build/spice/adc_bias.param
.param level     = 1m
.param hold_time = 1u
.param rms_pair  = 0
.param rms_latch = 0
.param rms_reset = 0

* Supply and inputs
VDD   vdd   0     {vdd}
VINN  inn   0     {vcm}
VINP  inp   0     {vcm + level}

* Clock
.include benches/parts/clock.inc

* Comparator and loads
XDUT  inp   inn   clk   outp  outn  vdd  0  adc_comparator
COUTP outp  0     5f
COUTN outn  0     5f

*==============================================================================
* Device noise
*==============================================================================

* Unit Gaussian sequences, each value held for hold_time
* The noise-free runs hold each value for 1 us, because every new value
* is a step that the time step must meet.
VNI1  ni1   0     dc 0 trrandom(2 {hold_time} 0 1 0)
VNI2  ni2   0     dc 0 trrandom(2 {hold_time} 0 1 0)
VNL1  nl1   0     dc 0 trrandom(2 {hold_time} 0 1 0)
VNL2  nl2   0     dc 0 trrandom(2 {hold_time} 0 1 0)
VNR1  nr1   0     dc 0 trrandom(2 {hold_time} 0 1 0)
VNR2  nr2   0     dc 0 trrandom(2 {hold_time} 0 1 0)

* The sources follow clki, so they act in the evaluation phase only,
* where the twins are biased.
BGATE gate  0     v = max(0, min(1, v(xdut.clki) / v(vdd)))

* Channel noise across the drain and source of MI1, MI2, ML1, ML2, MR3, MR4
BNI1  xdut.p1  xdut.tail  i = v(ni1) * {rms_pair}  * v(gate)
BNI2  xdut.p2  xdut.tail  i = v(ni2) * {rms_pair}  * v(gate)
BNL1  xdut.x1  xdut.p1    i = v(nl1) * {rms_latch} * v(gate)
BNL2  xdut.x2  xdut.p2    i = v(nl2) * {rms_latch} * v(gate)
BNR1  vdd      xdut.p1    i = v(nr1) * {rms_reset} * v(gate)
BNR2  vdd      xdut.p2    i = v(nr2) * {rms_reset} * v(gate)

*==============================================================================
* Twin devices
*==============================================================================

* Each twin has the size of its device in the cell, from the sizes that
* blocksizer writes beside the netlist, and is biased at that device's
* terminal voltages by its own sources.
.include build/spice/adc_comparator.param
XTIN  tind  ting  tins  0     sg13_lv_nmos w={mi1_w} l={mi1_l} ng={mi1_ng}
XTLN  tlnd  tlng  tlns  0     sg13_lv_nmos w={ml1_w} l={ml1_l} ng={ml1_ng}
XTRP  trpd  trpg  trps  trpb  sg13_lv_pmos w={mr3_w} l={mr3_l} ng={mr3_ng}

VTIND tind  0     0.9
VTING ting  0     {vcm}
VTINS tins  0     0.05
VTLND tlnd  0     {vdd}
VTLNG tlng  0     {vdd}
VTLNS tlns  0     0.85
VTRPD trpd  0     0.9
VTRPG trpg  0     {vdd}
VTRPS trps  0     {vdd}
VTRPB trpb  0     {vdd}

.control
set num_threads = 1
option reltol = 1e-4

*==============================================================================
* Settings
*==============================================================================

let vcm         = @vinn[dc]
let hold_time   = 50p
let period      = 31.25n
let decisions   = 201
let kick_window = 0.5n
let vth_passes  = 4
let bracket     = 1m
let resolution  = 5u

* Op-point keys
set vth_key = [vth]
set gm_key  = [gm]
set sid_key = [sid]

*==============================================================================
* Integration time t1 and the latch nmos threshold, without noise
*==============================================================================

.include benches/parts/latch_t1.inc
set t1_value = "$&t1"
echo "record t1 $&t1 $&vth $&supply"

*==============================================================================
* Twins at mid-t1
*==============================================================================

let middle = edge + t1 / 2
meas tran mid_p1   find v(xdut.p1)   at=$&middle
meas tran mid_x1   find v(xdut.x1)   at=$&middle
meas tran mid_x2   find v(xdut.x2)   at=$&middle
meas tran mid_tail find v(xdut.tail) at=$&middle
meas tran mid_clki find v(xdut.clki) at=$&middle
meas tran mid_inp  find v(inp)       at=$&middle
set mid_p1_value   = "$&mid_p1"
set mid_x1_value   = "$&mid_x1"
set mid_x2_value   = "$&mid_x2"
set mid_tail_value = "$&mid_tail"
set mid_clki_value = "$&mid_clki"
set mid_inp_value  = "$&mid_inp"

* Input pair MI1: drain p1, gate INP, source tail
alter vtind dc = $mid_p1_value
alter vting dc = $mid_inp_value
alter vtins dc = $mid_tail_value

* Latch nmos ML1: drain x1, gate x2, source p1
alter vtlnd dc = $mid_x1_value
alter vtlng dc = $mid_x2_value
alter vtlns dc = $mid_p1_value

* Reset pmos MR3: drain p1, gate clki, source VDD
alter vtrpd dc = $mid_p1_value
alter vtrpg dc = $mid_clki_value

op
let pair_gm   = @n.xtin.nsg13_lv_nmos$gm_key
let pair_sid  = @n.xtin.nsg13_lv_nmos$sid_key
let latch_sid = @n.xtln.nsg13_lv_nmos$sid_key
let reset_sid = @n.xtrp.nsg13_lv_pmos$sid_key
echo "record twins $&pair_gm $&pair_sid $&latch_sid $&reset_sid"

* Device sigma at the pins and the held sequences' RMS currents
* A sequence of RMS s held for hold_time has the one-sided density
* 2 s^2 hold_time, which is matched to each twin's sid.
let sigma_device = sqrt((pair_sid + latch_sid + reset_sid) / (pair_gm * pair_gm * $t1_value))
let rms_pair     = sqrt(pair_sid / (2 * hold_time))
let rms_latch    = sqrt(latch_sid / (2 * hold_time))
let rms_reset    = sqrt(reset_sid / (2 * hold_time))
set sigma_value     = "$&sigma_device"
set rms_pair_value  = "$&rms_pair"
set rms_latch_value = "$&rms_latch"
set rms_reset_value = "$&rms_reset"
echo "record sources $&hold_time $&rms_pair $&rms_latch $&rms_reset"

* Keep the search's vectors in the constant plot, which destroy spares.
setplot const
let sigma_device = $sigma_value

*==============================================================================
* Trip point without noise
*==============================================================================

* Bisection on the second of two decisions at a static input. The second
* decision is read before the second CLK fall.
.include benches/parts/bisect_open.inc
  alterparam level = $&trial
  reset
  tran 10p 63n 0 200p
  let half       = v(vdd)[0] / 2
  let difference = v(outp) - v(outn)
  meas tran fall_second when v(clk)=$&half fall=2
  let read_second = fall_second - 0.5n
  meas tran second find difference at=$&read_second
  set second_value = "$&second"
  destroy all
  let positive = $second_value gt 0
.include benches/parts/bisect_close.inc
echo "record trip $&trip $&below $&above $&bracketed"

*==============================================================================
* Counted decisions with noise at +1 sigma
*==============================================================================

let counted_level = trip + sigma_device
alterparam level     = $&counted_level
alterparam hold_time = $&hold_time
alterparam rms_pair  = $rms_pair_value
alterparam rms_latch = $rms_latch_value
alterparam rms_reset = $rms_reset_value
reset
echo "record input $&vcm $&counted_level $&sigma_device"

let stop = decisions * period + 1n
if bracketed
  tran 10p $&stop 0 200p
  meas tran counted_input find v(inp) at=0
  echo "record counted_input $&counted_input"
  let half       = v(vdd)[0] / 2
  let difference = v(outp) - v(outn)
  let k = 1
  while k le decisions
    meas tran fall_k when v(clk)=$&half fall=$&k
    let read_k = fall_k - 0.5n
    meas tran decision_k find difference at=$&read_k
    echo "record decision $&k $&decision_k"
    let k = k + 1
  end
end

echo "bench complete"
.endc

.end
