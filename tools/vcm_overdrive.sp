vcm_overdrive
*******************************************************************************
* vcm_overdrive.sp
* Top-plate switch overdrive and resistance versus VCM
*******************************************************************************

.control
set num_threads = 1

*==============================================================================
* Conditions and devices
*==============================================================================

set conditions = ( ss_m40c  ss_125c  tt_27c )
set corners    = ( mos_ss   mos_ss   mos_tt )
set temps      = ( -40      125      27     )
set supplies   = ( 1.08     1.08     1.20   )

set devices    = ( nmos_l130nm   nmos_l500nm   pmos_l130nm   pmos_l500nm   )
set lengths    = ( 0.13          0.5           0.13          0.5           )
set polarities = ( 1             1             -1            -1            )
set gates      = ( gn            gn            gp            gp            )
set currents   = ( vn130#branch  vn500#branch  vp130#branch  vp500#branch  )
set resistors  = ( vrn130#branch vrn500#branch vrp130#branch vrp500#branch )

* Keep the file name in a case-sensitive variable, because circbyline
* lowercases its line and the kit's file name is mixed case.
setcs libfile = cornerMOSlv.lib

echo "vth_definition = gate voltage less VCM at Id = 100 nA x W/L, Vds = +50 mV (nmos) or -50 mV (pmos), source at VCM"
echo "overdrive_definition = abs(Vgs) less abs(Vth), gate at VDD (nmos) or 0 (pmos)"
echo "ron_definition = 10 mV over Id, W = 1 um, gate at VDD (nmos) or 0 (pmos)"

*==============================================================================
* Sweeps
*==============================================================================

let c = 1
while c le 3
  set condition = $conditions[$&c]

  * Circuit of one condition
  circbyline vcm_overdrive $condition
  circbyline .lib $libfile $corners[$&c]
  circbyline VDD    vdd    0    $supplies[$&c]
  circbyline VS     s      0    0.2
  circbyline VGN    gn     0    0
  circbyline VGP    gp     gn   -1.0
  circbyline VN130  dn130  s    0.05
  circbyline VN500  dn500  s    0.05
  circbyline VP130  dp130  s    -0.05
  circbyline VP500  dp500  s    -0.05
  circbyline XN130  dn130  gn   s    0    sg13_lv_nmos w=1u l=0.13u ng=1
  circbyline XN500  dn500  gn   s    0    sg13_lv_nmos w=1u l=0.5u  ng=1
  circbyline XP130  dp130  gp   s    vdd  sg13_lv_pmos w=1u l=0.13u ng=1
  circbyline XP500  dp500  gp   s    vdd  sg13_lv_pmos w=1u l=0.5u  ng=1
  circbyline VRN130 drn130 s    0.01
  circbyline VRN500 drn500 s    0.01
  circbyline VRP130 drp130 s    -0.01
  circbyline VRP500 drp500 s    -0.01
  circbyline XRN130 drn130 vdd  s    0    sg13_lv_nmos w=1u l=0.13u ng=1
  circbyline XRN500 drn500 vdd  s    0    sg13_lv_nmos w=1u l=0.5u  ng=1
  circbyline XRP130 drp130 0    s    vdd  sg13_lv_pmos w=1u l=0.13u ng=1
  circbyline XRP500 drp500 0    s    vdd  sg13_lv_pmos w=1u l=0.5u  ng=1
  circbyline .end
  option temp=$temps[$&c]

  * The pmos gate follows gn less 1 V, so one sweep serves both types.
  dc vgn 0 2.0 1m vs 0.2 1.0 0.05

  let supply  = $supplies[$&c]
  let levels  = 17
  let points  = length(gn) / levels
  let minimum = 0.15

  let d = 1
  while d le 4
    set device     = $devices[$&d]
    let polarity   = $polarities[$&d]
    let target     = 100n / $lengths[$&d]
    let gate       = $gates[$&d]
    let current    = $currents[$&d]
    let current    = abs(current)
    let on_current = $resistors[$&d]
    let on_current = abs(on_current)
    let gate_on    = supply * (1 + polarity) / 2
    let overdrive  = vector(levels)
    let vcm        = vector(levels)

    * Threshold and overdrive at each level
    let j = 0
    while j lt levels
      let first    = j * points
      let last     = first + points - 1
      let segment  = current[first,last]
      let below    = mean(segment lt target) * points
      let vcm[j]   = s[first]
      let level_mv = floor(s[first] * 1000 + 0.5)

      * Braces end a variable name before a dot, which ngspice would
      * otherwise read as part of the name.
      set prefix = $condition{.}$device{.}vcm_$&level_mv{mv}

      if (below lt 1) or (below gt points - 1)
        echo $prefix{.}vth_mv = outside the gate sweep
        let overdrive[j] = -1
      else
        let rising = current[first] lt target
        if rising
          let upper = first + below
        else
          let upper = first + points - below
        end
        let lower = upper - 1
        let threshold_gate = gate[lower] + (target - current[lower]) * (gate[upper] - gate[lower]) / (current[upper] - current[lower])
        let vth = polarity * (threshold_gate - s[first])
        let overdrive[j] = polarity * (gate_on - threshold_gate)

        let vth_mv       = floor(vth * 1e4 + 0.5) / 10
        let overdrive_mv = floor(overdrive[j] * 1e4 + 0.5) / 10
        let ron_kohm     = floor(0.01 / on_current[first] / 10 + 0.5) / 100
        echo $prefix{.}vth_mv = $&vth_mv
        echo $prefix{.}overdrive_mv = $&overdrive_mv
        echo $prefix{.}ron_kohm = $&ron_kohm
      end
      let j = j + 1
    end

    * Levels with enough overdrive
    let low  = -1
    let high = -1
    let j = 0
    while j lt levels
      if overdrive[j] ge minimum
        if low lt 0
          let low = j
        end
        let high = j
      end
      let j = j + 1
    end

    set prefix = $condition{.}$device
    if low lt 0
      echo $prefix{.}vcm_low_mv = none
      echo $prefix{.}vcm_high_mv = none
    else
      if low eq 0
        let edge_mv = floor(vcm[0] * 1e4 + 0.5) / 10
        echo $prefix{.}vcm_low_mv = $&edge_mv (sweep end)
      else
        let k = low - 1
        let edge = vcm[k] + (minimum - overdrive[k]) * (vcm[low] - vcm[k]) / (overdrive[low] - overdrive[k])
        let edge_mv = floor(edge * 1e4 + 0.5) / 10
        echo $prefix{.}vcm_low_mv = $&edge_mv
      end
      if high eq levels - 1
        let edge_mv = floor(vcm[high] * 1e4 + 0.5) / 10
        echo $prefix{.}vcm_high_mv = $&edge_mv (sweep end)
      else
        let k = high + 1
        let edge = vcm[high] + (overdrive[high] - minimum) * (vcm[k] - vcm[high]) / (overdrive[high] - overdrive[k])
        let edge_mv = floor(edge * 1e4 + 0.5) / 10
        echo $prefix{.}vcm_high_mv = $&edge_mv
      end
    end
    let d = d + 1
  end

  remcirc
  let c = c + 1
end
.endc

.end
