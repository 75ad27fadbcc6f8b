switch_fine_check
*******************************************************************************
* switch_fine_check.sp
* VIN and RAMP switches at 1 mV over their whole ranges
*******************************************************************************

* The caller puts ahead of this deck the header of the run.sp of a signoff
* run of switches_ron (the corner's model lines, .temp, vdd, the include of
* adc_switches and the bias parameters) and runs it beside the kit's
* .spiceinit.
.csparam vrefp_level = {vrefp}
.csparam vrefn_level = {vrefn}

*==============================================================================
* Circuit
*==============================================================================

VDD     vdd    0  {vdd}
VVIN    vin    0  dc {vrefn}
VVREFP  vrefp  0  dc {vrefp}
VVREFN  vrefn  0  dc {vrefn}
VVCM    vcm    0  dc {vcm}
VRAMP   ramp   0  dc 0
VTRK    trk    0  dc {vdd}
VSMP    smp    0  dc {vdd}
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

* units of the groups BU1 to BR
compose units values 8 8 8 8 8 8 8 4 2 1 1
let high        = @vdd[dc]
let step        = 0.001
let across      = 0.01
let ramp_top    = 1.0
let count       = floor((vrefp_level - vrefn_level) / step + 0.5)
let ramp_count  = floor(ramp_top / step + 0.5)
let n           = 0
let g           = 0
let level       = 0
let plate_level = 0
let ohm         = 0
let worst       = 0
let worst_v     = 0
let worst_g     = 0
let failed      = 0
let currents    = vector(11) * 0

*==============================================================================
* VIN switches
*==============================================================================

* TRK and SMP high, VIN from VREFN to VREFP, every plate 10 mV above it,
* each group referred to 8 units
let n = 0
while n le count
  let level       = vrefn_level + n * step
  let plate_level = level + across
  alter vvin dc = $&level
  foreach plate vbu1 vbu2 vbu3 vbu4 vbu5 vbu6 vbu7 vbb4 vbb2 vbb1 vbr
    alter $plate dc = $&plate_level
  end
  let currents = vector(11) * 0
  op
  let g = 0
  foreach plate bu1 bu2 bu3 bu4 bu5 bu6 bu7 bb4 bb2 bb1 br
    let currents[g] = i(v$plate)
    let g = g + 1
  end
  destroy all
  let g = 0
  while g lt 11
    if currents[g] eq 0
      let failed = failed + 1
    else
      let ohm = -across / currents[g] * units[g] / 8
      if ohm gt worst
        let worst   = ohm
        let worst_v = level
        let worst_g = g
      end
    end
    let g = g + 1
  end
  let n = n + 1
end
echo "vin_worst_ohm = $&worst"
echo "vin_worst_level_v = $&worst_v"
echo "vin_worst_group = $&worst_g"

*==============================================================================
* RAMP switch
*==============================================================================

* TRK and SMP low, RMP high, the groups at VREFN, RAMP from 0 V to the
* ladder's top, BR 10 mV above it or 10 mV below it above 0.99 V
alter vtrk dc = 0
alter vsmp dc = 0
alter vrmp dc = $&high
foreach plate vbu1 vbu2 vbu3 vbu4 vbu5 vbu6 vbu7 vbb4 vbb2 vbb1
  alter $plate dc = $&vrefn_level
end
let worst = 0
let n = 0
while n le ramp_count
  let level       = n * step
  let plate_level = level + across
  if plate_level gt ramp_top + step / 2
    let plate_level = level - across
  end
  alter vramp dc = $&level
  alter vbr   dc = $&plate_level
  let currents = vector(11) * 0
  op
  let currents[10] = i(vbr)
  destroy all
  if currents[10] eq 0
    let failed = failed + 1
  else
    let ohm = (level - plate_level) / currents[10]
    if ohm gt worst
      let worst   = ohm
      let worst_v = level
    end
  end
  let n = n + 1
end
echo "ramp_worst_ohm = $&worst"
echo "ramp_worst_level_v = $&worst_v"
echo "failed_readings = $&failed"
.endc

.end
