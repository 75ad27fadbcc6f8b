# ============================================================================
# test_ramp.py : ramp load, settling, ladder current and overdrive
# ============================================================================

import math
import re
import subprocess
from functools import partial
from pathlib import Path

import pytest

from blocksizer import ramp
from blocksizer.kit import kit_root, model_folder
from framing import deck_body

DECK   = Path(__file__).resolve().parents[1] / "tools" / "ramp_settling.sp"
NUMBER = r"[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?"
BAD    = [-1.0, 0.0, math.nan, math.inf, "800", None]

# pytest.approx alone would pass any two capacitances within 1e-12 F
approx = partial(pytest.approx, rel=1e-6, abs=0.0)


# --------------------------------------------------------------- kit files ---

def extraction_figures(variant: str) -> dict:
    """TopMetal2 figures of one variant of the kit's magic extraction file."""
    path = kit_root() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    patterns = {
        "sheet":  r"resist\s+\(allm7\)/metal7\s+(" + NUMBER + ")",
        "area":   r"defaultoverlap\s+allm7\s+metal7\s+allm5\s+metal5\s+(" + NUMBER + ")",
        "fringe": r"defaultsideoverlap\s+allm7\s+metal7\s+allm5\s+metal5\s+(" + NUMBER + ")",
    }
    found = {name: [] for name in patterns}
    active = True
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            names = "".join(words[1:])
            active = names == "*" or variant in names.split(",")
            continue
        for name, pattern in patterns.items():
            match = re.fullmatch(pattern, line.strip())
            if active and match:
                found[name].append(float(match.group(1)))
    assert all(len(values) == 1 for values in found.values()), f"{path} variant {variant}: {found}"
    return {name: values[0] for name, values in found.items()}


@pytest.mark.parametrize("passive, variant", [("typ", "()"), ("wcs", "(hrhc)"), ("bcs", "(lrlc)")])
def test_topmetal2_figures_are_the_kit_figures(passive, variant):
    figures = extraction_figures(variant)
    assert ramp.TOPMETAL2_SHEET_OHM[passive] == approx(figures["sheet"] * 1e-3, rel=1e-9)
    assert ramp.TOPMETAL2_AREA_F[passive] == approx(figures["area"] * 1e-18, rel=1e-9)
    assert ramp.TOPMETAL2_FRINGE_F[passive] == approx(figures["fringe"] * 1e-18, rel=1e-9)


def test_rppd_figures_are_the_kit_figures():
    corners = (model_folder() / "cornerRES.lib").read_text()
    for passive, sheet in ramp.RPPD_SHEET_OHM.items():
        block = re.search(r"^\.LIB\s+res_" + passive + r"\s*$(.*?)^\.ENDL", corners, re.MULTILINE | re.DOTALL)
        assert block, f"cornerRES.lib has no res_{passive}"
        found = re.findall(r"rsh_rppd\s*=\s*(" + NUMBER + ")", block.group(1))
        assert [float(value) for value in found] == [sheet]
    model = (model_folder() / "resistors_mod.lib").read_text()
    block = re.search(r"^\.model\s+res_rppd\s+r3_cmc(.*?)^\.ends", model, re.MULTILINE | re.DOTALL)
    assert block, "resistors_mod.lib has no res_rppd"
    assert float(re.search(r"\+tc1=(" + NUMBER + ")", block.group(1)).group(1)) == ramp.RPPD_TC1
    assert float(re.search(r"\+tc2=(" + NUMBER + ")", block.group(1)).group(1)) == ramp.RPPD_TC2


def switch_capacitances(folder: Path, corner: str) -> list:
    """On capacitance in F of the RAMP switch pair from 0 to 1.0 V, from ngspice with the kit's models."""
    setting = ramp.condition(corner)
    width, length = ramp.SWITCH_SIZE_UM
    deck = f"""switch on capacitance at {corner}
.lib {model_folder() / 'cornerMOSlv.lib'} {setting.mos}
.temp {setting.temperature_c}
VDD vdd  0 {setting.vdd_v}
VL  line 0 dc 0 ac 1
XN  line vdd line 0   sg13_lv_nmos w={width}u l={length}u ng=1
XP  line 0   line vdd sg13_lv_pmos w={width}u l={length}u ng=1
.control
set num_threads = 1
foreach level 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alter vl dc = $level
  ac lin 1 1e6 1e6
  let capacitance = imag(-vl#branch) / (2 * pi * 1e6)
  echo on_capacitance = $&capacitance
end
.endc
.end
"""
    (folder / ".spiceinit").write_text((kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text())
    (folder / f"switch_{corner}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"switch_{corner}.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = [float(value) for value in re.findall(r"^on_capacitance = (" + NUMBER + ")$", result.stdout,
                                                   re.MULTILINE)]
    assert len(values) == 11, result.stdout[-2000:]
    return values


@pytest.mark.parametrize("corner", list(ramp.CORNERS))
def test_switch_capacitance_against_the_kit(tmp_path, corner):
    largest = max(switch_capacitances(tmp_path, corner))
    assert ramp.SWITCH_F[corner] == approx(largest, rel=0.03)


# -------------------------------------------------------------------- load ---

def test_column_load_by_hand():
    # unit 1.65 fF/um^2 x 20 + 0.04 fF/um x 2 x (2.4 + 8.3333) = 33.8587 fF,
    # rest 63 x 33.8587 + 100 = 2233.097 fF, in series 33.3530 fF, switch 3.7 fF
    assert ramp.unit_capacitance_f(20.0, "ss_hot") == approx(33.8587e-15, rel=1e-5)
    assert ramp.column_load_f(20.0, "ss_hot", switch_f=0.0) == approx(33.3530e-15, rel=1e-5)
    assert ramp.column_load_f(20.0, "ss_hot") == approx(37.0530e-15, rel=1e-5)


def test_line_by_hand():
    # (7.067 aF/um^2 x 10 um + 2 x 39.048 aF/um) x 20500 um = 3.04970 pF;
    # 15 mOhm x (1 + 3.9e-3 x 98) x 2050 squares = 42.5027 Ohm
    assert ramp.line_capacitance_f("ss_hot") == approx(3.04970e-12, rel=1e-5)
    assert ramp.line_resistance_ohm("ss_hot") == approx(42.5027, rel=1e-5)
    assert ramp.line_resistance_ohm("tt") == approx(22.55, rel=1e-9)


def test_load_against_the_architecture():
    # 32 pF and 39 pF at ss_hot; the kit's line and switch put the load up to 8 % above
    for area, figure in [(16.0, 32e-12), (20.0, 39e-12)]:
        load = ramp.ramp_load(area, "ss_hot")
        assert figure <= load <= 1.08 * figure
    assert ramp.ramp_load(20.0, "ss_hot") == approx(1024 * 37.0530e-15 + 3.04970e-12, rel=1e-5)


def test_load_grows_with_the_unit_and_the_corner():
    loads = [ramp.ramp_load(area, "ss_hot") for area in (9.0, 12.0, 16.0, 20.0, 25.0)]
    assert loads == sorted(loads) and len(set(loads)) == len(loads)
    assert ramp.ramp_load(16.0, "ff_cold") < ramp.ramp_load(16.0, "tt") < ramp.ramp_load(16.0, "ss_hot")


# ------------------------------------------------------------------ ladder ---

def test_rppd_factor_by_hand():
    # 286 / 260 x (1 + 170e-6 x 98 + 0.4e-6 x 98^2); 234 / 260 x (1 - 170e-6 x 67 + 0.4e-6 x 67^2)
    assert ramp.rppd_factor("ss_hot") == approx(1.1 * 1.0205016, rel=1e-7)
    assert ramp.rppd_factor("ff_cold") == approx(0.9 * 0.9904056, rel=1e-7)
    assert ramp.rppd_factor("tt") == 1.0


def test_ladder_thevenin_by_tap():
    assert ramp.ladder_thevenin_ohm(800, "tt") == approx(200.0)
    assert ramp.ladder_thevenin_ohm(800, "tt", tap=1) == approx(800 * 19 / 400)
    assert ramp.ladder_thevenin_ohm(800, "tt", tap=0) == 0.0
    assert ramp.ladder_thevenin_ohm(800, "tt", tap=20) == 0.0
    taps = [ramp.ladder_thevenin_ohm(800, "ss_hot", tap=tap) for tap in range(21)]
    assert max(taps) == taps[10]
    for tap in (-1, 21, 10.0):
        with pytest.raises(ValueError):
            ramp.ladder_thevenin_ohm(800, "tt", tap=tap)


def test_ladder_current_by_hand():
    # 1.00 V over the ladder; 0.3 kOhm gives 3.3 uA a column at tt (architecture, section 4.5)
    assert ramp.ladder_current_ua(300, "tt") == approx(3333.333, rel=1e-6)
    assert ramp.ladder_share_ua(300, "tt") == approx(3.255208, rel=1e-6)
    assert round(ramp.ladder_share_ua(300, "tt"), 1) == 3.3
    assert ramp.ladder_share_ua(300, "ff_cold") == approx(3.255208 / (0.9 * 0.9904056), rel=1e-6)
    assert ramp.ladder_share_ua(300, "ff_cold", columns=1) == approx(ramp.ladder_current_ua(300, "ff_cold"))


def test_ladder_current_falls_with_resistance():
    shares = [ramp.ladder_share_ua(ladder, "ff_cold") for ladder in (200, 300, 800, 1800)]
    assert shares == sorted(shares, reverse=True)
    assert ramp.ladder_share_ua(300, "ss_hot") < ramp.ladder_share_ua(300, "tt") < ramp.ladder_share_ua(300, "ff_cold")


@pytest.mark.parametrize("value", BAD)
def test_ladder_bad_resistance(value):
    with pytest.raises(ValueError):
        ramp.ladder_current_ua(value, "tt")
    with pytest.raises(ValueError):
        ramp.ladder_share_ua(value, "tt")


def test_ladder_share_bad_columns():
    for columns in (0, -1, 1024.0):
        with pytest.raises(ValueError):
            ramp.ladder_share_ua(300, "tt", columns=columns)


# ---------------------------------------------------------------- settling ---

def test_single_pole_without_line_resistance():
    assert ramp.step_residue(500.0, 0.0, 40e-12, 25.0) == approx(math.exp(-1.25), rel=1e-12)
    assert ramp.step_residue(500.0, 1e-9, 40e-12, 25.0) == approx(math.exp(-1.25), rel=1e-9)
    assert ramp.line_time_constant_ns(500.0, 0.0, 40e-12) == approx(20.0, rel=1e-12)


def test_stiff_source_gives_the_open_line_series():
    # far end of an RC line from a stiff source: sum 4 / pi (-1)^n / (2n + 1) exp(-(2n + 1)^2 pi^2 t / (4 R C))
    line, load, settle = 1000.0, 10e-12, 2.0
    scale = line * load / 1e-9
    series = sum(4 / math.pi * (-1) ** n / (2 * n + 1) * math.exp(-(2 * n + 1) ** 2 * math.pi ** 2 * settle / (4 * scale))
                 for n in range(200))
    assert ramp.step_residue(1e-6, line, load, settle) == approx(series, rel=1e-5)


def test_weak_line_adds_a_third_of_its_resistance():
    # source well above the line: the slowest pole is near (Rs + Rl / 3) C
    assert ramp.line_time_constant_ns(470.0, 40.0, 40e-12) == approx((470.0 + 40.0 / 3) * 0.04, rel=0.003)


def test_architecture_figures_with_its_loads():
    # 1.1 x 1.0205 x 800 / 4 + 250 = 474.51 Ohm; 32 pF leaves 0.19 and 39 pF 0.26 after
    # 25 ns; 0.3 kOhm and 150 Ohm into 39 pF give 9.1 ns (architecture, section 4.5)
    source = ramp.ramp_source_ohm(800, 250, "ss_hot")
    assert source == approx(474.51, abs=0.01)
    assert round(ramp.step_residue(source, 0.0, 32e-12, 25.0), 2) == 0.19
    assert round(ramp.step_residue(source, 0.0, 39e-12, 25.0), 2) == 0.26
    example = ramp.ramp_source_ohm(300, 150, "ss_hot")
    assert round(ramp.line_time_constant_ns(example, 0.0, 39e-12), 1) == 9.1
    # the ladder at res_typ and 27 C (800 / 4 + 250 and 300 / 4 + 150 Ohm) misses all three
    assert round(ramp.step_residue(450.0, 0.0, 32e-12, 25.0), 2) != 0.19
    assert round(ramp.step_residue(450.0, 0.0, 39e-12, 25.0), 2) != 0.26
    assert round(ramp.line_time_constant_ns(225.0, 0.0, 39e-12), 1) != 9.1


def test_full_model_against_the_architecture():
    # line resistance and the kit's switch put the residue up to 25 % and the time constant 15 % above
    for area, figure in [(16.0, 0.19), (20.0, 0.26)]:
        residue = ramp.ramp_residue_lsb(area, 800, 250, "ss_hot")
        assert figure <= residue <= 1.25 * figure
    tau = ramp.ramp_time_constant_ns(20.0, 300, 150, "ss_hot")
    assert 9.1 <= tau <= 1.15 * 9.1
    assert ramp.ramp_residue_lsb(20.0, 300, 150, "ss_hot") < 1 / 8 < ramp.ramp_residue_lsb(20.0, 800, 250, "ss_hot")


def test_residue_rises_with_resistance_and_unit():
    ladders = [ramp.ramp_residue_lsb(16.0, ladder, 250, "ss_hot") for ladder in (200, 400, 800, 1600)]
    gates = [ramp.ramp_residue_lsb(16.0, 800, gate, "ss_hot") for gate in (50, 150, 250, 500)]
    areas = [ramp.ramp_residue_lsb(area, 800, 250, "ss_hot") for area in (9.0, 16.0, 20.0, 25.0)]
    for series in (ladders, gates, areas):
        assert series == sorted(series) and len(set(series)) == len(series)
    times = [ramp.ramp_residue_lsb(16.0, 800, 250, "ss_hot", settle) for settle in (5.0, 15.0, 25.0, 40.0)]
    assert times == sorted(times, reverse=True)
    assert ramp.ramp_residue_lsb(20.0, 800, 250, "ss_hot", taps=2) == \
        approx(2 * ramp.ramp_residue_lsb(20.0, 800, 250, "ss_hot"), rel=1e-12)
    assert ramp.ramp_residue_lsb(20.0, 800, 250, "ff_cold") < ramp.ramp_residue_lsb(20.0, 800, 250, "ss_hot")


@pytest.mark.parametrize("area", [9.0, 25.0])
def test_unit_area_just_inside(area):
    assert ramp.ramp_load(area, "ss_hot") > 0
    assert 0 < ramp.ramp_residue_lsb(area, 800, 250, "ss_hot") < 1


@pytest.mark.parametrize("area", [8.99, 25.01])
def test_unit_area_just_past(area):
    with pytest.raises(ValueError):
        ramp.ramp_load(area, "ss_hot")
    with pytest.raises(ValueError):
        ramp.ramp_residue_lsb(area, 800, 250, "ss_hot")


@pytest.mark.parametrize("value", BAD)
def test_settling_bad_inputs(value):
    with pytest.raises(ValueError):
        ramp.ramp_load(value, "ss_hot")
    with pytest.raises(ValueError):
        ramp.ramp_residue_lsb(value, 800, 250, "ss_hot")
    with pytest.raises(ValueError):
        ramp.ramp_residue_lsb(16.0, value, 250, "ss_hot")
    with pytest.raises(ValueError):
        ramp.ramp_residue_lsb(16.0, 800, value, "ss_hot")
    with pytest.raises(ValueError):
        ramp.ramp_residue_lsb(16.0, 800, 250, "ss_hot", value)
    with pytest.raises(ValueError):
        ramp.step_residue(value, 40.0, 40e-12, 25.0)


def test_array_arguments_fail():
    with pytest.raises(ValueError):
        ramp.ramp_load([16.0, 20.0], "ss_hot")


def test_taps_bounds():
    assert ramp.ramp_residue_lsb(16.0, 800, 250, "ss_hot", taps=20) > 0
    for taps in (0, 21, 1.0):
        with pytest.raises(ValueError):
            ramp.ramp_residue_lsb(16.0, 800, 250, "ss_hot", taps=taps)


@pytest.mark.parametrize("corner", ["wcs", "ss_cold", "SS_HOT", None, 1])
def test_unknown_corner(corner):
    with pytest.raises(ValueError):
        ramp.ramp_load(16.0, corner)
    with pytest.raises(ValueError):
        ramp.ramp_residue_lsb(16.0, 800, 250, corner)
    with pytest.raises(ValueError):
        ramp.ladder_current_ua(300, corner)


# ------------------------------------------------------- second simulation ---

def deck_residue(folder: Path, name: str, source: float, line: float, load: float, taps: int) -> tuple:
    """Far and near residue in LSB from tools/ramp_settling.sp for one design point."""
    values = {"rsource": source, "rsection": line / 20, "csection": load / 20, "step_v": taps * ramp.TAP_STEP_V,
              "lsb_v": ramp.TAP_STEP_V, "tedge": 1e-9, "tsettle": ramp.SETTLE_NS * 1e-9}
    settings = " ".join(f"{key}={value!r}" for key, value in values.items())
    (folder / f"{name}.sp").write_text(f"* ramp_settling at {name}\n.param {settings}\n{deck_body(DECK)}")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = dict(re.findall(r"^(far_residue_lsb|near_residue_lsb) = (" + NUMBER + ")$", result.stdout, re.MULTILINE))
    assert set(figures) == {"far_residue_lsb", "near_residue_lsb"}, result.stdout[-2000:]
    return float(figures["far_residue_lsb"]), float(figures["near_residue_lsb"])


@pytest.mark.parametrize("area, ladder, gate, width, taps", [
    (20.0, 800, 250, ramp.LINE_WIDTH_UM, 1),
    (16.0, 300, 150, 2.0, 2),
])
def test_residue_against_ngspice(tmp_path, area, ladder, gate, width, taps):
    source = ramp.ramp_source_ohm(ladder, gate, "ss_hot")
    line = ramp.line_resistance_ohm("ss_hot", width_um=width)
    load = ramp.ramp_load(area, "ss_hot", line_width_um=width)
    model = ramp.ramp_residue_lsb(area, ladder, gate, "ss_hot", taps=taps, line_width_um=width)
    far, near = deck_residue(tmp_path, f"point_{area:g}_{ladder}", source, line, load, taps)
    assert far == approx(model, rel=0.02)
    assert 0 < near < far
    # a time constant 2 times longer or shorter lies far outside the tolerance
    for scale in (0.5, 2.0):
        assert far != approx(taps * ramp.step_residue(source * scale, line * scale, load, ramp.SETTLE_NS),
                                    rel=0.02)


# --------------------------------------------------------------- overdrive ---

def test_nmos_overdrive_of_the_datasheet():
    # nmos L 0.5 um at ss, -40 C, 1.08 V: 208 mV at VCM 0.45 V and 152 mV at 0.50 V
    assert ramp.switch_overdrive_v(0.45, 0.422, 1.08) == approx(0.208, abs=1e-9)
    assert ramp.switch_overdrive_v(0.50, 0.428, 1.08) == approx(0.152, abs=1e-9)
    assert ramp.highest_vcm_v(0.428, 1.08) == approx(0.502, abs=1e-9)


def test_transmission_gate_takes_the_larger():
    # at 0.70 V the nmos has -69 mV and the pmos 178 mV
    assert ramp.nmos_overdrive_v(0.70, 0.449, 1.08) == approx(-0.069, abs=1e-9)
    assert ramp.pmos_overdrive_v(0.70, 0.522, 1.08) == approx(0.178, abs=1e-9)
    assert ramp.switch_overdrive_v(0.70, 0.449, 1.08, pmos_vth_v=0.522) == approx(0.178, abs=1e-9)
    assert ramp.switch_overdrive_v(0.20, 0.449, 1.08, pmos_vth_v=0.522) == approx(0.431, abs=1e-9)


def test_overdrive_bound_of_vcm():
    ceiling = ramp.highest_vcm_v(0.43, 1.08)
    assert ramp.switch_overdrive_v(ceiling - 0.001, 0.43, 1.08) > ramp.MIN_OVERDRIVE_V
    assert ramp.switch_overdrive_v(ceiling + 0.001, 0.43, 1.08) < ramp.MIN_OVERDRIVE_V


def test_overdrive_falls_with_level_and_threshold():
    levels = [ramp.switch_overdrive_v(level, 0.43, 1.08) for level in (0.3, 0.4, 0.5, 0.6)]
    thresholds = [ramp.switch_overdrive_v(0.45, vth, 1.08) for vth in (0.35, 0.43, 0.49, 0.55)]
    assert levels == sorted(levels, reverse=True)
    assert thresholds == sorted(thresholds, reverse=True)


def test_overdrive_level_bounds():
    assert ramp.switch_overdrive_v(0.0, 0.43, 1.08) == approx(0.65)
    assert ramp.switch_overdrive_v(1.08, 0.43, 1.08) == approx(-0.43)
    for level in (-0.001, 1.081):
        with pytest.raises(ValueError):
            ramp.switch_overdrive_v(level, 0.43, 1.08)


@pytest.mark.parametrize("value", [-0.4, 0.0, math.nan, "0.4", None])
def test_overdrive_bad_inputs(value):
    with pytest.raises(ValueError):
        ramp.switch_overdrive_v(0.45, value, 1.08)
    with pytest.raises(ValueError):
        ramp.switch_overdrive_v(0.45, 0.43, value)
    with pytest.raises(ValueError):
        ramp.highest_vcm_v(value, 1.08)
    if value is not None:
        with pytest.raises(ValueError):
            ramp.switch_overdrive_v(0.45, 0.43, 1.08, pmos_vth_v=value)
