comparator_bias
*******************************************************************************
* comparator_bias.sp
* Hand-calculation figures of the drawn comparator devices
*******************************************************************************
* Run by hand from a folder that holds a copy of the kit's .spiceinit:
*   PDK=ihp-sg13g2 ngspice -b /work/main/tools/comparator_bias.sp | grep ' = '
* Sizes follow blocksizer/cells/comparator.py. Biases are those of the first
* integration phase at VCM = 0.45 V: input pair Vgs 0.35 to 0.45 V at Vds
* 0.6 V, latch nmos source at 0.7 V, integration capacitor gate at 0.76 to 1.08 V.

.control
set num_threads = 1
setcs libfile = cornerMOSlv.lib

set conditions = ( ss_hot  tt     )
set corners    = ( mos_ss  mos_tt )
set temps      = ( 125     27     )
set supplies   = ( 1.08    1.2    )

let c = 1
while c le 2
  set condition = $conditions[$&c]
  circbyline comparator_bias $condition
  circbyline .lib $libfile $corners[$&c]
  circbyline VDL dl 0 $supplies[$&c]
  circbyline VSL sl 0 0.7
  circbyline XML  dl dl sl 0 sg13_lv_nmos w=3u l=0.6u ng=1
  circbyline XML0 dl dl 0  0 sg13_lv_nmos w=3u l=0.6u ng=1
  circbyline VDI di 0 0.6
  circbyline VGI gi 0 0.40
  circbyline XI di gi 0 0 sg13_lv_nmos w=8u l=1.2u ng=1
  circbyline VGC gc 0 0.9
  circbyline XC 0 gc 0 0 sg13_lv_nmos w=7u l=1.3u ng=1
  circbyline .end
  option temp=$temps[$&c]

  * latch nmos threshold with and without the source at 0.7 V
  op
  let vth_body = @n.xml.nsg13_lv_nmos[vth]
  let vth_zero = @n.xml0.nsg13_lv_nmos[vth]
  echo $condition{.}latch_vth_vsb700mv_v = $&vth_body
  echo $condition{.}latch_vth_vsb0_v = $&vth_zero

  * input pair device
  foreach vgs 0.35 0.40 0.45
    alter vgi dc = $vgs
    op
    let ids   = @n.xi.nsg13_lv_nmos[ids]
    let gm    = @n.xi.nsg13_lv_nmos[gm]
    let gmid  = gm / ids
    let gamma = @n.xi.nsg13_lv_nmos[sid] / (4 * 1.380649e-23 * ($temps[$&c] + 273.15) * gm)
    let level = floor($vgs * 1000 + 0.5)
    echo $condition{.}pair_vgs$&level{mv}.ids_a = $&ids
    echo $condition{.}pair_vgs$&level{mv}.gm_over_id = $&gmid
    echo $condition{.}pair_vgs$&level{mv}.gamma = $&gamma
  end

  * integration capacitor, gate to grounded source, drain and bulk
  foreach vg 0.76 0.9 $supplies[$&c]
    alter vgc dc = $vg
    op
    let cgg = @n.xc.nsg13_lv_nmos[cgg] + @n.xc.nsg13_lv_nmos[cgsol] + @n.xc.nsg13_lv_nmos[cgdol]
    let level = floor($vg * 1000 + 0.5)
    echo $condition{.}integrator_vg$&level{mv}.cgg_f = $&cgg
  end
  let c = c + 1
end
.endc
.end
