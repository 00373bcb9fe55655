"""Coherent spectrum of held samples"""

import numpy as np

from measure import MeasureError


def folded_bin(order, carrier, count):
    """Bin of the harmonic `order` after folding into the first Nyquist zone."""
    position = (order * carrier) % count
    return count - position if position > count // 2 else position


def is_mirrored(order, carrier, count):
    """Whether the harmonic reaches its bin from an even Nyquist zone, phase conjugated."""
    return (order * carrier) % count > count // 2


class Spectrum:
    """Unwindowed FFT of a coherent record, single-sided power per bin."""

    def __init__(self, samples, freq, fs):
        samples = np.asarray(samples, dtype=float)
        count = len(samples)
        if count < 4:
            raise MeasureError(f"a record of {count} samples is too short")
        if not np.all(np.isfinite(samples)):
            raise MeasureError("a held sample is not finite")

        # Locate the carrier, folded into the first Nyquist zone
        cycles = freq / fs * count
        tone_bin = int(round(cycles))
        if tone_bin < 1 or abs(cycles - tone_bin) > 1e-6 * max(1.0, cycles):
            raise MeasureError(f"record is not coherent: {count} samples of {freq:g} Hz at "
                               f"{fs:g} Hz hold {cycles:.4f} cycles")
        carrier = folded_bin(1, tone_bin, count)
        if carrier == 0:
            raise MeasureError(f"carrier bin {tone_bin} folds onto DC in a {count}-sample record, "
                               "so the tone cannot be measured")
        if 2 * carrier == count:
            raise MeasureError(f"carrier bin {tone_bin} folds onto the Nyquist bin in a "
                               f"{count}-sample record, so the tone cannot be measured")

        # Take single-sided power
        self.bins = np.fft.rfft(samples) / count
        power = np.abs(self.bins) ** 2
        power[1:] *= 2
        if count % 2 == 0:
            power[-1] /= 2
        self.power = power
        self.count = count
        self.tone_bin = tone_bin
        self.carrier = carrier
        self.last = count // 2

    @property
    def zone(self):
        """Nyquist zone of the input tone, 1 for the first."""
        return 2 * self.tone_bin // self.count + 1

    @property
    def amplitude(self):
        return 2 * abs(self.bins[self.carrier])

    def phasor(self, order=1):
        """Complex bin of a harmonic of the input tone, as if it had not folded.

        A tone from an even Nyquist zone comes back conjugated, so conjugate it again to
        keep its phase against the first sample."""
        value = self.bins[folded_bin(order, self.tone_bin, self.count)]
        return np.conj(value) if is_mirrored(order, self.tone_bin, self.count) else value

    @property
    def phase_deg(self):
        """Carrier phase of a cosine referred to the first sample."""
        return float(np.degrees(np.angle(self.phasor(1))))

    def _dbc(self, power):
        if power <= 0:
            raise MeasureError("a spur bin holds no power, so its level is undefined")
        return 10 * np.log10(self.power[self.carrier] / power)

    def spur(self):
        """Largest bin other than DC and the carrier, as (dBc, bin)."""
        others = self.power[1:self.last + 1].copy()
        others[self.carrier - 1] = -1.0
        index = int(np.argmax(others)) + 1
        return self._dbc(self.power[index]), index

    def harmonic_dbc(self, order):
        index = folded_bin(order, self.tone_bin, self.count)
        if index == 0:
            raise MeasureError(f"harmonic {order} of bin {self.tone_bin} folds onto DC "
                               f"in a {self.count}-sample record, so it cannot be measured")
        if index == self.carrier:
            raise MeasureError(f"harmonic {order} of bin {self.tone_bin} folds onto the carrier "
                               f"in a {self.count}-sample record, so it cannot be measured")
        return self._dbc(self.power[index])

    def thd(self, highest=10):
        """Return (thd in dB, harmonic orders skipped because they fold onto DC or the carrier)."""
        used = set()
        skipped = []
        for order in range(2, highest + 1):
            index = folded_bin(order, self.tone_bin, self.count)
            if index in (0, self.carrier):
                skipped.append(order)
            else:
                used.add(index)
        if not used:
            raise MeasureError("every harmonic folds onto DC or the carrier")
        total = sum(self.power[index] for index in used)
        return -self._dbc(total), skipped

    def sndr_db(self):
        rest = self.power[1:self.last + 1].sum() - self.power[self.carrier]
        return self._dbc(rest)
