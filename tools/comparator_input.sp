comparator_input
*******************************************************************************
* comparator_input.sp
* Capacitance at INP of the comparator, CLK low and high
*******************************************************************************

* The caller puts ahead of this deck the corner's model lines, .temp, the
* parameters vdd and vcm, and an include of the extracted adc_comparator,
* as in the run.sp of a signoff run of comparator_trip.

VDD   vdd   0     {vdd}
VINN  inn   0     {vcm}
VINP  inp   0     dc {vcm} ac 1
VCLK  clk   0     dc 0
XDUT  inp   inn   clk   outp  outn  vdd  0  adc_comparator

.control
set num_threads = 1

* CLK low, the latch in reset
ac lin 1 1meg 1meg
let input = -imag(i(vinp)) / (2 * pi * 1meg)
echo "input_clk_low_f = $&input"

* CLK high, the tail conducting
alter vclk dc = $&@vdd[dc]
ac lin 1 1meg 1meg
let input = -imag(i(vinp)) / (2 * pi * 1meg)
echo "input_clk_high_f = $&input"
.endc

.end
