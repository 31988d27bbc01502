import numpy as np
import pytest

from seiro import noise


def test_ktc_sampling_matches_the_budget():
    value = noise.ktc_sampling(358.15, 500e-15, 125e-15)
    assert value * 1e6 == pytest.approx(13.9, abs=0.1)


def test_ktc_storage_known_answer():
    value = noise.ktc_storage(300.0, 500e-15, 125e-15, 500e-15, parasitic=0.0, osr=1)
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


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2 3 4\n5 six 7 8\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(garbled)
    with pytest.raises(noise.NoiseError):
        noise.read_unit_capacitance("nothing here\n")
    with pytest.raises(noise.NoiseError):
        noise.read_unit_capacitance("unit_cap_ff = 125\nunit_cap_ff = 125\n")
    with pytest.raises(noise.NoiseError):
        noise.read_unit_capacitance("unit_cap_ff = 1250\n")
    assert noise.read_unit_capacitance("x\nunit_cap_ff = 124.9\n") == pytest.approx(124.9e-15)


def test_estimate_sums_in_quadrature():
    frequency = np.linspace(0, 1e9, 20001)
    density = np.full_like(frequency, 5e-9)
    parts = noise.estimate(frequency, density, 125e-15, 300.0)
    total = np.sqrt(parts["noise_ota_uv"] ** 2 + parts["noise_ktc_sampling_uv"] ** 2
                    + parts["noise_ktc_storage_uv"] ** 2)
    assert parts["input_noise_uv"] == pytest.approx(total)
