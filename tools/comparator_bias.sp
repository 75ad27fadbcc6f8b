comparator_bias
*******************************************************************************
* comparator_bias.sp
* Bias figures of the built comparator devices
* Run from a folder holding the kit's .spiceinit:
*   PDK=ihp-sg13g2 ngspice -b [-D netlist=/absolute/path.spice] path/to/tools/comparator_bias.sp | grep ' = '
*******************************************************************************

.control
set num_threads = 1

*==============================================================================
* Corners and biases
*==============================================================================

set conditions = ( ss_hot  tt     )
set corners    = ( mos_ss  mos_tt )
set temps      = ( 125     27     )
set supplies   = ( 1.08    1.2    )

* Keep file names in case-sensitive variables, because circbyline
* lowercases its line and the kit's file name is mixed case.
setcs libfile = cornerMOSlv.lib
if $?netlist
  setcs dutfile = $netlist
else
  setcs dutfile = $inputdir/../build/spice/adc_comparator.spice
end

* Op-point keys
set ids_key   = [ids]
set gm_key    = [gm]
set sid_key   = [sid]
set vth_key   = [vth]
set cgg_key   = [cgg]
set cgsol_key = [cgsol]
set cgdol_key = [cgdol]

*==============================================================================
* Runs
*==============================================================================

let c = 1
while c le 2
  set condition = $conditions[$&c]
  let supply    = $supplies[$&c]

  * Built comparator with its inner nodes held
  * Inner nodes are driven by their flattened names (xdut.p1), which ngspice
  * joins to the nodes of the subcircuit. The tail is held at VSS to bias the
  * pair with its source on its bulk, and the drop of the tail switch (about
  * 50 mV) is left out of Vgs.
  circbyline comparator_bias $condition
  circbyline .lib $libfile $corners[$&c]
  circbyline .include $dutfile
  circbyline VDD  vdd       0 $&supply
  circbyline VCLK clk       0 $&supply
  circbyline VINP inp       0 0.40
  circbyline VINN inn       0 0.40
  circbyline VT   xdut.tail 0 0
  circbyline VP1  xdut.p1   0 0.6
  circbyline VP2  xdut.p2   0 0.7
  circbyline VX1  xdut.x1   0 $&supply
  circbyline VX2  xdut.x2   0 $&supply
  circbyline XDUT inp inn clk outp outn vdd 0 adc_comparator
  circbyline .end
  option temp=$temps[$&c]

  * Latch nmos ML2, drain and gate at VDD, source at 0.7 V and at VSS
  op
  let vth_body = @n.xdut.xml2.nsg13_lv_nmos$vth_key
  echo $condition{.}latch_vth_vsb700mv_v = $&vth_body
  alter vp2 dc = 0
  op
  let vth_zero = @n.xdut.xml2.nsg13_lv_nmos$vth_key
  echo $condition{.}latch_vth_vsb0_v = $&vth_zero

  * Input pair device MI1, drain at 0.6 V
  foreach vgs 0.35 0.40 0.45
    alter vinp dc = $vgs
    op
    let ids   = @n.xdut.xmi1.nsg13_lv_nmos$ids_key
    let gm    = @n.xdut.xmi1.nsg13_lv_nmos$gm_key
    let gmid  = gm / ids
    let gamma = @n.xdut.xmi1.nsg13_lv_nmos$sid_key / (4 * 1.380649e-23 * ($temps[$&c] + 273.15) * gm)
    let level = floor($vgs * 1000 + 0.5)
    echo $condition{.}pair_vgs$&level{mv}.ids_a = $&ids
    echo $condition{.}pair_vgs$&level{mv}.gm_over_id = $&gmid
    echo $condition{.}pair_vgs$&level{mv}.gamma = $&gamma
  end

  * Integration capacitor MC2, gate on p2, source, drain and bulk on VSS
  foreach vg 0.76 0.9 $supplies[$&c]
    alter vp2 dc = $vg
    op
    let cgg   = @n.xdut.xmc2.nsg13_lv_nmos$cgg_key + @n.xdut.xmc2.nsg13_lv_nmos$cgsol_key + @n.xdut.xmc2.nsg13_lv_nmos$cgdol_key
    let level = floor($vg * 1000 + 0.5)
    echo $condition{.}integrator_vg$&level{mv}.cgg_f = $&cgg
  end

  destroy all
  remcirc
  let c = c + 1
end
.endc

.end
