comparator_devices
*******************************************************************************
* comparator_devices.sp
* Strong-arm device figures at three corners
*******************************************************************************

.control
set num_threads = 1

*==============================================================================
* Corners and devices
*==============================================================================

set conditions = ( tt_27c  ss_125c  ff_m40c )
set corners    = ( mos_tt  mos_ss   mos_ff  )
set temps      = ( 27      125      -40     )

set devices    = ( nmos_l130nm   nmos_l500nm   nmos_l1000nm   nmos_l1500nm   pmos_l130nm   )
set lengths    = ( 0.13          0.5           1.0            1.5            0.13          )
set instances  = ( @n.xn130.nsg13_lv_nmos @n.xn500.nsg13_lv_nmos @n.xn1000.nsg13_lv_nmos @n.xn1500.nsg13_lv_nmos @n.xp130.nsg13_lv_pmos )
set currents   = ( vn130#branch  vn500#branch  vn1000#branch  vn1500#branch  vp130#branch  )
set levels     = ( 0.45 0.5 0.55 0.6 0.7 )

set junctions       = ( @n.xj130.nsg13_lv_nmos @n.xn130.nsg13_lv_nmos )
set junction_labels = ( cjd_vdb_0mv_ff         cjd_vdb_600mv_ff       )

* Op-point keys
set ids_key   = [ids]
set gm_key    = [gm]
set vth_key   = [vth]
set cgg_key   = [cgg]
set cgsol_key = [cgsol]
set cgdol_key = [cgdol]
set sid_key   = [sid]
set tk_key    = [tk]
set cjd_key   = [cjd]

* Keep the file name in a case-sensitive variable, because circbyline
* lowercases its line and the kit's file name is mixed case.
setcs libfile = cornerMOSlv.lib

echo "bias_definition = abs(Vgs) as listed, abs(Vds) = 600 mV, source and bulk tied, W = 1 um, one finger"
echo "vth_model_definition = PSP op-point vth at abs(Vds) = 600 mV"
echo "vth_cc_definition = abs(Vgs) at Id = 100 nA x W/L, abs(Vds) = 50 mV"
echo "cgg_definition = PSP op-point cgg + cgsol + cgdol (intrinsic plus overlap) over drawn W x L"
echo "gamma_definition = PSP op-point sid / (4 k T gm), gamma itself is not an op-point output"
echo "cjd_definition = PSP op-point cjd of a W = 1 um, one-finger nmos with the kit's default AD and PD"

*==============================================================================
* Corners
*==============================================================================

let c = 1
while c le 3
  set condition = $conditions[$&c]

  * Circuit of one corner
  * The pmos bias mirrors the nmos bias through EGP and EDP, so VG and VD
  * set both types.
  circbyline comparator_devices $condition
  circbyline .lib $libfile $corners[$&c]
  circbyline VG     g      0    0.45
  circbyline VD     d      0    0.6
  circbyline EGP    gp     0    g    0    -1
  circbyline EDP    dp     0    d    0    -1
  circbyline VN130  d      dn130   0
  circbyline VN500  d      dn500   0
  circbyline VN1000 d      dn1000  0
  circbyline VN1500 d      dn1500  0
  circbyline VP130  dp     dp130   0
  circbyline XN130  dn130  g    0    0    sg13_lv_nmos w=1u l=0.13u ng=1
  circbyline XN500  dn500  g    0    0    sg13_lv_nmos w=1u l=0.5u  ng=1
  circbyline XN1000 dn1000 g    0    0    sg13_lv_nmos w=1u l=1.0u  ng=1
  circbyline XN1500 dn1500 g    0    0    sg13_lv_nmos w=1u l=1.5u  ng=1
  circbyline XP130  dp130  gp   0    0    sg13_lv_pmos w=1u l=0.13u ng=1
  circbyline XJ130  0      g    0    0    sg13_lv_nmos w=1u l=0.13u ng=1
  circbyline .end
  option temp=$temps[$&c]

  * Constant-current threshold
  alter vd dc = 0.05
  dc vg 0 1.2 1m
  let points = length(g)
  let d = 1
  while d le 5
    set device  = $devices[$&d]
    let target  = 100n / $lengths[$&d]
    let current = $currents[$&d]
    let current = abs(current)
    let below   = mean(current lt target) * points
    * Braces end a variable name before a dot, which ngspice would
    * otherwise read as part of the name.
    if (below lt 1) or (below gt points - 1)
      echo $condition{.}$device{.}vth_cc_mv = outside the gate sweep
    else
      let upper = below
      let lower = upper - 1
      let threshold = g[lower] + (target - current[lower]) * (g[upper] - g[lower]) / (current[upper] - current[lower])
      let vth_mv = floor(threshold * 1e4 + 0.5) / 10
      echo $condition{.}$device{.}vth_cc_mv = $&vth_mv
    end
    let d = d + 1
  end
  alter vd dc = 0.6

  * Threshold and drain junction
  alter vg dc = 0.45
  op
  let d = 1
  while d le 5
    set device   = $devices[$&d]
    set instance = $instances[$&d]
    let vth      = $instance$vth_key
    let vth_mv   = floor(abs(vth) * 1e4 + 0.5) / 10
    echo $condition{.}$device{.}vth_model_mv = $&vth_mv
    let d = d + 1
  end
  let j = 1
  while j le 2
    set junction = $junctions[$&j]
    let cjd_ff   = floor($junction$cjd_key * 1e18 + 0.5) / 1000
    echo $condition{.}nmos_w1um_ng1{.}$junction_labels[$&j] = $&cjd_ff
    let j = j + 1
  end

  * Operating points
  foreach vgs $levels
    alter vg dc = $vgs
    op
    let level_mv = floor($vgs * 1000 + 0.5)

    let d = 1
    while d le 5
      set device      = $devices[$&d]
      set instance    = $instances[$&d]
      set prefix      = $condition{.}$device{.}vgs_$&level_mv{mv}
      let gate_area   = 1.0 * $lengths[$&d]
      let ids         = $instance$ids_key
      let ids         = abs(ids)
      let gm          = $instance$gm_key
      let cgg         = $instance$cgg_key
      let overlap     = $instance$cgsol_key + $instance$cgdol_key
      let sid         = $instance$sid_key
      let temperature = $instance$tk_key

      let id_ua_per_um             = floor(ids * 1e9 + 0.5) / 1000
      let gm_over_id               = floor(gm / ids * 100 + 0.5) / 100
      let cgg_ff_per_um2           = floor((cgg + overlap) * 1e17 / gate_area + 0.5) / 100
      let cgg_intrinsic_ff_per_um2 = floor(cgg * 1e17 / gate_area + 0.5) / 100
      let gamma                    = floor(sid / (4 * boltz * temperature * gm) * 1000 + 0.5) / 1000
      echo $prefix{.}id_ua_per_um = $&id_ua_per_um
      echo $prefix{.}gm_over_id_per_v = $&gm_over_id
      echo $prefix{.}cgg_ff_per_um2 = $&cgg_ff_per_um2
      echo $prefix{.}cgg_intrinsic_ff_per_um2 = $&cgg_intrinsic_ff_per_um2
      echo $prefix{.}gamma = $&gamma
      let d = d + 1
    end
  end

  remcirc
  let c = c + 1
end
.endc

.end
