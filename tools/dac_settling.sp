dac_settling
*******************************************************************************
* dac_settling.sp
* Tracking and one DAC group step on the slice
*******************************************************************************

* The caller puts ahead of this deck the corner's model lines, .temp, the
* parameters vdd, vcm and max_step, and a cells.spice holding adc_slice and
* adc_switches as generated with the extracted adc_cdac and adc_comparator.

*==============================================================================
* Supplies, references and input
*==============================================================================

VDD    vdd    0  {vdd}
VVIN   vin    0  0.9
VVREFP vrefp  0  0.9
VVREFN vrefn  0  0.1
VVCM   vcm    0  {vcm}
VRAMP  ramp   0  0

*==============================================================================
* Logic
*==============================================================================

* SMP holds the top plate at VCM from the start, and every plate rests at
* VREFN. TRK rises at 100 ns, so every plate tracks VIN from VREFN for
* 125 ns. The D inputs rise while tracking. SMP falls at 225 ns and TRK 2 ns
* later, so the groups go to VREFP and the ramp unit to VREFN, which leaves
* the top plate near VCM. DU1 falls at 500 ns and moves group U1 to VREFN
* with the top plate floating. CLK stays low, the comparator in reset.
VSMP   smp    0  PWL(0 {vdd} 225n {vdd} 225.1n 0)
VTRK   trk    0  PWL(0 0 100n 0 100.1n {vdd} 227n {vdd} 227.1n 0)
VDU1   du1    0  PWL(0 0 150n 0 150.1n {vdd} 500n {vdd} 500.1n 0)
VCLK   clk    0  0
VDU2   du2    0  PWL(0 0 150n 0 150.1n {vdd})
VDU3   du3    0  PWL(0 0 150n 0 150.1n {vdd})
VDU4   du4    0  PWL(0 0 150n 0 150.1n {vdd})
VDU5   du5    0  PWL(0 0 150n 0 150.1n {vdd})
VDU6   du6    0  PWL(0 0 150n 0 150.1n {vdd})
VDU7   du7    0  PWL(0 0 150n 0 150.1n {vdd})
VDB4   db4    0  PWL(0 0 150n 0 150.1n {vdd})
VDB2   db2    0  PWL(0 0 150n 0 150.1n {vdd})
VDB1   db1    0  PWL(0 0 150n 0 150.1n {vdd})
VRMP   rmp    0  0

XDUT vin vrefp vrefn vcm ramp clk trk smp du1 du2 du3 du4 du5 du6 du7 db4 db2 db1 rmp outp outn vdd 0 adc_slice

.option reltol=1e-4

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
option numdgt = 9

tran 10p 760n 0 $&max_step
wrdata waves.txt v(vin) v(xdut.bu1) v(xdut.br) v(xdut.top) v(xdut.ref) v(vcm)
echo "bench complete"
.endc

.end
