switches_ron
*******************************************************************************
* switches_ron.sp
* On-resistance of every switch of the DAC's drivers
*******************************************************************************

*==============================================================================
* Circuit
*==============================================================================

.include build/spice/adc_bias.param

* Supply and pins
VDD     vdd    0  {vdd}
VVIN    vin    0  dc 0.5
VVREFP  vrefp  0  dc 0.9
VVREFN  vrefn  0  dc 0.1
VVCM    vcm    0  dc {vcm}
VRAMP   ramp   0  dc 0

* Logic inputs
VTRK    trk    0  dc 0
VSMP    smp    0  dc 0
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

* Plates, each held by its own source
VBU1    bu1    0  dc 0.1
VBU2    bu2    0  dc 0.1
VBU3    bu3    0  dc 0.1
VBU4    bu4    0  dc 0.1
VBU5    bu5    0  dc 0.1
VBU6    bu6    0  dc 0.1
VBU7    bu7    0  dc 0.1
VBB4    bb4    0  dc 0.1
VBB2    bb2    0  dc 0.1
VBB1    bb1    0  dc 0.1
VBR     br     0  dc 0.1
VTOP    top    0  dc {vcm}
VREF    ref    0  dc {vcm}

XDUT  vin vrefp vrefn vcm ramp trk smp du1 du2 du3 du4 du5 du6 du7 db4 db2 db1 rmp bu1 bu2 bu3 bu4 bu5 bu6 bu7 bb4 bb2 bb1 br top ref vdd 0 adc_switches

.control
set num_threads = 1

*==============================================================================
* Settings
*==============================================================================

* Every vector is made here, in the constants plot, because the plots of
* the operating points are destroyed one by one.
let high        = @vdd[dc]
let vcm_level   = @vvcm[dc]
let step        = 0.05
let across      = 0.01
let n           = 0
let level       = 0
let plate_level = 0
let k           = 0
let pin_volts   = 0
let pin_current = 0
let volts       = vector(13) * 0
let currents    = vector(13) * 0

*==============================================================================
* VIN switches
*==============================================================================

* TRK and SMP high, VIN from 0.10 V to 0.90 V, the plates 10 mV above it
alter vtrk dc = $&high
alter vsmp dc = $&high
set state = vin
set pin   = vin
let n = 0
while n le 16
  let level       = 0.10 + n * step
  let plate_level = level + across
  alter vvin dc = $&level
  foreach plate vbu1 vbu2 vbu3 vbu4 vbu5 vbu6 vbu7 vbb4 vbb2 vbb1 vbr
    alter $plate dc = $&plate_level
  end
.include benches/parts/switch_reading.inc
  let n = n + 1
end

*==============================================================================
* VREFP switches
*==============================================================================

* TRK and SMP low, every D high, BR held at VREFN
* The last plate level is 0.89 V, because a plate at VREFP carries no current.
alter vtrk dc = 0
alter vsmp dc = 0
foreach input vdu1 vdu2 vdu3 vdu4 vdu5 vdu6 vdu7 vdb4 vdb2 vdb1
  alter $input dc = $&high
end
alter vrmp dc = 0
alter vbr  dc = 0.1
set state = vrefp
set pin   = vrefp
let n = 0
while n le 16
  let plate_level = 0.10 + n * step
  if n eq 16
    let plate_level = 0.89
  end
  foreach plate vbu1 vbu2 vbu3 vbu4 vbu5 vbu6 vbu7 vbb4 vbb2 vbb1
    alter $plate dc = $&plate_level
  end
.include benches/parts/switch_reading.inc
  let n = n + 1
end

*==============================================================================
* VREFN switches
*==============================================================================

* Every D and RMP low
* The first plate level is 0.11 V, because a plate at VREFN carries no current.
foreach input vdu1 vdu2 vdu3 vdu4 vdu5 vdu6 vdu7 vdb4 vdb2 vdb1
  alter $input dc = 0
end
set state = vrefn
set pin   = vrefn
let n = 0
while n le 16
  let plate_level = 0.10 + n * step
  if n eq 0
    let plate_level = 0.11
  end
  foreach plate vbu1 vbu2 vbu3 vbu4 vbu5 vbu6 vbu7 vbb4 vbb2 vbb1 vbr
    alter $plate dc = $&plate_level
  end
.include benches/parts/switch_reading.inc
  let n = n + 1
end

*==============================================================================
* RAMP switch
*==============================================================================

* RMP high, the groups held at VREFN, RAMP from 0 V to 1.00 V
* BR stands 10 mV above RAMP, and 10 mV below it at 1.00 V to stay within
* the ramp's range.
alter vrmp dc = $&high
foreach plate vbu1 vbu2 vbu3 vbu4 vbu5 vbu6 vbu7 vbb4 vbb2 vbb1
  alter $plate dc = 0.1
end
set state = ramp
set pin   = ramp
let n = 0
while n le 20
  let level       = n * step
  let plate_level = level + across
  if n eq 20
    let plate_level = level - across
  end
  alter vramp dc = $&level
  alter vbr   dc = $&plate_level
.include benches/parts/switch_reading.inc
  let n = n + 1
end

*==============================================================================
* Top-plate switches
*==============================================================================

* SMP high, RMP low, BR held at VREFN, TOP and REF 10 mV above VCM
alter vrmp dc = 0
alter vbr  dc = 0.1
alter vsmp dc = $&high
let plate_level = vcm_level + across
alter vtop dc = $&plate_level
alter vref dc = $&plate_level
set state = vcm
set pin   = vcm
.include benches/parts/switch_reading.inc

echo "bench complete"
.endc

.end
