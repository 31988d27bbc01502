import math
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


MODEL_FIGURES = {
    "ota1_gain_db": 70.685, "ota1_gbw_mhz": 96.4373, "ota1_slew_v_us": 37.8099, "ota1_swing_v": 0.978223,
    "ota2_gain_db": 67.9298, "ota2_gbw_mhz": 76.9639, "ota2_slew_v_us": 31.0969, "ota2_swing_v": 1.00318,
    "heat_fj": 404.904, "heat_charge_fc": 0.0512, "cds_gain": 0.510761, "int1_offset_mv": 0.0164558,
    "noise_ota_uv": 12.8691, "noise_ktc_sampling_uv": 12.5636, "noise_ktc_storage_uv": 14.1713,
    "input_noise_uv": 22.8972, "cs_ff": 516.454, "cwp_ff": 133.749, "cst_ff": 526.529, "ci_ff": 1016.87,
    "summing_ff": 933.352, "cmp_offset_mv": 0.0, "cmp_hysteresis_mv": -1.21,
}


def model_log(figures):
    """A model bench log printed as benches/model.py prints it, from exact figures."""
    from seiro import model
    loop = model.Loop(figures)
    pixel = model.Pixel(figures["heat_fj"])
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines += [f"{name} = {value:.6g}" for name, value in loop.parameters.items() if name not in figures]
    lines += [f"heat_per_bit_working_fj = {pixel.energy * 1e15:.6g}", f"thermal_loop_gain = {pixel.loop_gain:.6g}",
              f"sndr_db = {model.model_sndr(loop):.3f}", f"settle_ms = {pixel.settle_ms(loop):.4f}"]
    return "\n".join(lines) + "\n"


def test_model_curves_rebuild_the_logged_loop():
    import model_curves
    loop, pixel, printed = model_curves.rebuild(model_log(MODEL_FIGURES))
    sndr, settle = model_curves.check_results(loop, pixel, printed)
    assert sndr == pytest.approx(printed["sndr_db"], abs=model_curves.SNDR_TOLERANCE_DB)
    assert settle == pytest.approx(printed["settle_ms"], abs=model_curves.SETTLE_TOLERANCE_MS)
    assert pixel.energy == pytest.approx(413.695e-15)


def test_model_curves_refuse_a_missing_or_garbled_log():
    import model_curves
    text = model_log(MODEL_FIGURES)
    for dropped in ("ota1_swing_v", "noise_ota_uv", "heat_fj", "int1_tau_ns", "sndr_db"):
        short = "\n".join(line for line in text.splitlines() if not line.startswith(f"{dropped} ="))
        with pytest.raises(model_curves.CurveError, match=dropped):
            model_curves.rebuild(short)
    with pytest.raises(model_curves.CurveError, match="ota2_gbw_mhz"):
        model_curves.rebuild(text.replace("ota2_gbw_mhz = 76.9639", "ota2_gbw_mhz = fast"))
    with pytest.raises(model_curves.CurveError, match="int1_tau_ns"):
        model_curves.rebuild(text.replace("int1_tau_ns = ", "int1_tau_ns = 1"))


def test_model_curves_catch_a_log_from_another_loop():
    import model_curves
    text = model_log(MODEL_FIGURES)
    sndr = next(line for line in text.splitlines() if line.startswith("sndr_db ="))
    loop, pixel, printed = model_curves.rebuild(text.replace(sndr, "sndr_db = 80.000"))
    with pytest.raises(model_curves.CurveError, match="SNDR"):
        model_curves.check_results(loop, pixel, printed)


def test_model_curves_level_sndr_matches_the_bench_code():
    import model_curves
    from seiro import model
    loop = model.Loop(MODEL_FIGURES)
    values = model_curves.output(loop, model.SINE_AMPLITUDE)
    signal, rest = model_curves.signal_and_rest(values)
    assert 10 * math.log10(signal / rest) == pytest.approx(model.sndr_db(values), abs=1e-9)
    assert model_curves.clipping_onset([80.0, 85.0, 70.0], [80.05, 85.0, 75.0]) == 2
    assert model_curves.clipping_onset([80.0], [80.05]) is None


def test_decimated_spectrum_matches_the_bench_and_needs_its_figure():
    import decimated_spectrum
    import model_curves
    from seiro import decimator, model
    loop = model.Loop(MODEL_FIGURES)
    bits, values, sndr = decimated_spectrum.decimated(loop)
    assert len(values) == 512
    assert sndr == pytest.approx(decimator.decimated_sndr_db(model.sine_bits(loop), 512), abs=1e-9)

    text = model_log(MODEL_FIGURES)
    with pytest.raises(model_curves.CurveError, match="decimated_sndr_db"):
        decimated_spectrum.check_decimated(sndr, text)
    assert decimated_spectrum.check_decimated(sndr, text + f"decimated_sndr_db = {sndr:.3f}\n") == pytest.approx(sndr, abs=1e-3)
    with pytest.raises(model_curves.CurveError, match="decimated SNDR"):
        decimated_spectrum.check_decimated(sndr, text + "decimated_sndr_db = 70.000\n")
