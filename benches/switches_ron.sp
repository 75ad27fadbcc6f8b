switches_ron
*******************************************************************************
* switches_ron.sp
* On-resistance of every switch of the DAC's drivers
*******************************************************************************

*==============================================================================
* Circuit
*==============================================================================

.include build/spice/adc_bias.param
.csparam vrefp_level = {vrefp}
.csparam vrefn_level = {vrefn}

* Supply and pins
VDD     vdd    0  {vdd}
VVIN    vin    0  dc {vrefn}
VVREFP  vrefp  0  dc {vrefp}
VVREFN  vrefn  0  dc {vrefn}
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
VBU1    bu1    0  dc {vrefn}
VBU2    bu2    0  dc {vrefn}
VBU3    bu3    0  dc {vrefn}
VBU4    bu4    0  dc {vrefn}
VBU5    bu5    0  dc {vrefn}
VBU6    bu6    0  dc {vrefn}
VBU7    bu7    0  dc {vrefn}
VBB4    bb4    0  dc {vrefn}
VBB2    bb2    0  dc {vrefn}
VBB1    bb1    0  dc {vrefn}
VBR     br     0  dc {vrefn}
VTOP    top    0  dc {vcm}
VREF    ref    0  dc {vcm}

XDUT  vin vrefp vrefn vcm ramp trk smp du1 du2 du3 du4 du5 du6 du7 db4 db2 db1 rmp bu1 bu2 bu3 bu4 bu5 bu6 bu7 bb4 bb2 bb1 br top ref vdd 0 adc_switches

.control
set num_threads = 1

*==============================================================================
* Settings
*==============================================================================

* Every vector that outlives an operating point is made here, in the
* constants plot, because the plots of the operating points are destroyed
* one by one. switch_reading.inc makes its readings before each one.
let high        = @vdd[dc]
let vcm_level   = @vvcm[dc]
let ramp_top    = 1.0
let step        = 0.05
let fine_step   = 0.001
let across      = 0.01
let levels      = floor((vrefp_level - vrefn_level) / step + 0.5)
let ramp_levels = floor(ramp_top / step + 0.5)
let per_step    = floor(step / fine_step + 0.5)
let groups      = 11
let n           = 0
let f           = 0
let q           = 0
let r           = 0
let g           = 0
let m           = 0
let level       = 0
let plate_level = 0
let k           = 0
let ohm         = 0
let near        = 0
let worst       = vector(groups) * 0
let worst_n     = vector(groups) * 0
let marked      = vector(ramp_levels + 1) * 0

*==============================================================================
* VIN switches
*==============================================================================

* TRK and SMP high, VIN from VREFN to VREFP, the plates 10 mV above it
* Each group's largest reading and its level are kept for the fine sweep.
alter vtrk dc = $&high
alter vsmp dc = $&high
set state = vin
set pin   = vin
let n = 0
while n le levels
  let level       = vrefn_level + n * step
  let plate_level = level + across
  alter vvin dc = $&level
  foreach plate vbu1 vbu2 vbu3 vbu4 vbu5 vbu6 vbu7 vbb4 vbb2 vbb1 vbr
    alter $plate dc = $&plate_level
  end
.include benches/parts/switch_reading.inc
  let g = 0
  while g lt groups
    if currents[g] ne 0
      let ohm = (pin_volts - volts[g]) / currents[g]
      if ohm gt worst[g]
        let worst[g]   = ohm
        let worst_n[g] = n
      end
    end
    let g = g + 1
  end
  let n = n + 1
end

* Fine sweep
* 1 mV steps over the two coarse steps next to each group's worst level,
* where a smooth peak between coarse levels must lie
let marked = marked * 0
let g = 0
while g lt groups
  let m = worst_n[g]
  let marked[m] = 1
  let g = g + 1
end
set state = vin_fine
let q = 0
while q lt levels
  let near = marked[q] + marked[q + 1]
  let r = 1
  while r lt per_step
    if near gt 0
      let f           = q * per_step + r
      let level       = vrefn_level + f * fine_step
      let plate_level = level + across
      alter vvin dc = $&level
      foreach plate vbu1 vbu2 vbu3 vbu4 vbu5 vbu6 vbu7 vbb4 vbb2 vbb1 vbr
        alter $plate dc = $&plate_level
      end
.include benches/parts/switch_reading.inc
    end
    let r = r + 1
  end
  let q = q + 1
end

*==============================================================================
* VREFP switches
*==============================================================================

* TRK and SMP low, every D high, BR held at VREFN
* The last plate level is 10 mV below VREFP, because a plate at VREFP
* carries no current.
alter vtrk dc = 0
alter vsmp dc = 0
foreach input vdu1 vdu2 vdu3 vdu4 vdu5 vdu6 vdu7 vdb4 vdb2 vdb1
  alter $input dc = $&high
end
alter vrmp dc = 0
alter vbr  dc = $&vrefn_level
set state = vrefp
set pin   = vrefp
let n = 0
while n le levels
  let plate_level = vrefn_level + n * step
  if n eq levels
    let plate_level = vrefp_level - across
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
* The first plate level is 10 mV above VREFN, because a plate at VREFN
* carries no current.
foreach input vdu1 vdu2 vdu3 vdu4 vdu5 vdu6 vdu7 vdb4 vdb2 vdb1
  alter $input dc = 0
end
set state = vrefn
set pin   = vrefn
let n = 0
while n le levels
  let plate_level = vrefn_level + n * step
  if n eq 0
    let plate_level = vrefn_level + across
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

* RMP high, the groups held at VREFN, RAMP from 0 V to the ladder's top
* BR stands 10 mV above RAMP, and 10 mV below it where that would pass the
* top, to stay within the ramp's range.
alter vrmp dc = $&high
foreach plate vbu1 vbu2 vbu3 vbu4 vbu5 vbu6 vbu7 vbb4 vbb2 vbb1
  alter $plate dc = $&vrefn_level
end
set state = ramp
set pin   = ramp
let g = groups - 1
let worst[g]   = 0
let worst_n[g] = 0
let n = 0
while n le ramp_levels
  let level       = n * step
  let plate_level = level + across
  if plate_level gt ramp_top + fine_step / 2
    let plate_level = level - across
  end
  alter vramp dc = $&level
  alter vbr   dc = $&plate_level
.include benches/parts/switch_reading.inc
  if currents[g] ne 0
    let ohm = (pin_volts - volts[g]) / currents[g]
    if ohm gt worst[g]
      let worst[g]   = ohm
      let worst_n[g] = n
    end
  end
  let n = n + 1
end

* Fine sweep, as for VIN
let marked = marked * 0
let m = worst_n[g]
let marked[m] = 1
set state = ramp_fine
let q = 0
while q lt ramp_levels
  let near = marked[q] + marked[q + 1]
  let r = 1
  while r lt per_step
    if near gt 0
      let f           = q * per_step + r
      let level       = f * fine_step
      let plate_level = level + across
      if plate_level gt ramp_top + fine_step / 2
        let plate_level = level - across
      end
      alter vramp dc = $&level
      alter vbr   dc = $&plate_level
.include benches/parts/switch_reading.inc
    end
    let r = r + 1
  end
  let q = q + 1
end

*==============================================================================
* Top-plate switches
*==============================================================================

* SMP high, RMP low, BR held at VREFN, TOP and REF 10 mV above VCM
alter vrmp dc = 0
alter vbr  dc = $&vrefn_level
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
