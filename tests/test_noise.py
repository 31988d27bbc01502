import numpy as np
import pytest

from seiro import noise

LOG = """noise_out_cm_v = 1.65
noise_cs_ff = 500.0
noise_cwp_ff = 125.0
noise_cst_ff = 1000.0
noise_ci_ff = 1000.0
noise_summing_ff = 690.0
noise_summing_parasitic_ff = 65.0
"""


def test_ktc_sampling_matches_the_budget():
    value = noise.ktc_sampling(358.15, 500e-15, 125e-15)
    assert value * 1e6 == pytest.approx(13.9, abs=0.1)


def test_ktc_storage_known_answer():
    value = noise.ktc_storage(300.0, 500e-15, 1.25, osr=1)
    expected = np.sqrt(2 * 1.380649e-23 * 300 / 500e-15) * 1.25
    assert value == pytest.approx(expected, rel=1e-9)


def test_white_noise_is_doubled_by_cds():
    frequency = np.linspace(0, 1e9, 200001)
    density = np.full_like(frequency, 10e-9)
    value = noise.ota_sampled(frequency, density, cs=500e-15, ci=1e-12, osr=1)
    expected = np.sqrt(2 * (10e-9) ** 2 * 1e9) * 2
    assert value == pytest.approx(expected, rel=0.01)


def test_low_frequency_noise_is_removed_by_cds():
    frequency = np.linspace(1, 10e3, 1001)
    density = 1e-6 / np.sqrt(frequency)
    value = noise.ota_sampled(frequency, density, cs=500e-15, ci=1e-12, osr=1)
    plain = np.sqrt(np.trapezoid(density ** 2, frequency)) * 2
    assert value < plain * 1e-2


def test_spectrum_checks():
    with pytest.raises(noise.NoiseError):
        noise.ota_sampled([1.0], [1e-9], 500e-15, 1e-12)
    with pytest.raises(noise.NoiseError):
        noise.ota_sampled([2.0, 1.0], [1e-9, 1e-9], 500e-15, 1e-12)
    with pytest.raises(noise.NoiseError):
        noise.ota_sampled([1.0, 2.0], [np.nan, 1e-9], 500e-15, 1e-12)


def test_only_the_named_instance_is_summed():
    frequency = np.array([1.0, 10.0, 100.0])
    vectors = {
        "frequency": frequency,
        "onoise_spectrum": np.full(3, 1.0),
        "onoise_n.xota.xm1.nsg13_hv_nmos": np.full(3, 3e-9),
        "onoise_n.xota.xm1.nsg13_hv_nmos_idid": np.full(3, 2e-9),
        "onoise_n.xota.xm1.nsg13_hv_nmos_flicker": np.full(3, 1e-9),
        "onoise_xota.xr2": np.full(3, 4e-9),
        "onoise_n.xcore.xsjp_s.xn.nsg13_hv_nmos": np.full(3, 1e-6),
        "onoise_xprobe.xota_like": np.full(3, 1e-6),
    }
    found_frequency, density = noise.ota_density(vectors)
    assert np.array_equal(found_frequency, frequency)
    assert density == pytest.approx(np.full(3, 5e-9))


def test_capacitances_from_the_log():
    values = noise.read_capacitances("other lines\n" + LOG)
    assert values["cs"] == pytest.approx(500e-15)
    assert values["summing"] == pytest.approx(690e-15)
    assert set(values) == {"cs", "cwp", "cst", "ci", "summing"}


def test_storage_capacitor_window_follows_the_design():
    assert noise.read_capacitances(LOG.replace("noise_cst_ff = 1000.0", "noise_cst_ff = 1030.0"))["cst"] == pytest.approx(1030e-15)
    with pytest.raises(noise.NoiseError):
        noise.read_capacitances(LOG.replace("noise_cst_ff = 1000.0", "noise_cst_ff = 480.0"))


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "absent.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tfrequency\tfrequency\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(garbled)
    with pytest.raises(noise.NoiseError):
        noise.ota_density({"frequency": np.ones(2), "onoise_xcore.xn": np.ones(2)})
    with pytest.raises(noise.NoiseError):
        noise.read_capacitances("nothing here\n")
    with pytest.raises(noise.NoiseError):
        noise.read_capacitances(LOG + LOG)
    with pytest.raises(noise.NoiseError):
        noise.read_capacitances(LOG.replace("noise_cs_ff = 500.0", "noise_cs_ff = 5e-13"))
    with pytest.raises(noise.NoiseError):
        noise.read_capacitances(LOG.replace("noise_ci_ff = 1000.0", "noise_ci_ff = one"))
    with pytest.raises(noise.NoiseError):
        noise.read_capacitances(LOG.replace("noise_summing_ff = 690.0", "noise_summing_ff = 600.0"))


def test_estimate_known_answer():
    frequency = np.linspace(0, 1e9, 20001)
    density = np.full_like(frequency, 5e-9)
    capacitance = noise.read_capacitances(LOG)
    parts = noise.estimate(frequency, density, capacitance, 300.0)
    ota = np.sqrt(2 * (5e-9) ** 2 * 1e9 / 256) * 2
    sampling = np.sqrt(4 * 1.380649e-23 * 300 * 625e-15 / (500e-15 ** 2 * 256))
    storage = np.sqrt(2 * 1.380649e-23 * 300 / 1000e-15 / 256) * 690 / 500
    assert parts["noise_ota_uv"] == pytest.approx(ota * 1e6, rel=0.01)
    assert parts["noise_ktc_sampling_uv"] == pytest.approx(sampling * 1e6, rel=1e-6)
    assert parts["noise_ktc_storage_uv"] == pytest.approx(storage * 1e6, rel=1e-6)
    assert parts["input_noise_uv"] == pytest.approx(np.sqrt(ota ** 2 + sampling ** 2 + storage ** 2) * 1e6, rel=0.01)
