comparator_noise
*******************************************************************************
* comparator_noise.sp
* Integration time t1 and input-referred noise of the comparator
*******************************************************************************

*==============================================================================
* Transient circuit
*==============================================================================

.include build/spice/adc_bias.param
.param overdrive = 1m

* Supply and inputs
VDD   vdd   0     {vdd}
VINN  inn   0     {vcm}
VINP  inp   0     {vcm + overdrive}

* Clock
.include benches/parts/clock.inc

* Comparator and loads
XDUT  inp   inn   clk   outp  outn  vdd  0  adc_comparator
COUTP outp  0     5f
COUTN outn  0     5f

*==============================================================================
* Held comparator for .noise
*==============================================================================

* The latch nodes are held at the transient's voltages at mid-t1 through
* 1 GH inductors. They set the DC point and are open from 1 kHz up, where
* they and the node capacitance resonate below 20 Hz.
VHDD  hvdd  0     {vdd}
VHCLK hclk  0     {vdd}
VHINP hinp  0     dc {vcm} ac 1
VHINN hinn  0     {vcm}
XHOLD hinp  hinn  hclk  houtp houtn hvdd 0    adc_comparator
CHP   houtp 0     5f
CHN   houtn 0     5f

VHP1  hp1   0     {vdd}
VHP2  hp2   0     {vdd}
VHX1  hx1   0     {vdd}
VHX2  hx2   0     {vdd}
LHP1  hp1   xhold.p1  1e9
LHP2  hp2   xhold.p2  1e9
LHX1  hx1   xhold.x1  1e9
LHX2  hx2   xhold.x2  1e9

* Common-mode test currents into p1 and p2 for the capacitance at mid-t1
IHP1  0     xhold.p1  dc 0 ac 0
IHP2  0     xhold.p2  dc 0 ac 0

*==============================================================================
* Twin devices
*==============================================================================

* Each twin has the size of its device in the cell, from the sizes that
* blocksizer writes beside the netlist, and is biased at that device's
* terminal voltages by its own sources.
.include build/spice/adc_comparator.param
XTIN  tind  ting  tins  0     sg13_lv_nmos w={mi1_w} l={mi1_l} ng={mi1_ng}
XTLN  tlnd  tlng  tlns  0     sg13_lv_nmos w={ml1_w} l={ml1_l} ng={ml1_ng}
XTLP  tlpd  tlpg  tlps  tlpb  sg13_lv_pmos w={ml3_w} l={ml3_l} ng={ml3_ng}
XTRP  trpd  trpg  trps  trpb  sg13_lv_pmos w={mr3_w} l={mr3_l} ng={mr3_ng}

VTIND tind  0     0.9
VTING ting  0     {vcm}
VTINS tins  0     0.05
VTLND tlnd  0     {vdd}
VTLNG tlng  0     {vdd}
VTLNS tlns  0     0.85
VTLPD tlpd  0     {vdd}
VTLPG tlpg  0     {vdd}
VTLPS tlps  0     {vdd}
VTLPB tlpb  0     {vdd}
VTRPD trpd  0     0.9
VTRPG trpg  0     {vdd}
VTRPS trps  0     {vdd}
VTRPB trpb  0     {vdd}

* Temperature of the run
BTEMP temp  0     v = temper

.control
set num_threads = 1
option reltol = 1e-4

*==============================================================================
* Settings
*==============================================================================

let kick_window  = 0.5n
let vth_passes   = 4
let ac_frequency = 100meg

* Op-point keys
set vth_key = [vth]
set gm_key  = [gm]
set sid_key = [sid]
set ids_key = [ids]

*==============================================================================
* Integration time t1 and the latch nmos threshold
*==============================================================================

.include benches/parts/latch_t1.inc
let temp_c = v(temp)[0]
echo "record vth $&vth $&end_x1 $&end_x2 $&end_p1"
echo "record t1 $&t1 $&edge $&cm_peak $&supply $&temp_c"

*==============================================================================
* State at mid-t1
*==============================================================================

let middle = edge + t1 / 2
meas tran mid_p1   find v(xdut.p1)   at=$&middle
meas tran mid_p2   find v(xdut.p2)   at=$&middle
meas tran mid_x1   find v(xdut.x1)   at=$&middle
meas tran mid_x2   find v(xdut.x2)   at=$&middle
meas tran mid_tail find v(xdut.tail) at=$&middle
meas tran mid_clki find v(xdut.clki) at=$&middle
meas tran mid_inp  find v(inp)       at=$&middle
let rate_p1 = deriv(v(xdut.p1))
let rate_p2 = deriv(v(xdut.p2))
let rate_x1 = deriv(v(xdut.x1))
let rate_x2 = deriv(v(xdut.x2))
meas tran slope_p1 find rate_p1      at=$&middle
meas tran slope_p2 find rate_p2      at=$&middle
meas tran slope_x1 find rate_x1      at=$&middle
meas tran slope_x2 find rate_x2      at=$&middle
echo "record mid $&mid_p1 $&mid_p2 $&mid_x1 $&mid_x2 $&mid_tail $&mid_clki"
echo "record slope $&slope_p1 $&slope_p2 $&slope_x1 $&slope_x2"

*==============================================================================
* Held comparator and twins at mid-t1
*==============================================================================

set mid_p1_value   = "$&mid_p1"
set mid_p2_value   = "$&mid_p2"
set mid_x1_value   = "$&mid_x1"
set mid_x2_value   = "$&mid_x2"
set mid_tail_value = "$&mid_tail"
set mid_clki_value = "$&mid_clki"
set mid_inp_value  = "$&mid_inp"
alter vhp1 dc = $mid_p1_value
alter vhp2 dc = $mid_p2_value
alter vhx1 dc = $mid_x1_value
alter vhx2 dc = $mid_x2_value

* Input pair MI1: drain p1, gate INP, source tail
alter vtind dc = $mid_p1_value
alter vting dc = $mid_inp_value
alter vtins dc = $mid_tail_value

* Latch nmos ML1: drain x1, gate x2, source p1
alter vtlnd dc = $mid_x1_value
alter vtlng dc = $mid_x2_value
alter vtlns dc = $mid_p1_value

* Latch pmos ML3: drain x1, gate x2, source VDD
alter vtlpd dc = $mid_x1_value
alter vtlpg dc = $mid_x2_value

* Reset pmos MR3: drain p1, gate clki, source VDD
alter vtrpd dc = $mid_p1_value
alter vtrpg dc = $mid_clki_value

* The currents that the holds deliver into p1, p2, x1 and x2 leave through
* the input pair and the latch nmos, so together they are the tail current.
* The VSS pin would add the SR latch, which rests at its balance point here.
op
let hold_p1   = i(lhp1)
let hold_p2   = i(lhp2)
let hold_x1   = i(lhx1)
let hold_x2   = i(lhx2)
let hold_tail = v(xhold.tail)
let hold_clki = v(xhold.clki)
echo "record hold $&hold_p1 $&hold_p2 $&hold_x1 $&hold_x2 $&hold_tail $&hold_clki"

let pair_gm    = @n.xtin.nsg13_lv_nmos$gm_key
let pair_sid   = @n.xtin.nsg13_lv_nmos$sid_key
let pair_ids   = @n.xtin.nsg13_lv_nmos$ids_key
let latch_n_gm  = @n.xtln.nsg13_lv_nmos$gm_key
let latch_n_sid = @n.xtln.nsg13_lv_nmos$sid_key
let latch_n_ids = @n.xtln.nsg13_lv_nmos$ids_key
let latch_p_gm  = @n.xtlp.nsg13_lv_pmos$gm_key
let latch_p_sid = @n.xtlp.nsg13_lv_pmos$sid_key
let latch_p_ids = @n.xtlp.nsg13_lv_pmos$ids_key
let reset_gm   = @n.xtrp.nsg13_lv_pmos$gm_key
let reset_sid  = @n.xtrp.nsg13_lv_pmos$sid_key
let reset_ids  = @n.xtrp.nsg13_lv_pmos$ids_key
echo "record pair $&pair_gm $&pair_sid $&pair_ids"
echo "record latch_n $&latch_n_gm $&latch_n_sid $&latch_n_ids"
echo "record latch_p $&latch_p_gm $&latch_p_sid $&latch_p_ids"
echo "record reset_p $&reset_gm $&reset_sid $&reset_ids"

*==============================================================================
* Node capacitance at mid-t1
*==============================================================================

* A common-mode test current into p1 and p2 moves them as t1 does, so
* Im(I / V) / w is the capacitance that the transient's slope discharges.
alter ihp1 acmag = 1
alter ihp2 acmag = 1
ac lin 1 $&ac_frequency $&ac_frequency
let cap_p1 = imag(1 / v(xhold.p1)) / (2 * pi * frequency)
let cap_p2 = imag(1 / v(xhold.p2)) / (2 * pi * frequency)
echo "record cap $&cap_p1 $&cap_p2"
alter ihp1 acmag = 0
alter ihp2 acmag = 0

*==============================================================================
* Input-referred noise of the held comparator
*==============================================================================

* The spectra are in the plot before the integrated noise.
noise v(xhold.p1, xhold.p2) vhinp dec 50 1k 10g
setplot previous
let density = inoise_spectrum * inoise_spectrum
let k = 0
while k lt length(frequency)
  let f = real(frequency[k])
  let s = real(density[k])
  echo "record density $&f $&s"
  let k = k + 1
end

echo "bench complete"
.endc

.end
