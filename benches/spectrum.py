"""SNDR and harmonics of a coherent tone in a record of modulator codes."""
import numpy as np

LOBE = 1            # a Hann window spreads a coherent tone over its bin and one each side


def power_spectrum(y):
    """One-sided power of a Hann-windowed record, normalised so that a full-scale sine is 0 dB."""
    y = np.asarray(y, dtype=float)
    n = y.size
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)
    spectrum = np.abs(np.fft.rfft((y - y.mean()) * window)) ** 2
    return spectrum / (np.sum(window) / 2) ** 2 / 1.5      # Hann noise bandwidth


def tone_figures(y, tone_bin, band_bin):
    """SNDR over bins 2..band_bin and HD3, HD5 beside the noise floor about their bins.

    y holds codes in full-scale units (-1..+1), a whole number of tone periods long. Bins 0
    and 1 hold DC and its leakage and are left out. Powers are in dB of full scale. Each
    harmonic and its floor are summed over the same 2 LOBE + 1 bins, so they can be compared.
    """
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or y.size < 64 or not np.all(np.isfinite(y)):
        raise ValueError("the record must be a finite one-dimensional array of at least 64 codes")
    if not (LOBE + 2 <= tone_bin and 5 * tone_bin + LOBE <= y.size // 2 and tone_bin < band_bin <= y.size // 2):
        raise ValueError("the tone bin does not fit the record and the band")
    power = power_spectrum(y)

    def lobe(k):
        return np.arange(k - LOBE, k + LOBE + 1)

    signal = power[lobe(tone_bin)].sum()
    band = np.arange(2, band_bin + 1)
    rest = power[np.setdiff1d(band, lobe(tone_bin))].sum()
    taken = set(lobe(tone_bin)) | set(lobe(3 * tone_bin)) | set(lobe(5 * tone_bin)) | {0, 1}

    def against(k):
        near = [b for b in range(k - 3 * (LOBE + 1), k + 3 * (LOBE + 1) + 1)
                if b not in taken and 0 <= b < power.size]
        floor = np.mean(power[near]) * (2 * LOBE + 1)
        return 10 * np.log10(power[lobe(k)].sum() / signal), 10 * np.log10(floor / signal)

    hd3, hd3_floor = against(3 * tone_bin)
    hd5, hd5_floor = against(5 * tone_bin)
    return {
        "amplitude_dbfs": 10 * np.log10(signal),
        "sndr_db": 10 * np.log10(signal / rest),
        "hd3_dbc": hd3, "hd3_floor_dbc": hd3_floor,
        "hd5_dbc": hd5, "hd5_floor_dbc": hd5_floor,
    }
