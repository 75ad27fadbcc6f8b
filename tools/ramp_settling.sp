ramp_settling
*******************************************************************************
* ramp_settling.sp
* One ramp step into the distributed line
*******************************************************************************

* The caller puts these parameters ahead of this deck: rsource, rsection,
* csection, step_v, lsb_v, tedge and tsettle.

*==============================================================================
* Source and tap gate
*==============================================================================

VTAP  tap  0   PWL(0 0 {tedge} 0 {tedge + 1p} {step_v})
RSRC  tap  n0  {rsource}

*==============================================================================
* Line, 20 T sections with the columns spread along it
*==============================================================================

.subckt section in out
RA  in   mid  {rsection / 2}
CL  mid  0    {csection}
RB  mid  out  {rsection / 2}
.ends section

X1   n0   n1   section
X2   n1   n2   section
X3   n2   n3   section
X4   n3   n4   section
X5   n4   n5   section
X6   n5   n6   section
X7   n6   n7   section
X8   n7   n8   section
X9   n8   n9   section
X10  n9   n10  section
X11  n10  n11  section
X12  n11  n12  section
X13  n12  n13  section
X14  n13  n14  section
X15  n14  n15  section
X16  n15  n16  section
X17  n16  n17  section
X18  n17  n18  section
X19  n18  n19  section
X20  n19  n20  section

*==============================================================================
* Step and residue
*==============================================================================

.csparam tread  = {tedge + tsettle}
.csparam tstop  = {tedge + tsettle + 5n}
.csparam step   = {step_v}
.csparam lsb    = {lsb_v}

.control
set num_threads = 1
tran 5p $&tstop 0 10p
meas tran far_v  find v(n20) at=$&tread
meas tran near_v find v(n1)  at=$&tread
let far_residue  = (step - far_v) / lsb
let near_residue = (step - near_v) / lsb
echo far_residue_lsb = $&far_residue
echo near_residue_lsb = $&near_residue
.endc

.end
