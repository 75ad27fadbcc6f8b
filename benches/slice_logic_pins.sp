slice_logic_pins
*******************************************************************************
* slice_logic_pins.sp
* TRK and SMP of the slice driven by kit logic cells
*******************************************************************************

*==============================================================================
* Circuit
*==============================================================================

.include build/spice/adc_bias.param

* Supply and analog pins
VDD     vdd    0  {vdd}
VVIN    vin    0  dc 0.5
VVREFP  vrefp  0  dc {vrefp}
VVREFN  vrefn  0  dc {vrefn}
VVCM    vcm    0  dc {vcm}
VRAMP   ramp   0  dc 0.1
VCLK    clk    0  dc 0

* Logic inputs held low
VDU1    du1    0  dc 0
VDU2    du2    0  dc 0
VDU3    du3    0  dc 0
VDU4    du4    0  dc 0
VDU5    du5    0  dc 0
VDU6    du6    0  dc 0
VDU7    du7    0  dc 0
VDB4    db4    0  dc 0
VDB2    db2    0  dc 0
VDB1    db1    0  dc 0
VRMP    rmp    0  dc 0

* TRK and SMP drivers
* Each pin is driven by the kit's weakest buffer. TRK is high for one pulse
* from 10 ns, and SMP is low for one pulse from 50 ns.
.param trk_edge = 10n
.param smp_edge = 50n
.param pulse    = 20n
.csparam trk_edge = {trk_edge}
.csparam smp_edge = {smp_edge}
.csparam pulse    = {pulse}
VTRKIN  trk_in 0  pulse(0 {vdd} {trk_edge} 50p 50p {pulse} 1)
VSMPIN  smp_in 0  pulse({vdd} 0 {smp_edge} 50p 50p {pulse} 1)
XTRKDRV trk trk_in vdd 0 sg13g2_buf_1
XSMPDRV smp smp_in vdd 0 sg13g2_buf_1

XDUT  vin vrefp vrefn vcm ramp clk trk smp du1 du2 du3 du4 du5 du6 du7 db4 db2 db1 rmp outp outn vdd 0 adc_slice

.control
set num_threads = 1

*==============================================================================
* Settings
*==============================================================================

let max_step = 10p
let stop     = 80n
let delay    = 4n

*==============================================================================
* Edges
*==============================================================================

tran 1p $&stop 0 $&max_step

* Each pin 4 ns after each edge of its driver's input, and its distance
* from the driven rail as a fraction of VDD
let high        = v(vdd)[0]
let at_trk_high = trk_edge + delay
let at_trk_low  = trk_edge + pulse + delay
let at_smp_low  = smp_edge + delay
let at_smp_high = smp_edge + pulse + delay
meas tran trk_high_v find v(trk) at=$&at_trk_high
meas tran trk_low_v  find v(trk) at=$&at_trk_low
meas tran smp_low_v  find v(smp) at=$&at_smp_low
meas tran smp_high_v find v(smp) at=$&at_smp_high

let pin_error = abs(high - trk_high_v) / high
print pin_error
let pin_error = abs(trk_low_v) / high
print pin_error
let pin_error = abs(smp_low_v) / high
print pin_error
let pin_error = abs(high - smp_high_v) / high
print pin_error

echo "bench complete"
.endc

.end
