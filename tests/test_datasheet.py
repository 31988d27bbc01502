import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import heat_range  # noqa: E402
import runlog  # noqa: E402


SWEEP = {("tt", 15, 100e3): 300.0, ("tt", 15, 60e3): 450.0, ("tt", 5, 60e3): 50.0,
         ("ff_hot", 15, 100e3): 200.0, ("ff_hot", 15, 60e3): 320.0}


def test_heat_scales_the_sweep_to_the_full_word_figure():
    assert heat_range.heat_per_one(SWEEP, "tt", 15, 100e3, 360.0, 100e3) == pytest.approx(360.0)
    assert heat_range.heat_per_one(SWEEP, "tt", 15, 60e3, 360.0, 100e3) == pytest.approx(540.0)
    assert heat_range.heat_per_one(SWEEP, "tt", 5, 60e3, 360.0, 100e3) == pytest.approx(60.0)
    assert heat_range.heat_per_one(SWEEP, "ff_hot", 15, 60e3, 100.0, 100e3) == pytest.approx(160.0)


def test_heat_refuses_missing_runs_and_bad_figures():
    with pytest.raises(KeyError, match="lacks"):
        heat_range.heat_per_one(SWEEP, "tt", 7, 60e3, 360.0, 100e3)
    with pytest.raises(KeyError, match="lacks"):
        heat_range.heat_per_one(SWEEP, "ss_cold", 15, 60e3, 360.0, 100e3)
    with pytest.raises(ValueError):
        heat_range.heat_per_one(SWEEP, "tt", 15, 60e3, -360.0, 100e3)


def test_pixel_cools_to_lower_resistance_when_warm():
    assert heat_range.pixel_resistance(20.0) == pytest.approx(60e3)
    assert heat_range.pixel_resistance(-10.0) == pytest.approx(120e3)
    with pytest.raises(ValueError):
        heat_range.pixel_resistance(60.0)


def test_spice_resistances():
    assert heat_range.ohms("60k") == pytest.approx(60e3)
    assert heat_range.ohms("1e5") == pytest.approx(1e5)
    assert heat_range.ohms("2Meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        heat_range.ohms("sixty")


def test_full_scale_power_at_the_clock():
    sweep = {(corner, word, resistance): 100.0 * word for corner in heat_range.CORNERS
             for word in range(1, 16) for resistance in (100e3, 60e3)}
    rows = heat_range.table(sweep, {"tt": 300.0, "ss_cold": 400.0, "ff_hot": 200.0}, 100e3, 60e3)
    word, energy, power = rows[-1]
    assert word == 15
    assert energy == pytest.approx([300.0, 400.0, 200.0])
    assert power == pytest.approx([1.5, 2.0, 1.0])
    assert rows[4][1] == pytest.approx([100.0, 400.0 / 3, 200.0 / 3])


def test_sweep_runs_read_the_last_parameters(tmp_path):
    for corner, word, resistance, energy in (("tt", 15, "100k", 363.0), ("ff_hot", 7, "60k", 90.0)):
        folder = tmp_path / "spec" / "dac_tran" / f"{corner}_rpix_{resistance}_word_{word}.0"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(f"* run at tt, 3.3 V, 27 C\n.param word = 15 rpix = 100k\n"
                                       f".param rpix={resistance}\n.param word={word}.0\n")
        (folder / "run.log").write_text(f"dac_energy_fj = {energy}\n")
    assert sorted(heat_range.read_sweep_runs(tmp_path)) == [("ff_hot", 7, 60e3, 90.0), ("tt", 15, 100e3, 363.0)]
    (folder / "run.log").write_text("dac_tran bench failed: no measure\n")
    with pytest.raises(KeyError, match="dac_energy_fj"):
        heat_range.read_sweep_runs(tmp_path)
    with pytest.raises(FileNotFoundError):
        heat_range.read_sweep_runs(tmp_path / "absent")


def test_datasheet_table_matches_its_generator():
    text = (ROOT / "doc" / "datasheet.rst").read_text()
    resistance = heat_range.pixel_resistance(heat_range.WORKING_RISE_K)
    rows = heat_range.table(heat_range.read_sweep(), heat_range.RUN_HEAT_FJ, heat_range.RUN_RESISTANCE, resistance)
    assert heat_range.list_table(rows) in text


def test_run_log_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: header\nheat_fj = 367.96\n# comment = 3\ndensity_a = 0.625\n")
    figures = runlog.read_figures(log)
    assert figures == {"heat_fj": pytest.approx(367.96), "density_a": pytest.approx(0.625)}
    assert runlog.need(figures, ["density_a", "heat_fj"], log) == [0.625, 367.96]
    with pytest.raises(KeyError, match="density_b"):
        runlog.need(figures, ["density_a", "density_b"], log)


def test_run_log_missing_or_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        runlog.read_figures(tmp_path / "absent.log")
    log = tmp_path / "run.log"
    log.write_text("heat_fj = nan-ish\n")
    with pytest.raises(ValueError, match="heat_fj"):
        runlog.read_figures(log)


def test_loop_plot_inputs_follow_the_bench():
    import loop_density
    runs, clocks = loop_density.loop_runs()
    inputs = {name: loop_density.effective_input(settings) for name, settings in runs.items()}
    assert clocks == 256
    assert inputs == pytest.approx({"a": 0.25, "b": 0.5, "c": -0.5, "d": 0.5})


def test_dac_plot_needs_every_code(tmp_path):
    import dac_linearity
    lines = []
    for state in ("heat", "dummy"):
        lines += [f"inl_{state}_lsb_{code} = {0.001 * code}" for code in range(16)]
        lines += [f"dnl_{state}_lsb_{code} = -0.002" for code in range(1, 16)]
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines) + "\n")
    dnl, inl = dac_linearity.per_code(log)["heat"]
    assert len(dnl) == 15 and inl[15] == pytest.approx(0.015)
    log.write_text("\n".join(line for line in lines if not line.startswith("dnl_dummy_lsb_7 ")) + "\n")
    with pytest.raises(KeyError, match="dnl_dummy_lsb_7"):
        dac_linearity.per_code(log)
